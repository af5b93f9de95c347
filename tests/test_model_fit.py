import math
from pathlib import Path

import numpy as np
import pytest

from ctank import model_bench, model_fit
from signals import uneven_time

ROOT = Path(__file__).resolve().parents[1]

# a synthetic resonator, not the macro's fit
KNOWN = dict(l=2e-9, rl=2.56, cfix=1.77e-12, cvar=0.19e-12, vcv=0.51, wcv=0.13,
             cb0=85e-15, cb1=171e-15, cb2=342e-15,
             gloss=0.4e-3, kgm=0.9, pgm=0.7, klim=1.2,
             ispec=0.2e-3, vt0=0.45, vslope=0.06, istack=0.5e-3, kstack=0.8e-3)


def test_admittance_of_a_known_load():
    frequency = 2.45e9
    time = uneven_time(4e-9, points_per_cycle=(300, 400), frequency=frequency)
    phase = 2 * np.pi * frequency * time + 0.3
    voltage = 0.4 * np.sin(phase)
    current = 2e-3 * voltage + 2e-12 * 0.4 * 2 * np.pi * frequency * np.cos(phase)
    conductance, capacitance, vpp = model_fit.admittance(time, voltage, current, frequency)
    assert conductance == pytest.approx(2e-3, rel=2e-3)
    assert capacitance == pytest.approx(2e-12, rel=2e-3)
    assert vpp == pytest.approx(0.8, rel=1e-3)

    # a current of the other sign is a negative conductance
    conductance, _, _ = model_fit.admittance(time, voltage, -2e-3 * voltage, frequency)
    assert conductance == pytest.approx(-2e-3, rel=2e-3)


def test_varactor_recovered():
    vtune = np.array(model_bench.FIT_VTUNES)
    capacitance = model_fit.varactor_capacitance(KNOWN, vtune)
    fitted = model_fit.fit_varactor(vtune, capacitance)
    for key in ("cfix", "cvar", "vcv", "wcv"):
        assert fitted[key] == pytest.approx(KNOWN[key], rel=1e-4)


def test_bank_bits_recovered_in_either_order():
    bits = [(1, 0, 0), (0, 1, 0), (0, 0, 1), (1, 1, 1), (1, 1, 1)]
    weights = np.array([KNOWN["cb0"], KNOWN["cb1"], KNOWN["cb2"]])
    fitted = model_fit.fit_bank(bits, np.array(bits) @ weights)
    assert [fitted["cb0"], fitted["cb1"], fitted["cb2"]] == pytest.approx(weights, rel=1e-9)
    fitted = model_fit.fit_bank(bits[::-1], (np.array(bits) @ weights)[::-1])
    assert fitted["cb2"] == pytest.approx(KNOWN["cb2"], rel=1e-9)


def test_band_edges_of_the_known_tank():
    extra = 26e-15
    high = model_fit.tank_frequency(KNOWN, model_bench.bits(0), 1.0, extra)
    capacitance = model_fit.varactor_capacitance(KNOWN, 1.0) + extra
    lossless = 1 / (2 * math.pi * math.sqrt(KNOWN["l"] * capacitance))
    assert high == pytest.approx(lossless * math.sqrt(1 - KNOWN["rl"] ** 2 * capacitance / KNOWN["l"]), rel=1e-9)
    low = model_fit.tank_frequency(KNOWN, model_bench.bits(7), 0.2, extra)
    assert 0.8 < low / high < 0.85


def test_tail_and_core_recovered():
    vsg, vpp = (grid.ravel() for grid in np.meshgrid(np.linspace(0.45, 0.95, 6), [0.1, 0.5, 0.8, 1.1, 1.4]))
    current = model_fit.tail_current(KNOWN, vsg, vpp)
    fitted = model_fit.fit_tail(vsg, vpp, current)
    for key in ("ispec", "vt0", "istack", "kstack"):
        assert fitted[key] == pytest.approx(KNOWN[key], rel=1e-3)

    # the stack limits the tail more at small swing, not less
    assert model_fit.tail_current(KNOWN, 0.95, 0.1) < model_fit.tail_current(KNOWN, 0.95, 1.4)

    conductance = model_fit.core_conductance(KNOWN, vpp, current)
    fitted = model_fit.fit_core(vpp, current, conductance)
    for key in ("gloss", "kgm", "pgm", "klim"):
        assert fitted[key] == pytest.approx(KNOWN[key], rel=1e-3)


