import math
from pathlib import Path

import numpy as np
import pytest

from ctank import measure
from signals import sine, uneven_time
from ctank.measure import MeasureError
from ctank.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
NS = 1e-9
F0 = 2.437e9


# waveform reader

def test_reads_named_columns():
    wave = read_wrdata(CASES / "wrdata_good.txt", ["v(outp)", "i(vsense)"])
    assert wave.names == ["time", "v(outp)", "v(outn)", "i(vsense)"]
    assert wave.time.tolist() == [0.0, 1e-11, 2.5e-11, 4e-11]
    assert wave["v(outn)"][2] == 0.5
    assert wave["i(vsense)"][3] == 1.29e-3


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrdata_empty.txt", "empty file"),
        ("wrdata_blank.txt", "empty file"),
        ("wrdata_header_only.txt", "no data rows"),
        ("wrdata_single_row.txt", "single time point"),
        ("wrdata_short_row.txt", "3 fields, header has 4"),
        ("wrdata_long_row.txt", "5 fields, header has 4"),
        ("wrdata_text_field.txt", "non-numeric"),
        ("wrdata_nan_field.txt", "nan in column 'v\\(outp\\)'"),
        ("wrdata_inf_field.txt", "inf in column 'i\\(vsense\\)'"),
        ("wrdata_time_backwards.txt", "time does not increase"),
        ("wrdata_time_repeated.txt", "time does not increase"),
        ("wrdata_no_time.txt", "expected 'time'"),
        ("wrdata_repeated_name.txt", "repeated column name"),
        ("no_such_file.txt", "no such file"),
    ],
)
def test_malformed_file_fails(case, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / case)


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="i\\(vsense\\)"):
        read_wrdata(CASES / "wrdata_no_current.txt", ["v(outp)", "i(vsense)"])
    wave = read_wrdata(CASES / "wrdata_no_current.txt")
    assert "i(vsense)" not in wave
    with pytest.raises(WaveformError, match="no column"):
        wave["i(vsense)"]


# crossings, frequency and envelope

def test_rising_crossings_take_the_rising_edge():
    time = np.linspace(0, 4, 401)
    signal = np.interp(time, [0, 1, 2, 3, 4], [-1.0, 1.0, -3.0, 1.0, -1.0])
    assert measure.rising_crossings(time, signal) == pytest.approx([0.5, 2.75])
    assert measure.rising_crossings(time, -signal) == pytest.approx([1.25, 3.5])
    assert measure.rising_crossings(time, signal, level=0.5) == pytest.approx([0.75, 2.875])


def test_frequency_and_vpp_of_a_sine_on_an_uneven_grid():
    time = uneven_time(60 * NS)
    signal = sine(time, F0, 0.41)
    assert measure.frequency(time, signal, 20 * NS, 60 * NS) == pytest.approx(F0, rel=1e-7)
    assert measure.mean_vpp(time, signal, 20 * NS, 60 * NS) == pytest.approx(0.82, rel=1e-3)


def test_vpp_on_a_coarse_grid():
    time = uneven_time(30 * NS, points_per_cycle=(8, 12), seed=4)
    signal = sine(time, F0, 0.4)
    middles, swings = measure.cycle_envelope(time, signal)
    assert swings == pytest.approx(np.full(len(swings), 0.8), rel=5e-3)


def test_frequency_uses_its_window():
    time = uneven_time(40 * NS)
    frequency = np.where(time < 20 * NS, 2.30e9, 2.50e9)
    signal = sine(time, frequency, 0.4)
    assert measure.frequency(time, signal, 2 * NS, 18 * NS) == pytest.approx(2.30e9, rel=1e-5)
    assert measure.frequency(time, signal, 22 * NS, 40 * NS) == pytest.approx(2.50e9, rel=1e-5)


def test_frequency_needs_whole_cycles():
    time = uneven_time(20 * NS)
    signal = sine(time, 1e9, 0.4, phase=-0.5)
    assert measure.frequency(time, signal, 5.5 * NS, 14.5 * NS) == pytest.approx(1e9)
    with pytest.raises(MeasureError, match="7 whole cycles"):
        measure.frequency(time, signal, 5.5 * NS, 13.8 * NS)
    assert measure.frequency(time, signal, 5.5 * NS, 13.8 * NS, min_cycles=7) == pytest.approx(1e9)


def test_window_outside_the_record_fails():
    time = uneven_time(20 * NS)
    signal = sine(time, F0, 0.4)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.frequency(time, signal, 10 * NS, 25 * NS)
    with pytest.raises(MeasureError, match="longer than the record"):
        measure.final_window(time, 30 * NS)
    with pytest.raises(MeasureError, match="empty window"):
        measure.mean_vpp(time, signal, 10 * NS, 10 * NS)


