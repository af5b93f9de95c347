import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from ctank import measure  # noqa: E402
from ctank.measure import MeasureError  # noqa: E402
from ctank.waveform import WaveformError, read_wrdata  # noqa: E402

CYCLES_PER_POINT = 4
START_VPP = 0.05
POINTS = 800
SIZE_LIMIT = 100_000


def thin(times, values, count=POINTS):
    if len(times) <= count:
        return times, values
    return (
        np.array([part.mean() for part in np.array_split(times, count)]),
        np.array([part.mean() for part in np.array_split(values, count)]),
    )


def traces(wave):
    time = wave.time
    differential = wave["v(outp)"] - wave["v(outn)"]
    crossings = measure.rising_crossings(time, differential)
    if len(crossings) < CYCLES_PER_POINT + 1:
        raise MeasureError(f"{wave.path}: fewer than {CYCLES_PER_POINT} whole cycles")

    # frequency and supply current over groups of a few cycles
    groups = crossings[::CYCLES_PER_POINT]
    frequency = CYCLES_PER_POINT / np.diff(groups)
    group_time = 0.5 * (groups[1:] + groups[:-1])
    charge = measure.integral_at(time, wave["i(vsense)"], groups)
    current = np.diff(charge) / np.diff(groups)

    # envelope per cycle; before the start the zero crossings are solver noise, so
    # frequency is shown only where the swing is above START_VPP
    envelope_time, vpp = measure.cycle_envelope(time, differential)
    running = np.interp(group_time, envelope_time, vpp) >= START_VPP
    if not running.any():
        raise MeasureError(f"{wave.path}: the differential swing never reaches {START_VPP:g} V")

    return {
        "frequency": (group_time[running], frequency[running]),
        "vpp": (envelope_time, vpp),
        "current": (group_time, current),
    }


def plot(source, target, title=None):
    wave = read_wrdata(source, ["v(outp)", "v(outn)", "i(vsense)"])
    curves = traces(wave)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6), dpi=100)
    panels = [
        ("frequency", 1e-9, "frequency (GHz)"),
        ("vpp", 1.0, "differential Vpp (V)"),
        ("current", 1e3, "supply current (mA)"),
    ]
    for axis, (key, scale, label) in zip(axes, panels):
        times, values = thin(*curves[key])
        values = values * scale
        axis.plot(times / 1e-9, values, linewidth=0.8)
        axis.set_ylabel(label)
        axis.ticklabel_format(axis="y", useOffset=False)

        # hold the axis to at least 1 % of the level so that solver noise on
        # a flat trace is not blown up to full height
        middle = 0.5 * (values.max() + values.min())
        half = max(0.5 * (values.max() - values.min()), 0.005 * abs(middle))
        if half > 0:
            axis.set_ylim(middle - 1.1 * half, middle + 1.1 * half)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(title or Path(source).name)
    figure.tight_layout()

    # a palette image keeps a ragged trace well under the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)

    size = Path(target).stat().st_size
    if size > SIZE_LIMIT:
        raise MeasureError(f"{target}: {size} bytes, over the {SIZE_LIMIT} byte limit")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m ctank.plot osc.txt out.png [title]", file=sys.stderr)
        return 2
    try:
        plot(*argv)
    except (MeasureError, WaveformError, OSError) as error:
        print(f"ctank.plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
