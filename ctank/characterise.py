import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ctank.plot import SIZE_LIMIT  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER = ["imbalance_mv", "hold_ns", "name", "status"]
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+): (.*)$", re.DOTALL)
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
TIME_FIELDS = {"user": "User time (seconds)", "system": "System time (seconds)"}

PD_ROWS = ("ipd", "iref_pd")
WAKE_FIGURES = (
    ("t_wake", "wake-up (ns)"),
    ("ready_margin", "READY margin (ns)"),
    ("bypass_release", "bypass release (ns)"),
    ("ready_after_release", "READY after bypass (ns)"),
    ("ready", "READY after PD (ns)"),
)
CODES = (0, 7)


class ResultError(ValueError):
    pass


def _number(text, where):
    try:
        number = float(text)
    except ValueError:
        raise ResultError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise ResultError(f"{where}: {text!r} is not finite")
    return number


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    return path.read_text()


# inputs

def read_config(path):
    """Corners and rows of the characterisation's signoff configuration."""
    try:
        config = tomllib.loads(_read(path))
    except tomllib.TOMLDecodeError as error:
        raise ResultError(f"{path}: {error}") from None
    corners = {}
    for entry in config.get("corner", []):
        passives = {entry.get(part, "typ") for part in ("res", "cap", "hbt")}
        if len(passives) != 1:
            raise ResultError(f"{path}: corner {entry['name']} mixes passive corners")
        corners[entry["name"]] = dict(process=entry["process"], vdd=float(entry["vdd"]),
                                      temp=float(entry["temp"]), passives=passives.pop())
    rows = {}
    for entry in config.get("spec", []):
        unknown = [name for name in entry.get("corners", []) if name not in corners]
        if unknown:
            raise ResultError(f"{path}: row {entry['name']} names unknown corners {', '.join(unknown)}")
        rows[entry["name"]] = dict(figure=entry["figure"], unit=entry.get("unit", ""),
                                   corners=list(entry.get("corners", corners)))
    if not corners or not rows:
        raise ResultError(f"{path}: no corners or no rows")
    return corners, rows


def read_values(path):
    """signoff's values.csv as {row: {where: value}}."""
    lines = _read(path).splitlines()
    table = list(csv.reader(lines))
    if not table or table[0] != VALUE_HEADER:
        raise ResultError(f"{path}: the header is not {','.join(VALUE_HEADER)}")
    values = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUE_HEADER):
            raise ResultError(f"{path}:{number}: {len(line)} fields, not {len(VALUE_HEADER)}")
        row, where, value = line[0], line[1], _number(line[2], f"{path}:{number}")
        if where in values.setdefault(row, {}):
            raise ResultError(f"{path}:{number}: {row} at {where} is given twice")
        values[row][where] = value
    return values


def read_report(path):
    """Verdict and each row's status and text from signoff's report.json."""
    try:
        report = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise ResultError(f"{path}: {error}") from None
    spec = report.get("checks", {}).get("spec")
    if "verdict" not in report or not spec:
        raise ResultError(f"{path}: no verdict or no spec check")
    rows = {item["name"]: (item["status"], item.get("text", "")) for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            rows[match[1]] = (match[2], match[3])
    return dict(verdict=report["verdict"], status=spec.get("status", ""), rows=rows)


def read_commit(path):
    lines = _read(path).split()
    if len(lines) != 3 or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]) or not lines[1].isdigit():
        raise ResultError(f"{path}: expected a commit, a count of changed paths and a date")
    return dict(commit=lines[0], changed=int(lines[1]), date=lines[2])


def read_time(path):
    """User and system seconds from the output of /usr/bin/time -v."""
    found = {}
    for line in _read(path).splitlines():
        label, _, value = line.strip().partition(": ")
        for key, wanted in TIME_FIELDS.items():
            if label == wanted:
                found[key] = _number(value, f"{path}: {label}")
    if len(found) != len(TIME_FIELDS):
        raise ResultError(f"{path}: no user and system time")
    return found["user"] + found["system"]