def test_no_oscillation_fails():
    time = uneven_time(20 * NS)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError, match="0 whole cycles"):
        measure.frequency(time, flat, 0, 20 * NS)
    with pytest.raises(MeasureError, match="0 whole cycles"):
        measure.mean_vpp(time, flat, 0, 20 * NS)


def test_envelope_follows_a_ramp():
    time = uneven_time(40 * NS)
    amplitude = 0.1 + 0.01 * (time / NS)
    middles, swings = measure.cycle_envelope(time, sine(time, F0, amplitude))
    expected = 2 * (0.1 + 0.01 * (middles / NS))
    assert swings == pytest.approx(expected, abs=2e-3)
    crossings = measure.rising_crossings(time, sine(time, F0, amplitude))
    assert middles == pytest.approx(0.5 * (crossings[1:] + crossings[:-1]))


def test_mean_vpp_uses_its_window():
    time = uneven_time(40 * NS)
    signal = sine(time, F0, np.where(time < 20 * NS, 0.3, 0.45))
    assert measure.mean_vpp(time, signal, 2 * NS, 18 * NS) == pytest.approx(0.6, rel=1e-3)
    assert measure.mean_vpp(time, signal, 22 * NS, 40 * NS) == pytest.approx(0.9, rel=1e-3)


def test_smooth_averages_ripple():
    times = np.arange(200) * 0.4 * NS
    values = 0.8 + 0.04 * np.where(np.arange(200) % 2, 1.0, -1.0)
    smoothed = measure.smooth(times, values, 4 * NS)
    assert smoothed[20:-20] == pytest.approx(np.full(160, 0.8), abs=0.005)
    assert measure.smooth(times, values, 0) == pytest.approx(values)
    with pytest.raises(MeasureError):
        measure.smooth(times, values, -1 * NS)


# settling

def test_settling_of_an_exponential_envelope():
    times = np.arange(0.3, 300, 0.41) * NS
    values = np.where(times > 20 * NS, 0.8 * (1 - np.exp(-(times - 20 * NS) / (25 * NS))), 0)
    settled = measure.settling_time(times, values, 10 * NS, 250 * NS)
    assert settled / NS == pytest.approx(20 + 25 * math.log(10), abs=0.05)


def test_settling_from_above():
    times = np.arange(0.3, 300, 0.41) * NS
    values = 0.8 * (1 + 1.5 * np.exp(-times / (25 * NS)))
    settled = measure.settling_time(times, values, 0, 250 * NS)
    assert settled / NS == pytest.approx(25 * math.log(15), abs=0.05)


def test_settling_takes_the_last_exit():
    times = np.arange(0.3, 400, 0.5) * NS
    values = np.interp(times / NS, [0, 100, 200, 400], [0.0, 1.2, 1.0, 1.0])
    settled = measure.settling_time(times, values, 0, 300 * NS)
    assert settled / NS == pytest.approx(150, abs=1e-3)


def test_settling_of_a_growing_oscillation():
    time = uneven_time(150 * NS, points_per_cycle=(14, 30), seed=7)
    start = 10 * NS
    amplitude = np.where(time > start, 0.4 * (1 - np.exp(-(time - start) / (20 * NS))), 0.0)
    middles, swings = measure.cycle_envelope(time, sine(time, F0, amplitude))
    settled = measure.settling_time(middles, swings, 5 * NS, 120 * NS)
    assert settled / NS == pytest.approx(10 + 20 * math.log(10), abs=0.5)


def test_settling_that_never_ends_fails():
    times = np.arange(0.3, 100, 0.5) * NS
    with pytest.raises(MeasureError, match="never stays"):
        measure.settling_time(times, times / (100 * NS), 0, 80 * NS)


def test_settling_already_done_fails():
    times = np.arange(0.3, 100, 0.5) * NS
    with pytest.raises(MeasureError, match="already within"):
        measure.settling_time(times, np.full_like(times, 0.8), 0, 80 * NS)


# overshoot

def second_order(times, step_time, initial, final, damping, peak_time):
    natural = math.pi / (peak_time * math.sqrt(1 - damping ** 2))
    damped = natural * math.sqrt(1 - damping ** 2)
    elapsed = np.clip(times - step_time, 0, None)
    response = 1 - np.exp(-damping * natural * elapsed) / math.sqrt(1 - damping ** 2) * np.sin(
        damped * elapsed + math.acos(damping)
    )
    return initial + (final - initial) * response


