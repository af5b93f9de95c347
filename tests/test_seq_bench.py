import os
import re
from pathlib import Path

import numpy as np
import pytest

from ctank import seq_bench
from ctank.seq_bench import NS, PERIOD

VDD = 1.2
N = 8
RELEASE = 50 * NS
ASSERT = 600 * NS
STOP = 650 * NS


def traces(ready_at=None, settle_at=150 * NS, ready_falls=True, extra_pd=None, clock_stop=None):
    """PD released at 50 ns and asserted at 600 ns, a 32 MHz clock, an envelope that
    rises linearly to 0.8 V by settle_at, and READY rising at ready_at."""
    time = np.arange(0, STOP, 0.05 * NS)
    pd = np.where((time < RELEASE) | (time >= ASSERT), VDD, 0.0)
    if extra_pd:
        start, stop = extra_pd
        pd[(time >= start) & (time < stop)] = VDD
    phase = (time % PERIOD) < PERIOD / 2
    clk = np.where(phase, VDD, 0.0)
    if clock_stop:
        start, stop = clock_stop
        clk[(time >= start) & (time < stop)] = 0.0
    env = np.clip((time - RELEASE) / (settle_at - RELEASE), 0, 1) * 0.8
    env[time >= ASSERT] = 0.8 * np.exp(-(time[time >= ASSERT] - ASSERT) / (5 * NS))
    ready = np.zeros_like(time)
    if ready_at is not None:
        up = time >= ready_at
        if ready_falls:
            up &= time < ASSERT + 0.5 * NS
        ready[up] = VDD
    return time, pd, clk, ready, env


def nominal_ready():
    """The (N + 3)th clock edge after the release."""
    edges = np.arange(0, STOP, PERIOD)
    return edges[edges > RELEASE][N + 2] + 0.3 * NS


def test_good_record_passes():
    assert seq_bench.check(*traces(ready_at=nominal_ready()), VDD, N) == []


def test_ready_before_settling_fails():
    found = seq_bench.check(*traces(ready_at=nominal_ready(), settle_at=500 * NS), VDD, N)
    assert any("before the amplitude settles" in text for text in found)


@pytest.mark.parametrize("shift", [-1, 1])
def test_wrong_clock_count_fails(shift):
    found = seq_bench.check(*traces(ready_at=nominal_ready() + shift * PERIOD), VDD, N)
    assert any("clocks from" in text for text in found)


def test_ready_not_falling_with_pd_fails():
    found = seq_bench.check(*traces(ready_at=nominal_ready(), ready_falls=False), VDD, N)
    assert any("while PD is high" in text for text in found)


def test_missing_ready_fails():
    found = seq_bench.check(*traces(ready_at=None), VDD, N)
    assert any("never rises" in text for text in found)


def test_short_pd_pulse_restarts_the_count():
    pulse = (400 * NS, 410 * NS)
    time, pd, clk, ready, env = traces(ready_at=nominal_ready(), extra_pd=pulse)
    # READY cleared by the pulse and never set again: the second stretch is too short to count
    ready[(time >= pulse[0] + 0.5 * NS)] = 0.0
    assert seq_bench.check(time, pd, clk, ready, env, VDD, N) == []

    # READY left high through the pulse
    time, pd, clk, ready, env = traces(ready_at=nominal_ready(), extra_pd=pulse)
    found = seq_bench.check(time, pd, clk, ready, env, VDD, N)
    assert any("while PD is high" in text for text in found)


def test_clock_stop_delays_ready():
    stop = (120 * NS, 250 * NS)
    edges = np.arange(0, STOP, PERIOD)
    running = edges[(edges > RELEASE) & ~((edges >= stop[0]) & (edges < stop[1]))]
    late = running[N + 2] + 0.3 * NS
    assert seq_bench.check(*traces(ready_at=late, clock_stop=stop), VDD, N) == []
    found = seq_bench.check(*traces(ready_at=nominal_ready(), clock_stop=stop), VDD, N)
    assert any("clocks from" in text for text in found)


def test_garbled_records_fail():
    time, pd, clk, ready, env = traces(ready_at=nominal_ready())
    with pytest.raises(seq_bench.BenchError):
        seq_bench.check(time, pd, clk[:-1], ready, env, VDD, N)
    env = env.copy()
    env[10] = np.nan
    with pytest.raises(seq_bench.BenchError):
        seq_bench.check(time, pd, clk, ready, env, VDD, N)
    with pytest.raises(seq_bench.BenchError):
        seq_bench.check(time, np.full_like(pd, VDD), clk, ready, env, VDD, N)


