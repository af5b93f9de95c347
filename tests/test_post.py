import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ctank import plot, post
from signals import sine, uneven_time

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def outputs(time, frequency, vpp, phase=0.3):
    half = sine(time, frequency, 0.25 * np.asarray(vpp, dtype=float), phase)
    return {"v(outp)": 0.6 + half, "v(outn)": 0.6 - half}


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter=" ", newline=" \n")


def run(argv, capsys):
    code = post.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return code, figures, captured.err


def fails(argv, capsys, message):
    code, figures, error = run(argv, capsys)
    assert code != 0
    assert figures == {}
    assert re.search(message, error), error


def second_order(time, step_time, initial, final, damping=0.5, peak_time=40 * NS):
    natural = math.pi / (peak_time * math.sqrt(1 - damping ** 2))
    elapsed = np.clip(time - step_time, 0, None)
    response = 1 - np.exp(-damping * natural * elapsed) / math.sqrt(1 - damping ** 2) * np.sin(
        natural * math.sqrt(1 - damping ** 2) * elapsed + math.acos(damping)
    )
    return initial + (final - initial) * response


OVERSHOOT = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))


# osc

def osc_file(folder, stop=130 * NS):
    time = uneven_time(stop)
    early = time < 25 * NS
    columns = outputs(time, np.where(early, 2.30e9, 2.45e9), np.where(early, 0.5, 0.8))
    ripple = 0.4e-3 * np.sin(2 * np.pi * 4.9e9 * time)
    columns["i(vsense)"] = np.where(early, 2.0e-3, 1.3e-3) + ripple
    write_wrdata(folder / "osc.txt", time, columns)
    return columns


