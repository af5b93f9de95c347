import json
import re
import shutil
from pathlib import Path

import pytest

from ctank import characterise
from ctank.characterise import ResultError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt_120_m40": ("tt", 1.2, -40), "tt_120_85": ("tt", 1.2, 85),
           "ss_132_m40": ("ss", 1.32, -40), "ss_132_85": ("ss", 1.32, 85)}
WAKE_CORNERS = ["tt_120_m40", "ss_132_85"]
TIME = "\tUser time (seconds): 100.50\n\tSystem time (seconds): 19.50\n\tExit status: 0\n"


def config_text():
    lines = ['kind = "models"']
    for name, (process, vdd, temp) in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    lines += ["[[corner]]", 'name = "fast"', 'process = "ff"', "vdd = 1.32", "temp = 85",
              'res = "bcs"', 'cap = "bcs"', 'hbt = "bcs"']
    lines += ["[[spec]]", 'name = "pd_current"', 'figure = "pd.ipd_ua"', "max = 2", 'corners = ["fast"]']
    for name, figure in (("ipd", "ipd_ua"), ("iref_pd", "iref_pd_ua")):
        lines += ["[[spec]]", f'name = "{name}"', f'figure = "pd.{figure}"', "stretch = true",
                  f"corners = {json.dumps(list(CORNERS))}"]
    for code in characterise.CODES:
        for figure, _ in characterise.WAKE_FIGURES:
            lines += ["[[spec]]", f'name = "{figure}_code{code}"', f'figure = "wakeup_code{code}.{figure}_ns"',
                      "stretch = true", f"corners = {json.dumps(WAKE_CORNERS)}"]
    return "\n".join(lines) + "\n"


def values_lines():
    ipd = {"tt_120_m40": 0.5, "tt_120_85": 1.25, "ss_132_m40": 0.75, "ss_132_85": 1.75}
    lines = ["row,where,value,unit,netlist", "pd_current,fast,1.9,uA,schematic"]
    lines += [f"ipd,{corner},{value},uA,schematic" for corner, value in ipd.items()]
    lines += [f"iref_pd,{corner},{10 - value},uA,schematic" for corner, value in ipd.items()]
    for code in characterise.CODES:
        for index, (figure, _) in enumerate(characterise.WAKE_FIGURES):
            for corner, base in zip(WAKE_CORNERS, (100, 200)):
                lines.append(f"{figure}_code{code},{corner},{base + 10 * index + code},ns,schematic")
    return lines


def report(status="pass", notes=()):
    return {"verdict": "PASS" if status == "pass" else "FAIL",
            "checks": {"spec": {"status": status, "items": [{"name": "pd_current", "status": status, "text": "1.9 uA"}],
                                "notes": list(notes)}}}


@pytest.fixture
def setup(tmp_path):
    (tmp_path / "characterise.toml").write_text(config_text())
    results = tmp_path / "signoff"
    (results / "spec").mkdir(parents=True)
    (results / "spec" / "values.csv").write_text("\n".join(values_lines()) + "\n")
    (results / "report.json").write_text(json.dumps(report()))
    runs = tmp_path / "runs"
    (runs / "model").mkdir(parents=True)
    (runs / "commit.txt").write_text("378b4b8\n3\n2026-01-01T00:00:00Z\n")
    (runs / "signoff.time").write_text(TIME)
    (runs / "model.time").write_text(TIME.replace("100.50", "40.00").replace("19.50", "20.00"))
    (runs / "model" / "commit.txt").write_text("378b4b8\n5\n2026-01-01T01:00:00Z\n")
    (runs / "model" / "vco.va.sha256").write_text("0123456789abcdef  model/vco.va\n")
    model_runs = ["imbalance_mv,hold_ns,name,status"]
    for imbalance, hold, wake in ((0.01, 20, 150.0), (1, 20, 90.0), (1, 1000, 95.0)):
        name = f"wake_{imbalance:g}mv_{hold}ns"
        model_runs.append(f"{imbalance:g},{hold},{name},ok")
        (runs / "model" / f"{name}.post").write_text(f"t_wake_ns = {wake}\n")
    model_runs.append("1,100,wake_1mv_100ns,failed")
    (runs / "model" / "wake_1mv_100ns.post").write_text("ctank.post wakeup: error: never settles\n")
    (runs / "model" / "runs.csv").write_text("\n".join(model_runs) + "\n")
    doc = tmp_path / "doc" / "characterisation.rst"
    doc.parent.mkdir()
    shutil.copy(ROOT / "doc" / "characterisation.rst", doc)
    argv = ["--config", str(tmp_path / "characterise.toml"), "--results", str(results),
            "--runs", str(runs), "--doc", str(doc)]
    return tmp_path, argv