def test_cases_are_seeded_and_cover_every_kind():
    first = seq_bench.make_cases(10, 7, N)
    second = seq_bench.make_cases(10, 7, N)
    assert [(case.kind, case.speed, case.pd) for case in first] == \
        [(case.kind, case.speed, case.pd) for case in second]
    assert {case.kind for case in first} == {"release", "short_pulse", "near_edge", "clock_stop",
                                             "pulse_counting"}
    speeds = [case.speed for case in first]
    assert min(speeds) == pytest.approx(seq_bench.SPEEDS[0]) and max(speeds) == pytest.approx(seq_bench.SPEEDS[1])
    beyond = seq_bench.make_cases(10, 7, N, beyond=True)
    assert {case.speed for case in beyond} == {seq_bench.BEYOND_SPEED}
    assert {case.kind for case in beyond} == {case.kind for case in first}


def test_clock_holds_during_a_stop():
    case = seq_bench.make_cases(4, 7, N)[3]
    assert case.kind == "clock_stop"
    points = seq_bench.clock_pwl(case, VDD)
    start, stop = case.clock_stops[0]
    inside = [value for time, value in points if start + PERIOD < time < stop - PERIOD]
    assert inside == [] or len(set(inside)) == 1


def test_model_card_scales_the_loop():
    card = seq_bench.model_card({"p1": 1e4, "slewrate": 5e6, "dslew": 1e7, "tauf": 3e-9}, 2.0)
    assert "p1=20000" in card and "slewrate=1e+07" in card and "tauf=1.5e-09" in card


# the compiled sequencer in d_cosim

ROOT = Path(__file__).resolve().parents[1]
VVP_HEAD = '#! /opt/sim/bin/vvp\n:ivl_version "13.0 (stable)" "(v13_0)";\n'
COSIM = re.compile(r'^\.model\s+\S+\s+d_cosim\b.*sim_args\s*=\s*\[\s*"([^"]*)"', re.IGNORECASE | re.MULTILINE)


def capital_root(tmp_path):
    """A checkout and run folder whose paths hold capitals, as in a clean clone."""
    root = tmp_path / "Clean-Clone"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "model").mkdir(parents=True)
    (root / "build" / "rtl" / "vco_seq.vvp").write_text(VVP_HEAD)
    (root / "build" / "model" / "vco.osdi").write_text("")
    folder = root / "build" / "Signoff-Run"
    folder.mkdir()
    return root, folder


def test_deck_names_the_sequencer_without_a_path(tmp_path, monkeypatch):
    root, folder = capital_root(tmp_path)
    decks = []

    def fake_run(text, where, name):
        decks.append(text)
        raise seq_bench.BenchError("stop after the first deck")

    monkeypatch.setattr(seq_bench, "run_watched", fake_run)
    monkeypatch.chdir(root)
    assert seq_bench.main(["--dir", str(folder), "--model", str(ROOT / "model" / "vco.va")]) == 1
    assert len(decks) == 1
    lines = [line for line in decks[0].splitlines() if "d_cosim" in line]
    assert len(lines) == 1
    for line in lines:
        assert line == line.lower()
        assert "/" not in line and "clean-clone" not in line
    name = COSIM.search(decks[0])[1]
    assert (folder / name).resolve() == (root / "build" / "rtl" / "vco_seq.vvp").resolve()


def test_deck_refuses_a_path_for_the_sequencer():
    case = seq_bench.make_cases(1, 7, N)[0]
    for name in ("/tmp/Clean-Clone/build/rtl/vco_seq.vvp", "build/rtl/vco_seq.vvp", "VCO_SEQ.vvp"):
        with pytest.raises(seq_bench.BenchError, match="lower-case name"):
            seq_bench.deck(case, "", "vco.osdi", name, VDD, "case00.txt")


