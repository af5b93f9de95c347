"""Plots of the datasheet from the run folders of `signoff run signoff/vco.toml`.

    python -m ctank.datasheet_plots build/signoff/vco/spec doc
"""
import contextlib
import io
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ctank import measure, post  # noqa: E402
from ctank.plot import SIZE_LIMIT, thin  # noqa: E402
from ctank.waveform import read_wrdata  # noqa: E402

CORNERS = ("slow", "tt", "fast")
COLOURS = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
CONFIG = Path("signoff/vco.toml")
NS = 1e-9


class PlotError(RuntimeError):
    pass


def post_arguments(bench, config=CONFIG):
    """The post command's arguments of a bench, as signoff runs them, or as ctank.runs passes
    them on after its --."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    found = [entry for entry in benches if entry.get("name") == bench]
    if len(found) != 1 or not found[0].keys() & {"post", "command"}:
        raise PlotError(f"{config}: no single bench {bench} with a post command")
    if "post" in found[0]:
        words = shlex.split(found[0]["post"])
        if words[:3] == ["python3", "-m", "ctank.post"]:
            return words[3:]
    else:
        words = shlex.split(found[0]["command"])
        if words[:3] == ["python3", "-m", "ctank.runs"] and "--" in words:
            return words[words.index("--") + 1:]
    raise PlotError(f"{config}: bench {bench} is not measured by ctank.post")


def figures(bench, folder, config=CONFIG):
    """What ctank.post prints for one run folder, as a dictionary."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = post.main(post_arguments(bench, config) + ["--dir", str(folder)])
    if code != 0:
        raise PlotError(f"ctank.post {bench} failed on {folder}")
    values = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def _option(arguments, name):
    return arguments[arguments.index(name) + 1]


def _save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)
    if Path(target).stat().st_size > SIZE_LIMIT:
        raise PlotError(f"{target} is larger than {SIZE_LIMIT} bytes")


def tuning(spec, target, config=CONFIG):
    arguments = post_arguments("tuning", config)
    codes = [int(code) for code in _option(arguments, "--codes").split(",")]
    vtunes = [float(value) for value in _option(arguments, "--vtunes").split(",")]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.axhspan(2.36, 2.52, color="0.9", label="2.36 to 2.52 GHz")
    for corner in CORNERS:
        values = figures("tuning", spec / "tuning" / corner, config)
        for vtune, style in ((min(vtunes), "--"), (max(vtunes), "-")):
            points = sorted((code, values[f"f_{index}"]) for index, (code, level)
                            in enumerate(zip(codes, vtunes)) if level == vtune)
            axes.plot(*zip(*points), style, marker="o", color=COLOURS[corner],
                      label=f"{corner}, VTUNE {vtune:g} V")
    axes.set_xlabel("bank code B[2:0]")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    _save(figure, target)


def pushing(spec, target, config=CONFIG):
    arguments = post_arguments("pushing", config)
    vdds = [float(value) for value in _option(arguments, "--vdds").split(",")]
    vtunes = [float(value) for value in _option(arguments, "--vtunes").split(",")]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        values = figures("pushing", spec / "pushing" / corner, config)
        for run, (vtune, style) in enumerate(zip(vtunes, (":", "--", "-"))):
            f = np.array([values[f"f_{run * len(vdds) + index}"] for index in range(len(vdds))])
            middle = f[len(f) // 2]
            axes.plot(vdds, (f - middle) * 1e3, style, marker="o", color=COLOURS[corner],
                      label=f"{corner}, VTUNE {vtune:g} V")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("frequency against 1.20 V (MHz)")
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    _save(figure, target)


def wakeup(spec, target, config=CONFIG):
    arguments = post_arguments("wakeup", config)
    release = float(_option(arguments, "--release-ns")) * NS
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8),
                                         gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        wave = read_wrdata(spec / "wakeup" / corner / "wakeup.txt", ("v(outp)", "v(outn)", "v(ready)"))
        times, swings = measure.cycle_envelope(wave.time, wave["v(outp)"] - wave["v(outn)"])
        top.plot((times - release) / NS, swings, color=COLOURS[corner], label=corner)
        bottom.plot(*thin((wave.time - release) / NS, wave["v(ready)"]), color=COLOURS[corner])
    top.set_ylabel("differential Vpp (V)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time after PD release (ns)")
    bottom.grid(alpha=0.3)
    _save(figure, target)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    spec, folder = Path(argv[0]), Path(argv[1])
    try:
        tuning(spec, folder / "datasheet_tuning.png")
        pushing(spec, folder / "datasheet_pushing.png")
        wakeup(spec, folder / "datasheet_wakeup.png")
    except (PlotError, post.InputError, measure.MeasureError, ValueError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
