import cmath
import math
import re

import numpy as np
import pytest

from ctank import loop_tone
from ctank.measure import MeasureError

NS = 1e-9
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def record(gain, frequency=3e6, stop=1100 * NS, drift=2e-3, seed=4):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-12, 40e-12, size=60000))))
    time = np.append(time[time < stop], stop)
    ripple = 1e-3 * np.sin(2 * np.pi * 100e6 * time)
    settling = 0.05 * np.exp(-time / (40 * NS)) + drift * time / stop
    driven = 5e-3 * np.cos(2 * np.pi * frequency * time + 0.4)
    returned = (-gain * 5e-3 * np.exp(0.4j + 2j * np.pi * frequency * time)).real
    return time, 0.55 + driven + ripple + settling, 0.55 + returned + settling


def write(folder, time, driven, returned, header="time v(vea) v(veat)"):
    rows = "\n".join(f"{t:.9e} {y:.9e} {x:.9e}" for t, x, y in zip(time, driven, returned))
    (folder / "tone.txt").write_text(f" {header}\n{rows}\n")


def figures(argv, capsys):
    code = loop_tone.main(argv)
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        if line.startswith("#"):
            continue
        match = FIGURE.match(line)
        assert match, line
        values[match[1]] = float(match[2])
    return code, values, out.err


@pytest.mark.parametrize("magnitude, degrees", [(2.0, -100.0), (0.5, -135.0), (1.0, -160.0)])
def test_gain_and_phase(magnitude, degrees):
    gain = magnitude * cmath.exp(1j * math.radians(degrees))
    time, driven, returned = record(gain)
    found = loop_tone.loop_gain(time, driven, returned, 3e6, 300 * NS, time[-1], min_periods=2)
    assert abs(found) == pytest.approx(magnitude, rel=5e-3)
    assert math.degrees(cmath.phase(found)) == pytest.approx(degrees, abs=0.5)


def test_swapped_sign_moves_phase():
    gain = cmath.exp(-1j * math.radians(120))
    time, driven, returned = record(gain)
    inverted = 2 * 0.55 - returned + 2 * (0.05 * np.exp(-time / (40 * NS)) + 2e-3 * time / time[-1])
    found = loop_tone.loop_gain(time, driven, inverted, 3e6, 300 * NS, time[-1])
    assert math.degrees(cmath.phase(found)) == pytest.approx(60.0, abs=0.5)


def test_crossover_interpolates():
    # integrator with an extra pole: |T| = 4 MHz / f, phase -90 - atan(f / 10 MHz)
    tones = [2e6, 3e6, 5e6, 8e6]
    gains = [4e6 / f * cmath.exp(-1j * (math.pi / 2 + math.atan(f / 10e6))) for f in tones]
    frequency, margin = loop_tone.crossover(tones, gains)
    assert frequency == pytest.approx(4e6, rel=0.03)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.4)), abs=1.5)

    # order of the tones does not matter
    assert loop_tone.crossover(tones[::-1], gains[::-1]) == pytest.approx((frequency, margin))


def test_crossover_needs_a_bracket():
    with pytest.raises(MeasureError, match="does not fall through"):
        loop_tone.crossover([2e6, 3e6], [3.0, 2.0])
    with pytest.raises(MeasureError, match="two tones"):
        loop_tone.crossover([2e6], [3.0])


def test_command_line(tmp_path, capsys):
    gain = 1.5 * cmath.exp(-1j * math.radians(110))
    write(tmp_path, *record(gain))
    code, values, _ = figures(["--dir", str(tmp_path), "--tone-mhz", "3", "--start-ns", "300"], capsys)
    assert code == 0
    assert values["loop_gain_db"] == pytest.approx(20 * math.log10(1.5), abs=0.05)
    assert values["loop_phase_deg"] == pytest.approx(-110, abs=0.5)


def test_crossover_from_runs(tmp_path, capsys):
    argv = ["--start-ns", "300"]
    for tone in (2.5, 4.0, 6.25):
        folder = tmp_path / f"tone_{tone}"
        folder.mkdir()
        gain = 4e6 / (tone * 1e6) * cmath.exp(-1j * math.radians(115))
        write(folder, *record(gain, frequency=tone * 1e6))
        argv += ["--dir", str(folder), "--tone-mhz", str(tone)]
    code, values, _ = figures(argv, capsys)
    assert code == 0
    assert values["crossover_mhz"] == pytest.approx(4.0, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(65, abs=0.5)


def test_short_record_fails(tmp_path, capsys):
    write(tmp_path, *record(1.0, stop=500 * NS))
    code, values, error = figures(["--dir", str(tmp_path), "--tone-mhz", "3", "--start-ns", "300"], capsys)
    assert code == 1 and values == {}
    assert "periods" in error


def test_missing_input_fails(tmp_path, capsys):
    code, values, error = figures(["--dir", str(tmp_path), "--tone-mhz", "3", "--start-ns", "300"], capsys)
    assert code == 1 and values == {} and "no such file" in error

    write(tmp_path, *record(1.0), header="time v(vea) v(other)")
    code, values, error = figures(["--dir", str(tmp_path), "--tone-mhz", "3", "--start-ns", "300"], capsys)
    assert code == 1 and values == {} and "v(veat)" in error

    (tmp_path / "tone.txt").write_text(" time v(vea) v(veat)\n1e-9 0.5 garbled\n")
    code, values, error = figures(["--dir", str(tmp_path), "--tone-mhz", "3", "--start-ns", "300"], capsys)
    assert code == 1 and values == {}


def test_flat_driven_side_fails():
    time = np.linspace(0, 1100 * NS, 20000)
    with pytest.raises(MeasureError, match="no tone"):
        loop_tone.loop_gain(time, np.full_like(time, 0.5), np.sin(2 * np.pi * 3e6 * time), 3e6, 300 * NS, time[-1])


def test_tone_from_signoff(tmp_path, capsys, monkeypatch):
    write(tmp_path, *record(0.8 * cmath.exp(-1j * math.radians(120))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TONE_MHZ", raising=False)
    code, values, error = figures(["--start-ns", "300"], capsys)
    assert code == 1 and values == {} and "SIGNOFF_TONE_MHZ" in error

    monkeypatch.setenv("SIGNOFF_TONE_MHZ", "3")
    code, values, _ = figures(["--start-ns", "300"], capsys)
    assert code == 0
    assert values["tone_mhz"] == 3
    assert values["loop_phase_deg"] == pytest.approx(-120, abs=0.5)