def test_sequencer_link(tmp_path):
    root, folder = capital_root(tmp_path)
    first = root / "build" / "rtl" / "vco_seq.vvp"
    assert seq_bench.link_sequencer(folder, first) == seq_bench.VVP_LINK
    assert (folder / seq_bench.VVP_LINK).resolve() == first.resolve()

    # a second design replaces the link
    second = root / "other.vvp"
    second.write_text(VVP_HEAD)
    seq_bench.link_sequencer(folder, second)
    assert (folder / seq_bench.VVP_LINK).resolve() == second.resolve()

    # Icarus is never started on a file that it cannot read
    with pytest.raises(seq_bench.BenchError, match="No such file"):
        seq_bench.link_sequencer(folder, root / "missing.vvp")
    for text in ("", "#! /opt/sim/bin/vvp\n", "module vco_seq;\nendmodule\n"):
        second.write_text(text)
        with pytest.raises(seq_bench.BenchError, match="not a compiled Icarus design"):
            seq_bench.link_sequencer(folder, second)


def fake_ngspice(folder, monkeypatch, lines, status=0, hang=False):
    """An ngspice on PATH that prints the given lines, writes a passing record and then either
    exits or, as the deadlocked shim does, waits without end."""
    tools = folder / "tools"
    tools.mkdir(exist_ok=True)
    time, pd, clk, ready, env = traces(ready_at=nominal_ready())
    with open(folder / "record.txt", "w") as handle:
        handle.write(" time v(pd) v(clk) v(ready) v(env)\n")
        np.savetxt(handle, np.column_stack([time, pd, clk, ready, env]), fmt="% .8e")
    script = ["#!/bin/sh", f'cp "{folder / "record.txt"}" "${{2%.sp}}.txt"']
    script += [f"echo '{line}'" for line in lines]
    script += ["exec sleep 20" if hang else f"exit {status}"]
    (tools / "ngspice").write_text("\n".join(script) + "\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def case_run(tmp_path):
    case = seq_bench.make_cases(1, 7, N)[0]
    args = seq_bench._parser().parse_args([])
    args.vvp_link, args.osdi = seq_bench.VVP_LINK, "vco.osdi"
    parameters = {name: 1.0 for name in seq_bench.FASTER + seq_bench.SLOWER}
    return lambda: seq_bench.run_case(case, tmp_path, args, parameters)


def test_a_clean_run_is_judged(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ["Circuit: * seq bench", "No. of Data Rows : 100"])
    failures, _ = case_run(tmp_path)()
    assert isinstance(failures, list)
    assert "No. of Data Rows" in (tmp_path / "case00.log").read_text()


@pytest.mark.parametrize("line", ["/tmp/clean-clone/build/rtl/vco_seq.vvp: Unable to open input file.",
                                  "Error: cannot open file vco.osdi",
                                  "could not open library ivlng",
                                  "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0."])
def test_a_file_not_opened_stops_and_voids_the_case(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, monkeypatch, ["Circuit: * seq bench", line], hang=True)
    with pytest.raises(seq_bench.BenchError, match="case00: .*the run was stopped"):
        case_run(tmp_path)()
    assert line in (tmp_path / "case00.log").read_text()


def test_unopened_lines():
    assert seq_bench.unopened("note\nvvp: Unable to open input file.\n") == "vvp: Unable to open input file."
    assert seq_bench.unopened("Warning: mismatched XSPICE/co-simulator output counts: 1/1.\n") is None
    assert seq_bench.unopened("Circuit: * seq bench\nNo. of Data Rows : 100\n") is None


@pytest.mark.parametrize("lines, status, message", [
    (["Circuit: * seq bench", "No. of Data Rows : 100"], 1, "exited with 1"),
    (["Circuit: * seq bench", "doAnalyses: TRAN:  Timestep too small"], 0, "Timestep too small"),
])
def test_a_failed_run_voids_the_case(tmp_path, monkeypatch, lines, status, message):
    fake_ngspice(tmp_path, monkeypatch, lines, status=status)
    with pytest.raises(seq_bench.BenchError, match=message):
        case_run(tmp_path)()


def test_settle_time_from_the_last_release():
    # a pulse at 120 ns cuts the first stretch while the envelope still ramps. the ramp reaches
    # 90 % of 0.8 V at 140 ns, 10 ns after the last release at 130 ns
    time, pd, _, _, env = traces(settle_at=150 * NS, extra_pd=(120 * NS, 130 * NS))
    assert seq_bench.settle_time(time, pd, env, VDD) == pytest.approx(10.0, abs=0.1)
