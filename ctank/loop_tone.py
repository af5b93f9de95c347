import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from ctank.measure import MeasureError
from ctank.waveform import WaveformError, read_wrdata

NS = 1e-9
DRIVEN = "v(veat)"
RETURNED = "v(vea)"


def tone_phasor(time, signal, frequency, start, stop, min_periods=1, points_per_period=200):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal differ in shape")
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"tone frequency {frequency!r} is not positive")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the record")

    # whole periods only
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < min_periods:
        raise MeasureError(
            f"{(stop - start) * frequency:.3g} tone periods in the window, at least {min_periods} needed")
    count = periods * points_per_period
    grid = start + np.arange(count) / (points_per_period * frequency)
    values = np.interp(grid, time, signal)

    # lock-in with an offset and a drift term, so that the settling of the loop's own
    # operating point does not leak into the tone's bin
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones(count), grid - grid.mean(), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coefficients[2], -coefficients[3]) * np.exp(-2j * np.pi * frequency * start)


def loop_gain(time, driven, returned, frequency, start, stop, min_periods=1):
    x = tone_phasor(time, driven, frequency, start, stop, min_periods)
    y = tone_phasor(time, returned, frequency, start, stop, min_periods)
    if abs(x) < 1e-6:
        raise MeasureError("no tone on the driven side")
    return -y / x


def crossover(frequencies, gains):
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise MeasureError("at least two tones with one gain each are needed")
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("repeated tone frequency")
    magnitude = np.log(np.abs(gains))
    phase = np.unwrap(np.angle(gains))
    for index in range(len(frequencies) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1]:
            fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            log_f = np.log(frequencies[index]) + fraction * np.log(frequencies[index + 1] / frequencies[index])
            angle = phase[index] + fraction * (phase[index + 1] - phase[index])
            margin = 180.0 + np.degrees(angle)
            return float(np.exp(log_f)), float((margin + 180.0) % 360.0 - 180.0)
    raise MeasureError("the loop gain does not fall through 1 between the tones")


def _signoff_tone():
    text = os.environ.get("SIGNOFF_TONE_MHZ")
    if text is None:
        raise MeasureError("no --tone-mhz and no SIGNOFF_TONE_MHZ")
    return float(text)


def _run_gain(folder, frequency, start_ns, min_periods):
    wave = read_wrdata(Path(folder) / "tone.txt", (DRIVEN, RETURNED))
    start = start_ns * NS
    return loop_gain(wave.time, wave[DRIVEN], wave[RETURNED], frequency, start, wave.time[-1], min_periods)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ctank.loop_tone",
        description="Amplitude loop gain at an injected tone (tone.txt: v(veat), v(vea)), "
                    "or the crossover of several runs.",
        allow_abbrev=False,
    )
    parser.add_argument("--dir", action="append",
                        help="run folder, repeat for a crossover (default: $SIGNOFF_DIR)")
    parser.add_argument("--tone-mhz", type=float, action="append",
                        help="tone of each folder in MHz (default: $SIGNOFF_TONE_MHZ)")
    parser.add_argument("--start-ns", type=float, required=True, help="window start in ns")
    parser.add_argument("--min-periods", type=int, default=2, help="whole tone periods needed (default 2)")
    args = parser.parse_args(argv)

    try:
        folders = args.dir or [os.environ.get("SIGNOFF_DIR", "")]
        if not all(folders):
            raise MeasureError("no --dir and no SIGNOFF_DIR")
        tones = args.tone_mhz or []
        if len(folders) == 1:
            if len(tones) > 1:
                raise MeasureError(f"one folder but {len(tones)} tones")
            frequency = (tones[0] if tones else _signoff_tone()) * 1e6
            gain = _run_gain(folders[0], frequency, args.start_ns, args.min_periods)
            figures = [
                ("tone_mhz", frequency / 1e6),
                ("loop_gain_db", 20 * math.log10(abs(gain))),
                ("loop_phase_deg", math.degrees(np.angle(gain))),
            ]
        else:
            if len(tones) != len(folders):
                raise MeasureError(f"{len(folders)} folders but {len(tones)} tones")
            gains = [_run_gain(folder, tone * 1e6, args.start_ns, args.min_periods)
                     for folder, tone in zip(folders, tones)]
            for tone, gain in zip(tones, gains):
                print(f"# {tone:g} MHz: {20 * math.log10(abs(gain)):.2f} dB, {math.degrees(np.angle(gain)):.1f} deg")
            frequency, margin = crossover([tone * 1e6 for tone in tones], gains)
            figures = [("crossover_mhz", frequency / 1e6), ("phase_margin_deg", margin)]
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except (MeasureError, WaveformError, OSError, ValueError) as error:
        print(f"ctank.loop_tone: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
