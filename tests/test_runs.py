import re
import threading
import time as clock

import numpy as np
import pytest

from ctank import runs, spice
from signals import sine, uneven_time

NS = 1e-9
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

NETLIST_FLAT = """* extracted core
.subckt vco_core VDD OUTP OUTN
X0 OUTP x2_gp cap_cmim l=24u w=24u
X8 OUTP OUTN VDD VDD sg13_lv_nmos w=80u l=0.3u
.ends
"""

NETLIST_HIERARCHY = """* schematic core
.subckt vco_varactor OUTP OUTN
X1 OUTP GP cap_cmim l=24u w=24u
.ends
.subckt vco_core VDD OUTP OUTN
X2 OUTP OUTN vco_varactor
.ends
"""


def project(folder, netlist=NETLIST_FLAT):
    """A bench folder whose deck places the core through two levels of includes."""
    (folder / "ip").mkdir()
    (folder / "bench").mkdir()
    (folder / "ip" / "core.sp").write_text(
        "* deck's own core\n.subckt vco_core VDD OUTP OUTN\nXR1 OUTP OUTN VDD schematic_only\n.ends vco_core\n")
    (folder / "ip" / "ind.sp").write_text("* coil\n.subckt vco_ind A B\nL1 A B 2n\n.ends\n")
    (folder / "ip" / "top.sp").write_text(".include core.sp\n.include ind.sp\n")
    (folder / "bench" / "common.sp").write_text(
        "* surroundings\n.include ../ip/top.sp\nX1 vdd outp outn vco_core\nX2 outp outn vco_ind\n")
    (folder / "bench" / "deck.sp").write_text(
        "* test deck\n.include common.sp\n.param upper=0 trel=5n\n.param vt={0.2+0.4*upper}\n"
        ".control\nsave v(x1.x2.gp)\nwrdata pushing.txt v(outp)\n.endc\n.end\n")
    (folder / "header.spice").write_text(".param vdd=1.2\n")
    (folder / "cells.spice").write_text(netlist)
    return folder / "bench" / "deck.sp"


def test_build_inlines_and_drops_the_netlist_cells(tmp_path):
    deck = project(tmp_path)
    text = runs.build(deck, tmp_path / "header.spice", tmp_path / "cells.spice", {"upper": "1"})
    lines = text.splitlines()
    assert lines[0] == "* test deck"
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert "schematic_only" not in text
    assert ".subckt vco_ind A B" in text
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    assert ".param upper=1 trel=5n" in lines
    assert ".param vt={0.2+0.4*upper}" in lines
    assert "save v(x1.x2_gp)" in lines
    assert lines[-1] == ".end"


def test_build_keeps_the_hierarchy_of_a_schematic(tmp_path):
    deck = project(tmp_path, NETLIST_HIERARCHY)
    text = runs.build(deck, tmp_path / "header.spice", tmp_path / "cells.spice", {})
    assert "save v(x1.x2.gp)" in text.splitlines()
    assert runs.flat_cells(NETLIST_HIERARCHY) == {"vco_varactor"}
    assert runs.flat_cells(NETLIST_FLAT) == {"vco_core"}


def test_build_follows_the_includes_of_the_netlist(tmp_path):
    deck = project(tmp_path)
    (tmp_path / "core_cells.sp").write_text(NETLIST_FLAT)
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "core_cells.sp"}"\n')
    text = runs.build(deck, tmp_path / "header.spice", tmp_path / "cells.spice", {})
    assert "schematic_only" not in text and "save v(x1.x2_gp)" in text.splitlines()


def test_build_failures(tmp_path):
    deck = project(tmp_path)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    with pytest.raises(runs.RunError, match="parameter code"):
        runs.build(deck, header, netlist, {"code": "1"})
    with pytest.raises(runs.RunError, match="missing.spice"):
        runs.build(deck, header, tmp_path / "missing.spice", {})
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(runs.RunError, match="no subcircuit"):
        runs.build(deck, header, tmp_path / "empty.spice", {})
    (tmp_path / "ip" / "ind.sp").unlink()
    with pytest.raises(runs.RunError, match="ind.sp"):
        runs.build(deck, header, netlist, {})


def test_parameters_set_once():
    deck = ".param point=0 trel=5n\n.param vt={0.2+0.4*point}\n"
    assert runs.set_parameters(deck, {"point": "2"}) == ".param point=2 trel=5n\n.param vt={0.2+0.4*point}\n"
    with pytest.raises(runs.RunError, match="on 0"):
        runs.set_parameters(deck, {"code": "3"})
    with pytest.raises(runs.RunError, match="on 2"):
        runs.set_parameters(deck + ".param point=1\n", {"point": "2"})


def test_an_include_loop_fails(tmp_path):
    (tmp_path / "a.sp").write_text("* a\n.include b.sp\n")
    (tmp_path / "b.sp").write_text(".include a.sp\n")
    with pytest.raises(runs.RunError, match="includes itself"):
        runs.inline(tmp_path / "a.sp", set())


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(order):
    values = {"a": "vgate_offset_mv = 9.6\n", "b": "vgate_offset_mv = 3.1\n"}
    logs = {name: values[name] for name in order}
    assert runs.worst(logs, "vgate_offset_mv") == 9.6


@pytest.mark.parametrize("log", ["", "vgate_offset_mv = nan\n", "vgate_offset_mv = 1\nvgate_offset_mv = 2\n"])
def test_worst_needs_one_number_from_every_run(log):
    with pytest.raises(runs.RunError, match="second"):
        runs.worst({"first": "vgate_offset_mv = 2\n", "second": log}, "vgate_offset_mv")