@pytest.mark.parametrize("initial, final", [(0.8, 0.88), (0.88, 0.8)])
def test_overshoot_of_a_second_order_step(initial, final):
    times = np.arange(0.2, 800, 0.41) * NS
    values = second_order(times, 200 * NS, initial, final, 0.5, 60 * NS)
    percent, before, after = measure.overshoot(
        times, values, 200 * NS, (100 * NS, 200 * NS), (650 * NS, 800 * NS)
    )
    assert percent == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.05)
    assert before == pytest.approx(initial, rel=1e-6)
    assert after == pytest.approx(final, rel=1e-4)


def test_overshoot_of_a_damped_step_is_small():
    times = np.arange(0.2, 800, 0.41) * NS
    values = np.where(
        times > 200 * NS, 0.88 - 0.08 * np.exp(-(times - 200 * NS) / (30 * NS)), 0.8
    )
    percent, _, _ = measure.overshoot(
        times, values, 200 * NS, (100 * NS, 200 * NS), (650 * NS, 800 * NS)
    )
    assert 0 <= percent < 0.01


def test_overshoot_of_a_tiny_step_fails():
    times = np.arange(0.2, 800, 0.41) * NS
    values = np.where(times > 200 * NS, 0.8004, 0.8)
    with pytest.raises(MeasureError, match="too small"):
        measure.overshoot(times, values, 200 * NS, (100 * NS, 200 * NS), (650 * NS, 800 * NS))


def test_overshoot_with_empty_window_fails():
    times = np.arange(0.2, 800, 0.41) * NS
    values = np.where(times > 200 * NS, 0.88, 0.8)
    with pytest.raises(MeasureError, match="before"):
        measure.overshoot(times, values, 200 * NS, (197 * NS, 200 * NS), (650 * NS, 800 * NS))


# tuning coverage

BAND = (2.36e9, 2.52e9)


def ghz(*pairs):
    return [(low * 1e9, high * 1e9) for low, high in pairs]


def test_gap_between_codes():
    gap, lowest, highest = measure.tuning_coverage(
        ghz((2.30, 2.40), (2.45, 2.50), (2.49, 2.60)), BAND
    )
    assert gap == pytest.approx(50e6)
    assert lowest == pytest.approx(2.30e9)
    assert highest == pytest.approx(2.60e9)


@pytest.mark.parametrize(
    "ranges",
    [
        ghz((2.30, 2.40), (2.43, 2.45), (2.50, 2.60)),
        ghz((2.30, 2.40), (2.45, 2.47), (2.50, 2.60)),
        ghz((2.50, 2.60), (2.43, 2.45), (2.30, 2.40)),
        ghz((2.45, 2.47), (2.50, 2.60), (2.30, 2.40)),
    ],
)
def test_widest_gap_wins_in_either_order(ranges):
    gap, _, _ = measure.tuning_coverage(ranges, BAND)
    assert gap == pytest.approx(50e6)


@pytest.mark.parametrize(
    "ranges, expected",
    [
        (ghz((2.38, 2.45), (2.44, 2.60)), 20e6),
        (ghz((2.30, 2.45), (2.44, 2.50)), 20e6),
        (ghz((2.37, 2.45), (2.44, 2.49)), 30e6),
        (ghz((2.39, 2.45), (2.44, 2.51)), 30e6),
        (ghz((2.00, 2.10), (2.60, 2.70)), 160e6),
        (ghz((2.44, 2.60), (2.30, 2.45)), 0.0),
    ],
)
def test_gap_at_band_edges(ranges, expected):
    gap, _, _ = measure.tuning_coverage(ranges, BAND)
    assert gap == pytest.approx(expected, abs=1.0)


def test_extremes_in_either_order():
    for ranges in (ghz((2.31, 2.45), (2.44, 2.58)), ghz((2.44, 2.58), (2.31, 2.45))):
        _, lowest, highest = measure.tuning_coverage(ranges, BAND)
        assert (lowest, highest) == pytest.approx((2.31e9, 2.58e9))


def test_bad_ranges_fail():
    with pytest.raises(MeasureError, match="reversed"):
        measure.tuning_coverage(ghz((2.45, 2.40)), BAND)
    with pytest.raises(MeasureError, match="no frequency ranges"):
        measure.tuning_coverage([], BAND)
    with pytest.raises(MeasureError, match="nan"):
        measure.tuning_coverage([(2.4e9, float("nan"))], BAND)
    with pytest.raises(MeasureError, match="empty"):
        measure.tuning_coverage(ghz((2.3, 2.6)), (2.52e9, 2.36e9))


# pushing