def test_tables_plots_and_times(setup, capsys):
    folder, argv = setup
    assert characterise.main(argv) == 0, capsys.readouterr().err
    text = (folder / "doc" / "characterisation.rst").read_text()
    assert re.search(r"^tt\s+1\.20\s+0\.500\s+1\.250$", text, re.MULTILINE)
    assert re.search(r"^ss\s+1\.32\s+0\.750\s+1\.750$", text, re.MULTILINE)
    assert re.search(r"^ss\s+1\.32\s+9\.250\s+8\.250$", text, re.MULTILINE)
    # code 7 at the second corner: wake-up, margin, bypass, after bypass, READY
    assert re.search(r"^ss\s+1\.32\s+85\s+7\s+207\.0\s+217\.0\s+227\.0\s+237\.0\s+247\.0$", text, re.MULTILINE)
    assert "the 4 corners with typical passives the largest power-down current is 1.750 uA, at ss_132_85" in text
    assert "into IREF in power-down lies between 8.250 and 9.500 uA" in text
    assert "is 1.900 uA against at most 2 uA, so the row is met" in text
    assert "took 3 CPU-minutes (180 s)" in text
    assert "2 CPU-minutes (120 s) in signoff's runs and 60 CPU-seconds in the model runs" in text
    assert "working tree at commit 378b4b8 (3 paths changed or new)" in text
    assert "working tree at commit 378b4b8 (5 paths changed or new), run on 2026-01-01T01:00:00Z. Model" in text
    assert re.search(r"^0\.01\s+150\.0$", text, re.MULTILINE)
    assert re.search(r"^100\s+failed$", text, re.MULTILINE)
    assert "- wake_1mv_100ns: ctank.post wakeup: error: never settles" in text
    for name in ("pd", "model_imbalance", "model_hold"):
        size = (folder / "doc" / f"characterisation_{name}.png").stat().st_size
        assert 0 < size < characterise.SIZE_LIMIT


def test_voided_row_is_recorded(setup, capsys):
    folder, argv = setup
    values = folder / "signoff" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values_lines() if not line.startswith("ipd,")) + "\n")
    note = "stretch row ipd, not measured: 1 of 4 runs gave no value: at ss_132_85, ngspice: timestep too small"
    (folder / "signoff" / "report.json").write_text(json.dumps(report(notes=[note])))
    assert characterise.main(argv) == 0, capsys.readouterr().err
    text = (folder / "doc" / "characterisation.rst").read_text()
    assert re.search(r"^tt\s+1\.20\s+failed\s+failed$", text, re.MULTILINE)
    assert "- ipd: 1 of 4 runs gave no value: at ss_132_85, ngspice: timestep too small" in text


@pytest.mark.parametrize("garble", ["missing", "value", "header", "corner", "twice"])
def test_bad_values_fail(setup, capsys, garble):
    folder, argv = setup
    values = folder / "signoff" / "spec" / "values.csv"
    lines = values_lines()
    if garble == "missing":
        values.unlink()
    elif garble == "value":
        values.write_text("\n".join(lines).replace("ipd,tt_120_85,1.25", "ipd,tt_120_85,1.2.5") + "\n")
    elif garble == "header":
        values.write_text("\n".join(["row,where,value"] + lines[1:]) + "\n")
    elif garble == "corner":
        values.write_text("\n".join(line for line in lines if not line.startswith("ipd,tt_120_85")) + "\n")
    else:
        values.write_text("\n".join(lines + [lines[2]]) + "\n")
    assert characterise.main(argv) == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("name, text", [
    ("report.json", "{not json"),
    ("signoff.time", "\tUser time (seconds): 1.0\n"),
    ("model_post", "t_wake_ns = nan\n"),
    ("model_runs", "imbalance_mv,hold_ns,name,status\n1,20,wake_1mv_20ns,maybe\n"),
])
def test_bad_records_fail(setup, capsys, name, text):
    folder, argv = setup
    path = {"report.json": folder / "signoff" / "report.json", "signoff.time": folder / "runs" / "signoff.time",
            "model_post": folder / "runs" / "model" / "wake_1mv_20ns.post",
            "model_runs": folder / "runs" / "model" / "runs.csv"}[name]
    path.write_text(text)
    assert characterise.main(argv) == 1
    assert "error" in capsys.readouterr().err


def test_document_without_block_fails(setup, capsys):
    folder, argv = setup
    doc = folder / "doc" / "characterisation.rst"
    doc.write_text(doc.read_text().replace(".. end wakeup", ""))
    assert characterise.main(argv) == 1