def test_operating_point_between_sweep_points():
    vsg = [0.5, 0.6, 0.7, 0.8]
    conductance = [-1e-3, -2e-3, -3e-3, -4e-3]
    assert model_fit.operating_point(vsg, conductance, -2.5e-3) == pytest.approx(0.65)
    assert model_fit.operating_point(vsg[::-1], conductance[::-1], -2.5e-3) == pytest.approx(0.65)
    with pytest.raises(model_fit.FitError):
        model_fit.operating_point(vsg, conductance, -5e-3)


def test_detector_and_amplifier_recovered():
    vpp = np.array([0.0, 0.3, 0.5, 0.8, 1.0, 1.4])
    fitted = model_fit.fit_detector(vpp, -0.2 + 0.3 * vpp + 0.05 * vpp ** 2)
    assert (fitted["d0"], fitted["d1"], fitted["d2"]) == pytest.approx((-0.2, 0.3, 0.05))

    frequency = np.logspace(3, 9, 121)
    s = 1j * frequency
    gain = 2000 / ((1 + s / 4e3) * (1 + s / 60e6))
    fitted = model_fit.fit_amplifier(frequency, gain)
    assert fitted["a0"] == pytest.approx(2000, rel=1e-3)
    assert fitted["p1"] == pytest.approx(4e3, rel=1e-3)
    assert fitted["p2"] == pytest.approx(60e6, rel=1e-3)

    _, pole = model_fit.fit_pole(frequency, 1e-3 / (1 + s / 40e6))
    assert pole == pytest.approx(40e6, rel=1e-3)

    time = np.linspace(0, 30e-9, 601)
    assert model_fit.time_constant(time, 0.7 - 0.1 * np.exp(-time / 3e-9)) == pytest.approx(3e-9, rel=1e-2)