def linear(slope_mhz, levels=(1.08, 1.20, 1.32)):
    return [(vdd, 2.44e9 + slope_mhz * 1e6 * (vdd - 1.2)) for vdd in levels]


@pytest.mark.parametrize("first, second", [(12, 20), (20, 12)])
def test_pushing_takes_the_worst_vtune(first, second):
    assert measure.pushing({0.2: linear(first), 0.6: linear(second)}) == pytest.approx(20e6)


def test_pushing_is_a_magnitude():
    assert measure.pushing({0.2: linear(12), 1.0: linear(-30)}) == pytest.approx(30e6)


@pytest.mark.parametrize("low, high", [(5, 15), (15, 5)])
def test_pushing_takes_the_worst_supply_step(low, high):
    points = [(1.20, 2.44e9), (1.32, 2.44e9 + high * 0.12e6), (1.08, 2.44e9 - low * 0.12e6)]
    assert measure.pushing({0.6: points}) == pytest.approx(max(low, high) * 1e6)


def test_bad_pushing_data_fails():
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.pushing({0.2: linear(10), 0.6: linear(10, levels=(1.2,))})
    with pytest.raises(MeasureError, match="repeated"):
        measure.pushing({0.2: linear(10, levels=(1.08, 1.2, 1.2))})
    with pytest.raises(MeasureError, match="no pushing data"):
        measure.pushing({})


# supply current

def test_current_is_time_weighted():
    dense = np.linspace(0, 50 * NS, 1001)
    sparse = np.linspace(50.001 * NS, 100 * NS, 5)
    time = np.concatenate((dense, sparse))
    current = np.where(time < 50.0005 * NS, 1e-3, 3e-3)
    assert measure.mean_current(time, current, 0, 100 * NS) == pytest.approx(2e-3, rel=1e-4)


def test_current_window_edges_are_interpolated():
    time = np.array([0.0, 1.0, 4.0, 10.0]) * NS
    current = time / NS * 1e-3
    assert measure.mean_current(time, current, 2.5 * NS, 7 * NS) == pytest.approx(4.75e-3)


def test_current_with_ripple():
    time = uneven_time(30 * NS, seed=3)
    current = 1.3e-3 + 0.5e-3 * np.sin(2 * np.pi * F0 * time)
    start = 2 / F0
    stop = start + 60 / F0
    assert measure.mean_current(time, current, start, stop) == pytest.approx(1.3e-3, rel=1e-4)


# band edges of a resonance

def lorentzian(frequency, f0, q, peak):
    return peak / np.sqrt(1 + (q * (frequency / f0 - f0 / frequency)) ** 2)


@pytest.mark.parametrize("q", [8.0, 16.0])
def test_band_edges(q):
    frequency = np.linspace(2.0e9, 3.0e9, 4001)
    magnitude = lorentzian(frequency, 2.44e9, q, 300.0)
    peak = int(np.argmax(magnitude))
    low, high = measure.band_edges(frequency, magnitude, 300.0 / np.sqrt(2), peak)
    assert low < 2.44e9 < high
    assert 2.44e9 / (high - low) == pytest.approx(q, rel=0.01)


def test_band_edges_failures():
    frequency = np.linspace(2.0e9, 3.0e9, 101)
    magnitude = lorentzian(frequency, 2.44e9, 2.0, 300.0)
    peak = int(np.argmax(magnitude))
    with pytest.raises(measure.MeasureError):
        measure.band_edges(frequency, magnitude, 300.0 / np.sqrt(2), peak)
    with pytest.raises(measure.MeasureError):
        measure.band_edges(frequency, magnitude, 400.0, peak)
    with pytest.raises(measure.MeasureError):
        measure.band_edges(frequency, magnitude, 100.0, 0)


@pytest.mark.parametrize("centre", [2.4003e9, 2.4017e9])
def test_peak_frequency_between_samples(centre):
    frequency = np.linspace(2.3e9, 2.5e9, 161)
    magnitude = 1 / np.sqrt(1 + (50 * (frequency / centre - centre / frequency)) ** 2)
    assert measure.peak_frequency(frequency, magnitude) == pytest.approx(centre, abs=20e3)


def test_peak_frequency_rejects_bad_sweeps():
    frequency = np.linspace(1.0, 5.0, 5)
    with pytest.raises(MeasureError, match="edge"):
        measure.peak_frequency(frequency, [5, 4, 3, 2, 1])
    with pytest.raises(MeasureError, match="not finite"):
        measure.peak_frequency(frequency, [1, 2, np.nan, 2, 1])
    with pytest.raises(MeasureError, match="evenly"):
        measure.peak_frequency([1.0, 2.0, 4.0, 5.0], [1, 3, 2, 1])