def read_model_runs(folder):
    """Each model run with its wake-up time, or the reason that it has none."""
    folder = Path(folder)
    table = list(csv.reader(_read(folder / "runs.csv").splitlines()))
    if not table or table[0] != MODEL_HEADER:
        raise ResultError(f"{folder / 'runs.csv'}: the header is not {','.join(MODEL_HEADER)}")
    runs = []
    for number, line in enumerate(table[1:], start=2):
        where = f"{folder / 'runs.csv'}:{number}"
        if len(line) != len(MODEL_HEADER) or line[3] not in ("ok", "failed"):
            raise ResultError(f"{where}: not imbalance, hold, name and ok or failed")
        run = dict(imbalance_mv=_number(line[0], where), hold_ns=_number(line[1], where),
                   name=line[2], ok=line[3] == "ok")
        text = _read(folder / f"{run['name']}.post")
        if run["ok"]:
            figures = [FIGURE_LINE.match(one) for one in text.splitlines() if one.strip()]
            wake = [match[2] for match in figures if match and match[1] == "t_wake_ns"]
            if len(wake) != 1 or not all(figures):
                raise ResultError(f"{folder / run['name']}.post: not one t_wake_ns line")
            run["t_wake_ns"] = _number(wake[0], f"{folder / run['name']}.post")
        else:
            lines = [one.strip() for one in text.splitlines() if one.strip()]
            run["reason"] = " ".join(lines) if lines else "the simulation failed; see its log"
        runs.append(run)
    if not runs:
        raise ResultError(f"{folder / 'runs.csv'}: no runs")
    return runs


# results by row and corner

def row_results(rows, values, report, name):
    """({corner: value}, fault): a row's values, or none and the reason that signoff gives."""
    row = rows[name]
    found = values.get(name, {})
    if found:
        missing = [corner for corner in row["corners"] if corner not in found]
        if missing:
            raise ResultError(f"row {name} has no value at {', '.join(missing)}")
        return found, ""
    if name not in report["rows"]:
        raise ResultError(f"row {name} has neither values nor a status in the report")
    return {}, report["rows"][name][1] or "no value and no reason"


def _cell(results, corner, digits):
    found, _ = results
    return f"{found[corner]:.{digits}f}" if corner in found else "failed"


def _conditions(corners, corner):
    entry = corners[corner]
    return entry["process"], f"{entry['vdd']:.2f}", f"{entry['temp']:g}"


def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    return out + [rule]


def pd_table(corners, rows, results, name):
    chosen = [corner for corner in rows[name]["corners"] if corners[corner]["passives"] == "typ"]
    temps = sorted({corners[corner]["temp"] for corner in chosen})
    lines = []
    for process in PROCESSES:
        for vdd in sorted({corners[corner]["vdd"] for corner in chosen if corners[corner]["process"] == process}):
            line = [process, f"{vdd:.2f}"]
            line += [_cell(results[name], find_corner(corners, process, vdd, temp), 3) for temp in temps]
            lines.append(line)
    return simple_table(["process", "VDD (V)"] + [f"{temp:g} C" for temp in temps], lines)


def find_corner(corners, process, vdd, temp):
    found = [name for name, entry in corners.items() if entry["process"] == process and entry["passives"] == "typ"
             and math.isclose(entry["vdd"], vdd) and math.isclose(entry["temp"], temp)]
    if len(found) != 1:
        raise ResultError(f"{len(found)} corners at {process}, {vdd:g} V, {temp:g} C")
    return found[0]


def wake_table(corners, rows, results):
    lines = []
    for code in CODES:
        for corner in rows[f"t_wake_code{code}"]["corners"]:
            line = [*_conditions(corners, corner), str(code)]
            line += [_cell(results[f"{figure}_code{code}"], corner, 1) for figure, _ in WAKE_FIGURES]
            lines.append(line)
    return simple_table(["process", "VDD (V)", "temp. (C)", "code"] + [title for _, title in WAKE_FIGURES], lines)


def failures(results):
    return [f"- {name}: {fault}" for name, (found, fault) in results.items() if fault]


# plots

def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if Path(path).stat().st_size >= SIZE_LIMIT:
        raise ResultError(f"{path} is {Path(path).stat().st_size} bytes, over {SIZE_LIMIT}")