def test_release_recovered():
    time = np.arange(0, 100e-9, 0.25e-9)
    common = np.where(time < 5e-9, 0.9, np.maximum(0.9 - 20e6 * (time - 5e-9), 0.28))
    u = np.where(time < 45e-9, 0.02, 0.004)
    pd = np.clip((5.2e-9 - time) / 0.2e-9, 0, 1)
    fitted = model_fit.fit_common_mode(time, common, 5e-9)
    assert (fitted["vdpd"], fitted["vdw"]) == pytest.approx((0.9, 0.28), abs=1e-3)
    assert fitted["dslew"] == pytest.approx(20e6, rel=1e-3)
    assert fitted["dlift"] == pytest.approx(0, abs=1e-3)
    assert fitted["tdly"] == pytest.approx(0, abs=0.3e-9)

    # lifted by 0.12 V over 4 ns at release, then slewing from 19 ns
    lifted = np.where(time < 5e-9, 0.88, 0.88 + 0.12 * np.clip((time - 5e-9) / 4e-9, 0, 1))
    lifted = np.where(time < 19e-9, lifted, np.maximum(1.0 - 20e6 * (time - 19e-9), 0.28))
    fitted = model_fit.fit_common_mode(time, lifted, 5e-9)
    assert (fitted["vdpd"], fitted["dlift"], fitted["vdw"]) == pytest.approx((0.88, 0.12, 0.28), abs=1e-3)
    assert fitted["tdly"] == pytest.approx(14e-9, abs=0.3e-9)
    assert fitted["dslew"] == pytest.approx(20e6, rel=1e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_common_mode(time, np.full(len(time), 0.9), 5e-9)

    amplifier = dict(a0=1800, p1=6e3, p2=5e8, slewrate=3.8e6, uos=5e-4, vsgm=0.69, vsglo=0.1, vsghi=1.1,
                     vsgpd=0.86, vdpd=0.9, vdw=0.28)
    known = dict(amplifier, vsgrel=0.72, vhead=0.35, rdrift=1.4e6, trec=20e-9)
    vea = model_fit.amplifier_release(known, time, u, common, pd, 1.2)
    fitted = model_fit.fit_release(amplifier, time, u, common, pd, 1.2, vea)
    assert fitted["vsgrel"] == pytest.approx(0.72, abs=2e-3)
    assert fitted["rdrift"] == pytest.approx(1.4e6, rel=0.05)
    assert fitted["trec"] == pytest.approx(20e-9, rel=0.1)


def test_crossing_either_way():
    time = np.linspace(0, 100e-9, 201)
    rising = np.clip((time - 40e-9) / 10e-9, 0, 1) * 1.2
    assert model_fit.crossing(time, rising, 0.6, 5e-9) == pytest.approx(45e-9)
    assert model_fit.crossing(time, 1.2 - rising, 0.3, 5e-9) == pytest.approx(47.5e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.crossing(time, rising, 1.5, 5e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.crossing(time, rising, 0.6, 60e-9)


def test_gate_kick_recovered():
    time = np.concatenate((np.arange(0, 10e-9, 0.05e-9), np.arange(10e-9, 200e-9, 0.5e-9)))
    common = 0.39 * np.clip((time - 5e-9) / 2e-9, 0, 1)
    offset = model_fit.gate_kick(time, common, 0.85, 13e-9)

    # a 2 ns ramp into a 13 ns decay peaks a little under the full share
    assert 0.8 * 0.85 * 0.39 < offset.max() < 0.85 * 0.39
    assert offset[-1] == pytest.approx(0, abs=1e-4)
    fitted = model_fit.fit_gate_kick(time, common, offset)
    assert fitted["kgc"] == pytest.approx(0.85, rel=1e-3)
    assert fitted["taug"] == pytest.approx(13e-9, rel=1e-3)

    # the gates held, or a common mode that never steps, give no fit
    with pytest.raises(model_fit.FitError):
        model_fit.fit_gate_kick(time, common, np.zeros(len(time)))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_gate_kick(time, np.zeros(len(time)), offset)


def test_worst_frequency_error_either_order():
    model = [2.40e9, 2.50e9, 2.60e9]
    reference = [2.40e9, 2.49e9, 2.61e9]
    worst = 100 * (2.50 / 2.49 - 1)
    assert model_fit.worst_error_pct(model, reference) == pytest.approx(worst)
    assert model_fit.worst_error_pct(model[::-1], reference[::-1]) == pytest.approx(worst)
    with pytest.raises(model_fit.FitError):
        model_fit.worst_error_pct(model, reference[:2])


def test_missing_or_garbled_results_raise():
    time = np.linspace(0, 2e-9, 400)
    voltage = np.sin(2 * np.pi * 2.45e9 * time)
    current = voltage.copy()
    current[10] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.admittance(time, voltage, current, 2.45e9)
    with pytest.raises(model_fit.FitError):
        model_fit.admittance(time[:100], voltage[:100], voltage[:100], 2.45e9)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_varactor([0.15, 0.3, 0.4], [2e-12, 1.9e-12, 1.8e-12])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_bank([(1, 0, 0), (0, 1, 0)], [85e-15, 170e-15])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_tail([0.5, 0.6, 0.7, 0.8, 0.9, "x"], [0.8] * 6, [1e-4, 2e-4, 3e-4, 4e-4, 5e-4, 6e-4])



def test_worst_wake_error_either_order():
    model = [80e-9, 60e-9, 100e-9]
    reference = [84e-9, 81.5e-9, 105e-9]
    worst = 100 * (1 - 60 / 81.5)
    assert model_fit.worst_error_pct(model, reference) == pytest.approx(worst)
    assert model_fit.worst_error_pct(model[::-1], reference[::-1]) == pytest.approx(worst)

    # a model slower than the transistors counts as much as a faster one
    assert model_fit.worst_error_pct([90e-9, 60e-9], [60e-9, 60e-9]) == pytest.approx(50)
    assert model_fit.worst_error_pct([60e-9, 90e-9], [60e-9, 60e-9]) == pytest.approx(50)


def test_tank_blocks_and_coil_from_the_macro():
    text = model_bench.blocks_for_tank(ROOT)
    assert "vco_ind" not in text
    assert "vco_feed" in text
    assert any(line.split()[1:2] == ["VDDC"] and line.split()[-1] == "vco_core" for line in text.splitlines())

    # ip/vco_feed.sp: 65.2 pH a side at k = 0.297, and 0.202 ohm a side with tc1 = 3.8e-3
    loop = 2 * 65.2e-12 * (1 - 0.297)
    assert model_bench.coil(ROOT, 27) == pytest.approx((2e-9 + loop, 2.56 + 0.404))
    assert model_bench.coil(ROOT, 85)[1] == pytest.approx(2.56 + 0.404 * (1 + 3.8e-3 * 58))


CASE = ROOT / "tests" / "cases" / "model_feed"


def _case(tmp_path, edit=None):
    """The small macro of tests/cases/model_feed, with one file changed by edit(name, text)."""
    (tmp_path / "ip").mkdir()
    for path in (CASE / "ip").iterdir():
        text = path.read_text()
        (tmp_path / "ip" / path.name).write_text(edit(path.name, text) if edit else text)
    return tmp_path


def test_feed_lines_of_a_small_netlist(tmp_path):
    # 1.5 nH and 3 ohm of coil, two 100 pH runs at k = 0.25 drawn so that they aid, 0.3 ohm a side
    inductance, resistance = model_bench.coil(CASE, 77)
    assert inductance == pytest.approx(1.5e-9 + 200e-12 + 2 * 25e-12)
    assert resistance == pytest.approx(3 + 0.6 * (1 + 2e-3 * 50))
    assert model_bench.coil(CASE, 27)[1] == pytest.approx(3.6)

    # drawn the usual way the runs' mutual comes off the loop
    root = _case(tmp_path, lambda name, text: text.replace("L2 AN OUTN", "L2 OUTN AN"))
    assert model_bench.coil(root, 27)[0] == pytest.approx(1.5e-9 + 200e-12 - 2 * 25e-12)

    text = model_bench.blocks_for_tank(CASE)
    assert "vco_ind" not in text
    # the runs' wire loads move to the core's end, and the runs themselves leave the tank
    assert "vco_feed" not in text
    assert "XW1_X7 TP VSS cparasitic c=4f" in text and "XW2_X7 TN VSS cparasitic c=4f" in text
    assert "X1 VDDC VSS TP TN" in text


@pytest.mark.parametrize("old, new", [
    ("XW1 OUTP VSS cparasitic", "XW1 AP VSS cparasitic"),
    ("XW2 COILN VSS cparasitic", "XW2 COILN OUTN cparasitic"),
    ("XW1 OUTP VSS cparasitic c=4f", "XW1 OUTP VSS cap_cmim w=4u l=4u"),
])
def test_feed_wire_load_off_a_run_fails(tmp_path, old, new):
    root = _case(tmp_path, lambda name, text: text.replace(old, new) if name == "vco_feed.sp" else text)
    with pytest.raises(model_bench.BenchError, match="not a wire load"):
        model_bench.blocks_for_tank(root)


@pytest.mark.parametrize("file, old, new", [
    ("vco_blocks.sp", "X7 TP TN CP CN VSS vco_feed", ""),
    ("vco_blocks.sp", "X2 CP CN vco_ind", ""),
    ("vco_blocks.sp", "X2 CP CN vco_ind", "X2 TP TN vco_ind"),
    ("vco_blocks.sp", "X7 TP TN CP CN", "X7 TP TN CN CP"),
    ("vco_blocks.sp", "XW1 VPK", "X8 TP TN CP CN VSS vco_feed\nXW1 VPK"),
    ("vco_feed.sp", "K1 L2 L1 0.25", "K1 L2 L3 0.25"),
    ("vco_feed.sp", "R1 AP COILP 0.3", "R1 AP COILP 0.3x"),
    ("vco_feed.sp", "R1 AP COILP 0.3 tc1=2e-3", "R1 AP COILP 0.3 tc=2e-3"),
    ("vco_feed.sp", "XW1 OUTP VSS cparasitic", "C1 OUTP VSS"),
    ("vco_feed.sp", "R2 COILN AN", "R2 COILN AX"),
    ("vco_feed.sp", ".ends vco_feed", ""),
    ("vco_ind.sp", "L1 OUTP MID 0.75n", "L1 OUTP MID"),
])
def test_missing_or_garbled_tank_netlist_fails(tmp_path, file, old, new):
    def edit(name, text):
        if name != file:
            return text
        assert old in text
        return text.replace(old, new)

    root = _case(tmp_path, edit)
    with pytest.raises(ValueError if "0.3x" in new else model_bench.BenchError):
        model_bench.coil(root, 27)
    if file == "vco_blocks.sp":
        with pytest.raises(model_bench.BenchError):
            model_bench.blocks_for_tank(root)


def test_schedule_changes_the_code_at_every_point():
    changes, windows, stop = model_bench.schedule()
    assert len(windows) == len(model_bench.POINTS)
    assert windows[-1][1] < stop
    code_times = [time for (time, code, _), (_, before, _) in zip(changes[1:], changes[:-1]) if code != before]
    for (start, _), change in zip(windows[1:], code_times):
        assert start > change + 60e-9
    with pytest.raises(model_bench.BenchError):
        model_bench.schedule(((3, 0.2), (3, 1.0)))


def test_wake_points_run_alone():
    assert model_bench.WAKE_POINTS[0] == model_bench.POINTS[0]
    for point in model_bench.WAKE_POINTS[1:]:
        changes, windows, stop = model_bench.schedule((point,))
        assert changes == [(0.0, point[0], point[1])]
        assert windows == [pytest.approx((250e-9, 270e-9))]
        assert stop == pytest.approx(275e-9)