# the command, with ngspice replaced by a writer of known records

SUPPLIES = (1.08, 1.20, 1.32)
SLOPES = {0: 15.0, 1: -22.0, 2: 5.0}


def fake_ngspice(calls, fail=None, record=True, meet=None):
    lock = threading.Lock()
    state = {"running": 0, "most": 0}

    def run(text, folder, name):
        point = int(re.search(r"^\.param point=(\d+)", text, flags=re.MULTILINE)[1])
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
            calls.append((name, point, text))
        if meet:
            meet.wait()
        clock.sleep(0.05)
        with lock:
            state["running"] -= 1
        if fail == point:
            raise spice.SpiceError(f"ngspice {name}: 'Error: no such vector' in {name}.log")
        if record:
            time = uneven_time(30 * NS, seed=5 + point)
            segment = np.minimum((time / (10 * NS)).astype(int), 2)
            levels = [2.40e9 + SLOPES[point] * 1e6 * (vdd - 1.2) for vdd in SUPPLIES]
            half = sine(time, np.take(levels, segment), 0.2)
            data = np.column_stack([time, 0.6 + half, 0.6 - half])
            with open(folder / "pushing.txt", "w") as handle:
                handle.write(" time v(outp) v(outn)\n")
                np.savetxt(handle, data, fmt="% .8e")
        return f"vgate_offset_mv = {1.5 + point}\n"

    return run, state


def command(tmp_path, monkeypatch, *extra):
    deck = project(tmp_path).parent / "pushing.sp"
    deck.write_text("* pushing test\n.param code=3\n.include pushing_runs.sp\n")
    (deck.parent / "pushing_runs.sp").write_text(
        "* runs\n.include common.sp\n.param point=0\n.control\nwrdata pushing.txt v(outp)\n.endc\n.end\n")
    (tmp_path / "run").mkdir(exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("CTANK_JOBS", raising=False)
    return [str(deck), "--run", "point=0", "--run", "point=1", "--run", "point=2", *extra, "--",
            "pushing", "--windows-ns", "2:9,12:19,22:29", "--vdds", "1.08,1.20,1.32",
            "--vtunes", "0.2,0.6,1.0"]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        found[match[1]] = float(match[2])
    return found


def test_command_runs_every_point_at_once(tmp_path, monkeypatch, capsys):
    calls = []
    # every run must be under way before any of them ends
    fake, state = fake_ngspice(calls, meet=threading.Barrier(3, timeout=30))
    monkeypatch.setattr(spice, "run", fake)
    argv = command(tmp_path, monkeypatch, "--worst", "vgate_offset_mv")
    assert runs.main(argv) == 0
    printed = figures(capsys.readouterr().out)
    assert sorted((name, point) for name, point, _ in calls) == [
        ("pushing_0", 0), ("pushing_1", 1), ("pushing_2", 2)]
    assert state["most"] == 3
    assert all(".param code=3" in text for _, _, text in calls)
    assert printed["push_mhz_per_v"] == pytest.approx(22.0, abs=0.3)
    assert printed["f_3"] == pytest.approx(2.40 + 22.0e-3 * 0.12, rel=1e-6)
    assert printed["vgate_offset_mv"] == 3.5
    assert sorted(path.name for path in (tmp_path / "run").glob("pushing_*.txt")) == [
        "pushing_0.txt", "pushing_1.txt", "pushing_2.txt"]


def test_jobs_limit_the_runs_at_once(tmp_path, monkeypatch, capsys):
    calls = []
    fake, state = fake_ngspice(calls)
    monkeypatch.setattr(spice, "run", fake)
    argv = command(tmp_path, monkeypatch)
    monkeypatch.setenv("CTANK_JOBS", "2")
    assert runs.main(argv) == 0
    assert state["most"] <= 2 and len(calls) == 3

    calls.clear()
    fake, state = fake_ngspice(calls)
    monkeypatch.setattr(spice, "run", fake)
    assert runs.main(argv[:1] + ["--jobs", "1"] + argv[1:]) == 0
    assert state["most"] == 1 and len(calls) == 3


def test_command_failures(tmp_path, monkeypatch, capsys):
    calls = []
    argv = command(tmp_path, monkeypatch, "--worst", "vgate_offset_mv")

    # a run that fails voids the bench, and the others still finish
    monkeypatch.setattr(spice, "run", fake_ngspice(calls, fail=1)[0])
    assert runs.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no such vector" in captured.err
    assert len(calls) == 3

    # a run that writes no record
    monkeypatch.setattr(spice, "run", fake_ngspice(calls, record=False)[0])
    assert runs.main(argv) == 1
    assert "wrote no pushing.txt" in capsys.readouterr().err

    # a stale record of an earlier, longer list is caught by the post
    monkeypatch.setattr(spice, "run", fake_ngspice(calls)[0])
    (tmp_path / "run" / "pushing_3.txt").write_text("stale\n")
    assert runs.main(argv) == 1
    captured = capsys.readouterr()
    assert "also holds pushing_3.txt" in captured.err and "vgate_offset_mv" not in captured.out
    (tmp_path / "run" / "pushing_3.txt").unlink()

    # no run folder, netlist or post arguments
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert runs.main(argv) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert runs.main(argv[:argv.index("--")]) == 2
    assert runs.main(argv[:argv.index("--") + 1] + ["nothing"]) == 2