def test_osc_default_window(tmp_path, capsys):
    osc_file(tmp_path)
    code, figures, _ = run(["osc", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert list(figures) == ["vpp_v", "f_ghz", "idd_ma"]
    assert figures["vpp_v"] == pytest.approx(0.8, rel=2e-3)
    assert figures["f_ghz"] == pytest.approx(2.45, rel=1e-5)
    assert figures["idd_ma"] == pytest.approx(1.3, rel=2e-3)


def test_osc_window_reaches_back(tmp_path, capsys):
    osc_file(tmp_path, stop=50 * NS)
    _, short, _ = run(["osc", "--dir", str(tmp_path), "--window-ns", "20"], capsys)
    _, long, _ = run(["osc", "--dir", str(tmp_path), "--window-ns", "45"], capsys)
    assert short["idd_ma"] == pytest.approx(1.3, rel=2e-3)
    assert long["idd_ma"] == pytest.approx((20 * 2.0 + 25 * 1.3) / 45, rel=3e-3)
    assert long["f_ghz"] < 2.44


def test_osc_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    osc_file(tmp_path, stop=30 * NS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = run(["osc", "--window-ns", "4"], capsys)
    assert code == 0
    assert figures["f_ghz"] == pytest.approx(2.45, rel=1e-5)


def test_osc_failures(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails(["osc"], capsys, "SIGNOFF_DIR")
    fails(["osc", "--dir", str(tmp_path / "nowhere")], capsys, "does not exist")
    fails(["osc", "--dir", str(tmp_path)], capsys, "no such file")

    osc_file(tmp_path, stop=30 * NS)
    fails(["osc", "--dir", str(tmp_path)], capsys, "longer than the record")
    fails(["osc", "--dir", str(tmp_path), "--window-ns", "2"], capsys, "at least 8")

    time = uneven_time(30 * NS)
    write_wrdata(tmp_path / "osc.txt", time, outputs(time, 2.45e9, 0.8))
    fails(["osc", "--dir", str(tmp_path), "--window-ns", "20"], capsys, "i\\(vsense\\)")


@pytest.mark.parametrize(
    "argv",
    [
        ["osc", "--window", "20"],
        ["osc", "--window-ns", "0"],
        ["osc", "--window-ns", "nan"],
        ["osc", "--windows-ns", "20"],
        ["oscillator"],
        [],
    ],
)
def test_bad_options_fail(argv, tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        post.main(argv + ["--dir", str(tmp_path)])
    assert raised.value.code != 0
    assert capsys.readouterr().out == ""


def test_command_line(tmp_path):
    osc_file(tmp_path, stop=30 * NS)
    command = [sys.executable, "-m", "ctank.post", "osc", "--window-ns", "20"]
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    good = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert [FIGURE.match(line)[1] for line in good.stdout.splitlines()] == [
        "vpp_v", "f_ghz", "idd_ma",
    ]

    (tmp_path / "osc.txt").write_text(" time v(outp) v(outn) i(vsense)\n 0 0.6 0.6 1e-3\n")
    bad = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "single time point" in bad.stderr


# tuning

def tuning_files(folder, runs):
    for index, (frequency, vpp) in enumerate(runs):
        time = uneven_time(20 * NS, seed=10 + index)
        early = time < 5 * NS
        columns = outputs(time, np.where(early, 2.0e9, frequency), np.where(early, 0.3, vpp))
        write_wrdata(folder / f"tuning_{index}.txt", time, columns)


def tuning_args(folder, codes="0,0,1,1", vtunes="0.2,1.0,0.2,1.0", *extra):
    return ["tuning", "--dir", str(folder), "--codes", codes, "--vtunes", vtunes,
            "--window-ns", "12", *extra]


def test_tuning_covered(tmp_path, capsys):
    tuning_files(tmp_path, [(2.40e9, 0.70), (2.55e9, 0.90), (2.30e9, 0.80), (2.42e9, 0.75)])
    code, figures, _ = run(tuning_args(tmp_path), capsys)
    assert code == 0
    assert [figures[f"f_{index}"] for index in range(4)] == pytest.approx(
        [2.40, 2.55, 2.30, 2.42], rel=1e-5
    )
    assert [figures[f"vpp_{index}"] for index in range(4)] == pytest.approx(
        [0.70, 0.90, 0.80, 0.75], rel=2e-3
    )
    assert figures["fmin_ghz"] == pytest.approx(2.30, rel=1e-5)
    assert figures["fmax_ghz"] == pytest.approx(2.55, rel=1e-5)
    assert figures["gap_mhz"] == 0
    assert figures["vpp_min_v"] == pytest.approx(0.70, rel=2e-3)
    assert figures["vpp_max_v"] == pytest.approx(0.90, rel=2e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_tuning_gap_and_extremes_in_either_order(tmp_path, capsys, reverse):
    runs = [(2.45e9, 0.70), (2.55e9, 0.90), (2.30e9, 0.80), (2.42e9, 0.75)]
    codes, vtunes = ["0", "0", "1", "1"], ["0.2", "1.0", "0.2", "1.0"]
    if reverse:
        runs, codes, vtunes = runs[::-1], codes[::-1], vtunes[::-1]
    tuning_files(tmp_path, runs)
    code, figures, _ = run(tuning_args(tmp_path, ",".join(codes), ",".join(vtunes)), capsys)
    assert code == 0
    assert figures["gap_mhz"] == pytest.approx(30, abs=0.1)
    assert figures["fmin_ghz"] == pytest.approx(2.30, rel=1e-5)
    assert figures["fmax_ghz"] == pytest.approx(2.55, rel=1e-5)
    assert figures["vpp_min_v"] == pytest.approx(0.70, rel=2e-3)
    assert figures["vpp_max_v"] == pytest.approx(0.90, rel=2e-3)


def test_tuning_band_option(tmp_path, capsys):
    tuning_files(tmp_path, [(2.40e9, 0.8), (2.55e9, 0.8), (2.30e9, 0.8), (2.42e9, 0.8)])
    code, figures, _ = run(tuning_args(tmp_path, "0,0,1,1", "0.2,1.0,0.2,1.0",
                                       "--band-ghz", "2.2,2.6"), capsys)
    assert code == 0
    assert figures["gap_mhz"] == pytest.approx(100, abs=0.1)


def stepped_tuning_files(folder, runs):
    """Runs whose point changes at 10 ns: (frequency, vpp) before and after."""
    for index, points in enumerate(runs):
        time = uneven_time(20 * NS, seed=30 + index)
        later = time >= 10 * NS
        frequency = np.where(later, points[1][0], points[0][0])
        vpp = np.where(later, points[1][1], points[0][1])
        write_wrdata(folder / f"tuning_{index}.txt", time, outputs(time, frequency, vpp))


@pytest.mark.parametrize("reverse", [False, True])
def test_tuning_windows_within_runs(tmp_path, capsys, reverse):
    runs = [[(2.40e9, 0.70), (2.30e9, 0.80)], [(2.55e9, 0.90), (2.42e9, 0.75)]]
    codes, vtunes = ["0", "1", "0", "1"], ["0.2", "0.2", "1.0", "1.0"]
    if reverse:
        runs, codes, vtunes = runs[::-1], codes[2:] + codes[:2], vtunes[2:] + vtunes[:2]
    stepped_tuning_files(tmp_path, runs)
    code, figures, _ = run(["tuning", "--dir", str(tmp_path), "--codes", ",".join(codes),
                            "--vtunes", ",".join(vtunes), "--windows-ns", "3:9,13:19"], capsys)
    assert code == 0
    expected = [point[0] / 1e9 for points in runs for point in points]
    assert [figures[f"f_{index}"] for index in range(4)] == pytest.approx(expected, rel=1e-5)
    assert figures["fmin_ghz"] == pytest.approx(2.30, rel=1e-5)
    assert figures["fmax_ghz"] == pytest.approx(2.55, rel=1e-5)
    assert figures["gap_mhz"] == 0
    assert figures["vpp_min_v"] == pytest.approx(0.70, rel=2e-3)
    assert figures["vpp_max_v"] == pytest.approx(0.90, rel=2e-3)


def test_tuning_windows_must_fill_the_runs(tmp_path, capsys):
    stepped_tuning_files(tmp_path, [[(2.40e9, 0.70), (2.30e9, 0.80)], [(2.55e9, 0.90), (2.42e9, 0.75)]])
    fails(["tuning", "--dir", str(tmp_path), "--codes", "0,1,0", "--vtunes", "0.2,0.2,1.0",
           "--windows-ns", "3:9,13:19"], capsys, "do not fill")
    fails(["tuning", "--dir", str(tmp_path), "--codes", "0,1", "--vtunes", "0.2,1.0",
           "--windows-ns", "3:9,13:19"], capsys, "also holds")


def test_tuning_failures(tmp_path, capsys):
    tuning_files(tmp_path, [(2.40e9, 0.8), (2.55e9, 0.8), (2.30e9, 0.8), (2.42e9, 0.8)])
    fails(tuning_args(tmp_path, "0,0,1", "0.2,1.0,0.2"), capsys, "stray|also holds")
    fails(tuning_args(tmp_path, "0,0,1,1,2", "0.2,1.0,0.2,1.0,0.2"), capsys, "tuning_4.txt")
    fails(tuning_args(tmp_path, "0,0,1,1", "0.2,1.0,0.2"), capsys, "differ in length")
    fails(tuning_args(tmp_path, "0,0,1,2", "0.2,1.0,0.2,1.0"), capsys, "single VTUNE")
    fails(tuning_args(tmp_path, "0,0,1,1", "0.2,0.2,0.2,1.0"), capsys, "listed twice")
    (tmp_path / "tuning_2.txt").write_text(" time v(outp) v(outn)\n")
    fails(tuning_args(tmp_path), capsys, "no data rows")


@pytest.mark.parametrize(
    "argv",
    [
        ["--codes", "0,a", "--vtunes", "0.2,1.0", "--window-ns", "12"],
        ["--codes", "0,,1", "--vtunes", "0.2,1.0,1.0", "--window-ns", "12"],
        ["--codes", "0,0", "--vtunes", "0.2,1.0"],
        ["--codes", "0,0", "--window-ns", "12"],
        ["--codes", "0,0", "--vtunes", "0.2,1.0", "--window-ns", "12", "--band-ghz", "2.5,2.4"],
        ["--codes", "0,0", "--vtunes", "0.2,1.0", "--window-ns", "12", "--windows-ns", "1:2"],
        ["--codes", "0,0", "--vtunes", "0.2,1.0", "--windows-ns", "3:2"],
    ],
)
def test_tuning_bad_options_fail(argv, tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        post.main(["tuning", "--dir", str(tmp_path)] + argv)
    assert raised.value.code != 0
    assert capsys.readouterr().out == ""


# pushing

def pushing_file(folder, slopes):
    supplies = (1.08, 1.20, 1.32)
    targets = []
    for run, vtune in enumerate(slopes):
        time = uneven_time(10 * NS * len(supplies), seed=5 + run)
        segment = np.minimum((time / (10 * NS)).astype(int), len(supplies) - 1)
        levels = [2.40e9 + slopes[vtune] * 1e6 * (vdd - 1.2) for vdd in supplies]
        targets += levels
        write_wrdata(folder / f"pushing_{run}.txt", time, outputs(time, np.take(levels, segment), 0.8))
    windows = ",".join(f"{10 * index + 2}:{10 * index + 9}" for index in range(len(supplies)))
    vdds = ",".join(f"{vdd:g}" for vdd in supplies)
    vtunes = ",".join(f"{vtune:g}" for vtune in slopes)
    return targets, ["pushing", "--dir", str(folder), "--windows-ns", windows,
                     "--vdds", vdds, "--vtunes", vtunes]


@pytest.mark.parametrize("slopes", [{0.2: 15.0, 0.6: -22.0}, {0.2: -22.0, 0.6: 15.0}])
def test_pushing(tmp_path, capsys, slopes):
    targets, argv = pushing_file(tmp_path, slopes)
    code, figures, _ = run(argv, capsys)
    assert code == 0
    assert [figures[f"f_{index}"] for index in range(6)] == pytest.approx(
        [f / 1e9 for f in targets], rel=1e-6
    )
    assert figures["push_mhz_per_v"] == pytest.approx(22.0, abs=0.3)


def test_pushing_failures(tmp_path, capsys):
    _, argv = pushing_file(tmp_path, {0.2: 10.0})
    fails(argv[:-3] + ["1.08,1.20"] + argv[-2:], capsys, "differ in length")
    fails(argv[:-1] + ["0.2,0.2"], capsys, "VTUNE of its own")
    fails(argv[:-1] + ["0.2,0.6"], capsys, "pushing_1.txt")
    (tmp_path / "pushing_1.txt").write_text((tmp_path / "pushing_0.txt").read_text())
    fails(argv, capsys, "also holds pushing_1.txt")
    (tmp_path / "pushing_1.txt").unlink()
    fails(argv[:4] + ["2:9"] + argv[5:6] + ["1.08"] + argv[7:], capsys, "fewer than two supply levels")
    fails(argv[:6] + ["1.08,1.08,1.32"] + argv[7:], capsys, "repeated")
    fails(argv[:4] + ["2:9,12:19,22:40"] + argv[5:], capsys, "outside the record")
    with pytest.raises(SystemExit):
        post.main(argv[:4] + ["2-9,12:19,22:29"] + argv[5:])
    with pytest.raises(SystemExit):
        post.main(argv[:4] + ["9:2,12:19,22:29"] + argv[5:])


# step

def step_file(folder, initial, final, ripple=0.0, stop=350 * NS):
    time = uneven_time(stop, seed=6)
    vpp = second_order(time, 100 * NS, initial, final)
    vpp = vpp * (1 + ripple * np.sin(2 * np.pi * 100e6 * time))
    write_wrdata(folder / "step.txt", time, outputs(time, 2.44e9, vpp))


STEP = ["--step-ns", "100", "--before-ns", "50", "--final-ns", "100"]


@pytest.mark.parametrize("initial, final", [(0.8, 0.88), (0.88, 0.8)])
def test_step_overshoot(tmp_path, capsys, initial, final):
    step_file(tmp_path, initial, final)
    code, figures, _ = run(["step", "--dir", str(tmp_path)] + STEP, capsys)
    assert code == 0
    assert figures["vpp_before_v"] == pytest.approx(initial, rel=2e-3)
    assert figures["vpp_after_v"] == pytest.approx(final, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(OVERSHOOT, abs=0.5)


def test_step_smoothing_removes_ripple(tmp_path, capsys):
    step_file(tmp_path, 0.8, 0.88, ripple=0.01)
    _, raw, _ = run(["step", "--dir", str(tmp_path)] + STEP, capsys)
    _, smoothed, _ = run(["step", "--dir", str(tmp_path), "--smooth-ns", "10"] + STEP, capsys)
    assert raw["overshoot_pct"] > OVERSHOOT + 5
    assert smoothed["overshoot_pct"] == pytest.approx(OVERSHOOT, abs=1.0)


@pytest.mark.parametrize("stop_ns", [346, 356])
def test_step_ignores_the_smoothing_edge(tmp_path, capsys, stop_ns):
    # the supply ripple's am, as at the slow corner, with the record ending mid-period
    step_file(tmp_path, 0.76, 0.84, ripple=0.06, stop=stop_ns * NS)
    _, figures, _ = run(["step", "--dir", str(tmp_path), "--smooth-ns", "10"] + STEP, capsys)
    assert figures["overshoot_pct"] == pytest.approx(OVERSHOOT, abs=1.5)
    assert figures["vpp_after_v"] == pytest.approx(0.84, rel=2e-3)


def test_step_smoothing_longer_than_record_fails(tmp_path, capsys):
    step_file(tmp_path, 0.8, 0.88)
    fails(["step", "--dir", str(tmp_path), "--smooth-ns", "400"] + STEP, capsys, "shorter than the smoothing")


def test_step_failures(tmp_path, capsys):
    step_file(tmp_path, 0.8, 0.8004)
    fails(["step", "--dir", str(tmp_path)] + STEP, capsys, "too small")
    step_file(tmp_path, 0.8, 0.88)
    fails(["step", "--dir", str(tmp_path), "--step-ns", "100", "--before-ns", "150",
           "--final-ns", "100"], capsys, "before the record")
    fails(["step", "--dir", str(tmp_path), "--step-ns", "100", "--before-ns", "50",
           "--final-ns", "300"], capsys, "before the step")
    with pytest.raises(SystemExit):
        post.main(["step", "--dir", str(tmp_path), "--step-ns", "100", "--final-ns", "100"])


# wakeup

def wakeup_file(folder, ready_ns=None, ready_level=None):
    time = uneven_time(250 * NS, seed=8)
    vpp = np.where(time > 30 * NS, 0.8 * (1 - np.exp(-(time - 30 * NS) / (20 * NS))), 0.0)
    columns = outputs(time, 2.44e9, vpp)
    if ready_ns is not None:
        columns["v(ready)"] = 1.2 * np.clip((time - ready_ns * NS) / 200e-12 + 0.5, 0, 1)
    if ready_level is not None:
        columns["v(ready)"] = np.full_like(time, ready_level)
    write_wrdata(folder / "wakeup.txt", time, columns)


SETTLE_NS = 30 + 20 * math.log(10)
WAKE = ["--release-ns", "20", "--final-ns", "50"]


def test_wakeup_without_ready(tmp_path, capsys):
    wakeup_file(tmp_path)
    code, figures, _ = run(["wakeup", "--dir", str(tmp_path)] + WAKE, capsys)
    assert code == 0
    assert list(figures) == ["t_wake_ns"]
    assert figures["t_wake_ns"] == pytest.approx(SETTLE_NS - 20, abs=0.5)


def test_wakeup_ready_supply_from_environment(tmp_path, capsys, monkeypatch):
    wakeup_file(tmp_path, ready_ns=100.0)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    code, figures, _ = run(["wakeup", "--dir", str(tmp_path)] + WAKE, capsys)
    assert code == 0
    assert figures["ready_margin_ns"] == pytest.approx(100.0 - SETTLE_NS, abs=0.5)

    # a supply well above READY's high level puts the threshold out of its reach
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    fails(["wakeup", "--dir", str(tmp_path)] + WAKE, capsys, "never rises")


@pytest.mark.parametrize("ready_ns", [100.0, 60.0])
def test_wakeup_ready_margin(tmp_path, capsys, ready_ns):
    wakeup_file(tmp_path, ready_ns=ready_ns)
    code, figures, _ = run(["wakeup", "--dir", str(tmp_path), "--vdd", "1.2"] + WAKE, capsys)
    assert code == 0
    assert figures["t_wake_ns"] == pytest.approx(SETTLE_NS - 20, abs=0.5)
    assert figures["ready_margin_ns"] == pytest.approx(ready_ns - SETTLE_NS, abs=0.5)


def test_wakeup_failures(tmp_path, capsys, monkeypatch):
    wakeup_file(tmp_path, ready_level=0.0)
    fails(["wakeup", "--dir", str(tmp_path), "--vdd", "1.2"] + WAKE, capsys, "never rises")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    fails(["wakeup", "--dir", str(tmp_path)] + WAKE, capsys, "set SIGNOFF_VDD or give --vdd")
    monkeypatch.setenv("SIGNOFF_VDD", "-1.2")
    fails(["wakeup", "--dir", str(tmp_path)] + WAKE, capsys, "not positive")
    wakeup_file(tmp_path, ready_level=1.2)
    fails(["wakeup", "--dir", str(tmp_path), "--vdd", "1.2"] + WAKE, capsys, "already high")
    wakeup_file(tmp_path)
    fails(["wakeup", "--dir", str(tmp_path), "--vdd", "1.2"] + WAKE, capsys, "no v\\(ready\\)")
    fails(["wakeup", "--dir", str(tmp_path), "--release-ns", "300", "--final-ns", "50"],
          capsys, "outside the record")
    fails(["wakeup", "--dir", str(tmp_path), "--release-ns", "100", "--final-ns", "50"],
          capsys, "already within")


# plot

def test_plot(tmp_path):
    osc_file(tmp_path, stop=40 * NS)
    target = tmp_path / "osc.png"
    assert plot.main([str(tmp_path / "osc.txt"), str(target)]) == 0
    image = plot.plt.imread(target)
    assert image.shape[:2] == (600, 800)
    assert target.stat().st_size < 100_000
    curves = plot.traces(post.read_wrdata(tmp_path / "osc.txt", ["i(vsense)"]))
    times, current = curves["current"]
    assert current[times > 30 * NS] == pytest.approx(1.3e-3, rel=0.02)
    times, frequency = curves["frequency"]
    assert frequency[times > 30 * NS] == pytest.approx(2.45e9, rel=1e-4)


def test_plot_failures(tmp_path, capsys):
    assert plot.main([str(tmp_path / "osc.txt"), str(tmp_path / "osc.png")]) != 0
    assert plot.main([str(tmp_path / "osc.txt")]) != 0
    assert not (tmp_path / "osc.png").exists()


def swing_file(folder, vpp_at):
    time = uneven_time(40 * NS)
    columns = outputs(time, 2.45e9, vpp_at(time))
    columns["i(vsense)"] = np.full(time.size, 1.0e-3)
    write_wrdata(folder / "osc.txt", time, columns)


def test_plot_shows_frequency_only_once_running(tmp_path):
    swing_file(tmp_path, lambda time: np.where(time < 20 * NS, 0.01, 0.8))
    curves = plot.traces(post.read_wrdata(tmp_path / "osc.txt", ["i(vsense)"]))
    times, frequency = curves["frequency"]
    assert times.min() > 19 * NS
    # the group across the amplitude step has a distorted crossing
    assert frequency[times > 22 * NS] == pytest.approx(2.45e9, rel=1e-4)
    times, current = curves["current"]
    assert times.min() < 5 * NS
    assert current == pytest.approx(1.0e-3, rel=1e-3)


def test_plot_refuses_a_record_that_never_starts(tmp_path):
    swing_file(tmp_path, lambda time: np.full(time.size, 0.01))
    assert plot.main([str(tmp_path / "osc.txt"), str(tmp_path / "osc.png")]) != 0
    assert not (tmp_path / "osc.png").exists()


# pnoise

def write_sweep(path, frequency, name, values):
    with open(path, "w") as handle:
        handle.write(f" frequency       {name}\n")
        np.savetxt(handle, np.column_stack([frequency, values]), fmt="% .8e", newline=" \n")


def resonance(frequency, f0, q, peak):
    return peak / np.sqrt(1 + (q * (frequency / f0 - f0 / frequency)) ** 2)


def pnoise_files(folder, factor, q=10.0, rp=300.0, temperature_k=300.15, shift=2e6, step_mv=-20.0,
                 vea_noise_nv=50.0):
    frequency = np.linspace(2.0e9, 3.0e9, 2001)
    write_sweep(folder / "pnoise_tank.txt", frequency, "zmag", resonance(frequency, 2.44e9, q, rp))
    running = resonance(frequency, 2.40e9, 400.0, 5e4)
    write_sweep(folder / "pnoise_core.txt", frequency, "zrun", running)
    write_sweep(folder / "pnoise_core_high.txt", frequency, "zhigh",
                resonance(frequency, 2.40e9 + shift, 400.0, 5e4))
    density = np.sqrt(factor * 4 * 1.380649e-23 * temperature_k / rp) * running
    write_sweep(folder / "pnoise_noise.txt", frequency, "onoise_spectrum", density)
    (folder / "run.log").write_text(f"Circuit: pnoise\nvea_step_mv = {step_mv:e}\n"
                                    f"vea_noise_nv = {vea_noise_nv:e}\nea_gain_1m = 8.0\n")
    return ["pnoise", "--dir", str(folder), "--offset-mhz", "1", "--vpk", "0.4", "--temp-c", "27"]


def leeson_expected(factor):
    power = 0.4 ** 2 / (2 * 300.0)
    return 10 * math.log10(2 * factor * 1.380649e-23 * 300.15 / power * (1 + (2.40e9 / (2 * 10.0 * 1e6)) ** 2))


@pytest.mark.parametrize("factor", [2.0, 4.0])
def test_pnoise(tmp_path, capsys, factor):
    code, figures, _ = run(pnoise_files(tmp_path, factor), capsys)
    assert code == 0
    assert figures["noise_factor"] == pytest.approx(factor, rel=0.01)
    assert figures["q_loaded"] == pytest.approx(10.0, rel=0.01)
    assert figures["rp_ohm"] == pytest.approx(300.0, rel=0.001)
    assert figures["f0_ghz"] == pytest.approx(2.40, abs=0.001)
    assert figures["l1m_leeson_dbc"] == pytest.approx(leeson_expected(factor), abs=0.05)

    # 2 MHz for -20 mV is -100 MHz/V; with 50 nV/sqrt(Hz): (5 Hz/sqrt(Hz))^2 / (2 (1 MHz)^2)
    assert figures["kvea_mhz_per_v"] == pytest.approx(-100.0, rel=0.01)
    loop = 10 * math.log10(5.0 ** 2 / 2e12)
    assert figures["l1m_loop_dbc"] == pytest.approx(loop, abs=0.1)
    total = 10 * math.log10(10 ** (leeson_expected(factor) / 10) + 10 ** (loop / 10))
    assert figures["l1m_dbc"] == pytest.approx(total, abs=0.1)


@pytest.mark.parametrize("shift, noise", [(1e6, 50.0), (4e6, 50.0), (2e6, 200.0)])
def test_pnoise_loop_term_scales(tmp_path, capsys, shift, noise):
    code, figures, _ = run(pnoise_files(tmp_path, 3.0, shift=shift, vea_noise_nv=noise), capsys)
    assert code == 0
    expected = 10 * math.log10((shift / 0.02 * noise * 1e-9) ** 2 / 2e12)
    assert figures["l1m_loop_dbc"] == pytest.approx(expected, abs=0.1)


def test_pnoise_failures(tmp_path, capsys, monkeypatch):
    argv = pnoise_files(tmp_path, 3.0)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    fails(argv[:-2], capsys, "temperature")
    fails(pnoise_files(tmp_path, 0.5), capsys, "below the tank")
    fails(pnoise_files(tmp_path, 3.0, step_mv=0.0), capsys, "did not move")
    fails(pnoise_files(tmp_path, 3.0, shift=0.0), capsys, "sensitivity is zero")
    pnoise_files(tmp_path, 3.0)
    (tmp_path / "run.log").write_text("vea_step_mv = -2.0e+01\n")
    fails(argv, capsys, "vea_noise_nv is printed 0 times")
    (tmp_path / "run.log").write_text("vea_step_mv = -2.0e+01\nvea_noise_nv = nan\n")
    fails(argv, capsys, "vea_noise_nv is nan")
    (tmp_path / "run.log").write_text("vea_step_mv = -2.0e+01\nvea_step_mv = -2.0e+01\nvea_noise_nv = 5\n")
    fails(argv, capsys, "printed 2 times")
    pnoise_files(tmp_path, 3.0)
    (tmp_path / "pnoise_core_high.txt").unlink()
    fails(argv, capsys, "no such file")
    (tmp_path / "pnoise_noise.txt").unlink()
    fails(argv, capsys, "no such file")