def plot_pd(corners, found, vdd, path, title):
    figure, axes = plt.subplots(figsize=(4.6, 3.0))
    for process in PROCESSES:
        points = sorted((corners[c]["temp"], value) for c, value in found.items()
                        if corners[c]["process"] == process and corners[c]["passives"] == "typ"
                        and math.isclose(corners[c]["vdd"], vdd))
        if points:
            axes.plot(*zip(*points), marker="o", label=process)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("power-down current (uA)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    if axes.lines:
        axes.legend(fontsize=7, ncol=5, loc="upper left")
    _save(figure, path)


def plot_model(runs, key, label, path, title):
    figure, axes = plt.subplots(figsize=(4.6, 3.0))
    good = sorted((run[key], run["t_wake_ns"]) for run in runs if run["ok"])
    if good:
        axes.plot(*zip(*good), marker="o")
    for run in runs:
        if not run["ok"]:
            axes.axvline(run[key], color="tab:red", linestyle=":")
    axes.set_xscale("log")
    if good:
        axes.set_ylim(0, 1.2 * max(wake for _, wake in good))
    axes.set_xlabel(label)
    axes.set_ylabel("wake-up (ns)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3, which="both")
    _save(figure, path)


# document

def replace_block(text, name, lines):
    begin, end = f".. begin {name}", f".. end {name}"
    pattern = re.compile(rf"^{re.escape(begin)}\n.*?^{re.escape(end)}$", re.MULTILINE | re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise ResultError(f"the document has no single block {name}")
    return pattern.sub(lambda _: "\n".join([begin, "", *lines, "", end]), text)


def tree(commit):
    if commit["changed"]:
        return f"working tree at commit {commit['commit']} ({commit['changed']} paths changed or new)"
    return f"commit {commit['commit']}"


def cpu(seconds):
    if seconds < 120:
        return f"{seconds:.0f} CPU-seconds"
    return f"{seconds / 60:.0f} CPU-minutes ({seconds:.0f} s)"


def model_lines(runs, sweep, fixed):
    key, other, title = sweep
    chosen = [run for run in runs if math.isclose(run[other], fixed)]
    lines = [[f"{run[key]:g}", f"{run['t_wake_ns']:.1f}" if run["ok"] else "failed"]
             for run in sorted(chosen, key=lambda run: run[key])]
    return chosen, simple_table([title, "wake-up (ns)"], lines)


def build(args):
    corners, rows = read_config(args.config)
    results_folder = Path(args.results)
    values = read_values(results_folder / "spec" / "values.csv")
    report = read_report(results_folder / "report.json")
    run_folder = Path(args.runs)
    commit = read_commit(run_folder / "commit.txt")
    signoff_cpu = read_time(run_folder / "signoff.time")
    model_cpu = read_time(run_folder / "model.time")
    runs = read_model_runs(run_folder / "model")
    model_commit = read_commit(run_folder / "model" / "commit.txt")
    model_hash = _read(run_folder / "model" / "vco.va.sha256").split()[0]

    results = {name: row_results(rows, values, report, name) for name in rows}
    missing = [name for name in PD_ROWS + tuple(f"{figure}_code{code}" for figure, _ in WAKE_FIGURES for code in CODES)
               + ("pd_current",) if name not in rows]
    if missing:
        raise ResultError(f"{args.config}: rows {', '.join(missing)} are missing")

    source = (f"`signoff run {args.config} -j {args.jobs}`, {tree(commit)}, run on {commit['date']}."
              " The core is its extracted layout, the detector, error amplifier and bias are their schematics")
    text = _read(args.doc)
    docs = Path(args.doc).parent

    # run
    total = signoff_cpu + model_cpu
    run_block = [f"The whole characterisation took {cpu(total)}: {cpu(signoff_cpu)} in signoff's runs and"
                 f" {cpu(model_cpu)} in the model runs. signoff's verdict was {report['verdict']}."]
    text = replace_block(text, "run", run_block)

    # power-down
    fast, fast_fault = results["pd_current"]
    if fast:
        value = next(iter(fast.values()))
        status = report["rows"].get("pd_current", ("", ""))[0]
        judged = "met" if status == "pass" else "missed"
        fast_line = (f"At the specification's fast corner (ff, 1.32 V, 85 C, bcs passives) the power-down current"
                     f" is {value:.3f} uA against at most 2 uA, so the row is {judged}.")
    else:
        fast_line = f"At the specification's fast corner the run failed: {fast_fault}"
    pd_found, _ = results["ipd"]
    block = [fast_line, ""]
    if pd_found:
        worst = max(pd_found, key=pd_found.get)
        block += [f"Over the {len(pd_found)} corners with typical passives the largest power-down current is"
                  f" {pd_found[worst]:.3f} uA, at {worst}.", ""]
    iref_found, _ = results["iref_pd"]
    if iref_found:
        block += [f"The current into IREF in power-down lies between {min(iref_found.values()):.3f} and"
                  f" {max(iref_found.values()):.3f} uA.", ""]
    block += [f"Power-down current into VDD, uA. Run: {source}.", ""]
    block += pd_table(corners, rows, results, "ipd")
    block += ["", "Current into IREF in power-down, uA. Same run.", ""]
    block += pd_table(corners, rows, results, "iref_pd")
    broken = failures({name: results[name] for name in PD_ROWS + ("pd_current",)})
    block += ["", "Failed runs:", "", *broken] if broken else ["", "No run failed."]
    plot_pd(corners, pd_found, 1.32, docs / "characterisation_pd.png",
            f"pd bench, extracted core, 1.32 V, commit {commit['commit']}")
    block += ["", ".. figure:: characterisation_pd.png", "",
              f"   Power-down current against temperature at 1.32 V. Run: {source}."]
    text = replace_block(text, "pd", block)

    # wake-up
    wake = {name: results[name] for name in rows if any(name == f"{figure}_code{code}"
                                                          for figure, _ in WAKE_FIGURES for code in CODES)}
    block = [f"Run: {source}, the sequencer in Icarus through d_cosim.", ""]
    block += wake_table(corners, rows, results)
    times = [value for code in CODES for value in results[f"t_wake_code{code}"][0].values()]
    margins = [value for code in CODES for value in results[f"ready_margin_code{code}"][0].values()]
    if times and margins:
        block += ["", f"The longest wake-up is {max(times):.1f} ns and the smallest READY margin {min(margins):.1f} ns."]
    broken = failures(wake)
    block += ["", "Failed runs:", "", *broken] if broken else ["", "No run failed."]
    text = replace_block(text, "wakeup", block)

    # model
    model_source = (f"`ngspice -b -D imbalance_mv=... -D hold_ns=... bench/model_wake.sp`, then"
                    f" `python3 -m ctank.post wakeup`, {tree(model_commit)}, run on {model_commit['date']}. Model: model/vco.va with its default"
                    f" parameters (sha256 {model_hash[:12]})")
    block = [f"Run: {model_source}.", ""]
    kicks, table = model_lines(runs, ("imbalance_mv", "hold_ns", "imbalance (mV)"), args.hold_ns)
    block += ["Model: wake-up against the initial imbalance, PD released after"
              f" {args.hold_ns:g} ns.", ""] + table
    holds, table = model_lines(runs, ("hold_ns", "imbalance_mv", "power-down time (ns)"), args.imbalance_mv)
    block += ["", f"Model: wake-up against the power-down time before release, {args.imbalance_mv:g} mV imbalance.", ""] + table
    broken = [f"- {run['name']}: {run['reason']}" for run in runs if not run["ok"]]
    block += ["", "Failed model runs:", "", *broken] if broken else ["", "No model run failed."]
    plot_model(kicks, "imbalance_mv", "initial imbalance (mV)", docs / "characterisation_model_imbalance.png",
               f"model, PD for {args.hold_ns:g} ns, commit {model_commit['commit']}")
    plot_model(holds, "hold_ns", "power-down time before release (ns)", docs / "characterisation_model_hold.png",
               f"model, {args.imbalance_mv:g} mV imbalance, commit {model_commit['commit']}")
    block += ["", ".. figure:: characterisation_model_imbalance.png", "",
              f"   Model: wake-up against the initial imbalance. Run: {model_source}.",
              "", ".. figure:: characterisation_model_hold.png", "",
              f"   Model: wake-up against the power-down time before release. Run: {model_source}."]
    text = replace_block(text, "model", block)

    Path(args.doc).write_text(text)
    return sum(1 for _, fault in results.values() if fault) + len(broken)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctank.characterise",
                                     description="Tables and plots of the power-down and wake-up characterisation.")
    parser.add_argument("--config", default="bench/characterise.toml")
    parser.add_argument("--results", default="build/signoff/characterise", help="signoff's folder of the run")
    parser.add_argument("--runs", default="build/characterise", help="commit, CPU times and model runs")
    parser.add_argument("--doc", default="doc/characterisation.rst")
    parser.add_argument("--jobs", type=int, default=2, help="signoff's -j, for the document")
    parser.add_argument("--hold-ns", type=float, default=20.0, help="power-down time of the imbalance sweep")
    parser.add_argument("--imbalance-mv", type=float, default=1.0, help="imbalance of the power-down time sweep")
    args = parser.parse_args(argv)
    try:
        failed = build(args)
    except (ResultError, KeyError) as error:
        print(f"ctank.characterise: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.doc}: written, {failed} failed rows or model runs recorded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
