import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ctank import acm

KIT = "ihp-sg13g2"
WIDTH = 10.0
FINGER = 5.0
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0, 12.0)
CV_LENGTHS = (1.0, 2.0, 4.0)
DRAIN = 0.6
SWEEP_BOTTOM = -0.3
SWEEP_TOP = 1.2
SWEEP_STEP = 0.005
SWEEP_POINTS = int(round((SWEEP_TOP - SWEEP_BOTTOM) / SWEEP_STEP)) + 1
TRIODE_DRAIN = 0.01
GATE_BOTTOM = 0.6
GATE_TOP = 1.4
GATE_STEP = 0.01
GATE_POINTS = int(round((GATE_TOP - GATE_BOTTOM) / GATE_STEP)) + 1


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    temperature: float
    supply: float


CORNERS = (
    Corner("tt", "mos_tt", 27.0, 1.20),
    Corner("slow", "mos_ss", -40.0, 1.08),
    Corner("fast", "mos_ff", 85.0, 1.32),
)

TYPES = ("nmos", "pmos")

# diffusion extensions of sg13g2_moslv_mod.lib, in um
Z1 = 0.34
Z2 = 0.38


def fingers(width, finger=FINGER):
    count = int(np.ceil(width / finger - 1e-6))
    if count < 1:
        raise ValueError(f"W = {width} um gives no finger")
    return count


def junctions(width, count):
    """as, ad (um2) and ps, pd (um) of a device of `count` fingers, as the kit computes them."""
    if count < 1 or count != int(count):
        raise ValueError(f"finger count {count} is not a positive integer")
    finger = width / count
    if count % 2:
        area = finger * (Z1 + (count - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((count - 1) / 2 + 1) + Z1 + (count - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    inner = max(count - 2, 0) / 2
    return (finger * (2 * Z1 + inner * Z2),
            finger * Z2 / 2 * count,
            2 * (finger * (2 + inner) + 2 * Z1 + inner * Z2),
            (finger + Z2) * count)


@dataclass
class TypeFit:
    """ACM parameters of one device type at one corner, against L in um."""
    kind: str
    corner: Corner
    lengths: np.ndarray
    n: np.ndarray
    ish: np.ndarray
    vt0: np.ndarray
    gates: np.ndarray
    sheet: np.ndarray

    def check(self, length):
        low, high = self.lengths[0], self.lengths[-1]
        if not low - 1e-9 <= length <= high + 1e-9:
            raise ValueError(f"L = {length} um is outside the fitted range {low} to {high} um")

    def at(self, length):
        self.check(length)
        x = np.log(length)
        grid = np.log(self.lengths)
        n = float(np.interp(x, grid, self.n))
        ish = float(np.exp(np.interp(x, grid, np.log(self.ish))))
        vt0 = float(np.interp(x, grid, self.vt0))
        return n, ish, vt0

    def on_resistance(self, length, gate):
        """R_on·W in ohm·um at V_DS near 0 with |V_GS| = gate."""
        if not self.gates[0] - 1e-9 <= gate <= self.gates[-1] + 1e-9:
            raise ValueError(f"|V_GS| = {gate} V is outside the swept {self.gates[0]} to {self.gates[-1]} V")
        self.check(length)
        per_length = [np.interp(gate, self.gates, row) for row in self.sheet]
        return float(np.exp(np.interp(np.log(length), np.log(self.lengths), np.log(per_length))))

    @property
    def phit(self):
        return acm.thermal_voltage(self.corner.temperature)

    def record(self):
        return {"lengths": rounded(self.lengths), "n": rounded(self.n), "ish": rounded(self.ish),
                "vt0": rounded(self.vt0), "gates": rounded(self.gates),
                "sheet": [rounded(row) for row in self.sheet]}

    @classmethod
    def from_record(cls, kind, corner, record):
        missing = [key for key in ("lengths", "n", "ish", "vt0", "gates", "sheet") if key not in record]
        if missing:
            raise ValueError(f"fit of sg13_lv_{kind} at {corner.name} lacks {', '.join(missing)}")
        values = {key: np.array(record[key], dtype=float) for key in ("lengths", "n", "ish", "vt0", "gates", "sheet")}
        size = values["lengths"].size
        if any(values[key].shape != (size,) for key in ("n", "ish", "vt0")) \
                or values["sheet"].shape != (size, values["gates"].size):
            raise ValueError(f"fit of sg13_lv_{kind} at {corner.name} has columns of unequal length")
        if not all(np.all(np.isfinite(array)) for array in values.values()):
            raise ValueError(f"fit of sg13_lv_{kind} at {corner.name} holds NaN or inf")
        return cls(kind, corner, **values)


def rounded(values, digits=6):
    """Values to `digits` significant digits, so that a stored fit reads back exactly."""
    return [float(f"{value:.{digits - 1}e}") for value in np.asarray(values, dtype=float)]


@dataclass
class KitFit:
    fits: dict
    cox: dict

    def get(self, kind, corner):
        if (kind, corner) not in self.fits:
            raise ValueError(f"no fit of sg13_lv_{kind} at {corner}")
        return self.fits[(kind, corner)]

    def rounded(self):
        fits = {key: TypeFit.from_record(fit.kind, fit.corner, fit.record()) for key, fit in self.fits.items()}
        return KitFit(fits, {kind: rounded([value])[0] for kind, value in self.cox.items()})

    def record(self, corners):
        return {"kit": KIT, "cox": dict(self.cox),
                "fits": {f"{kind} {corner}": self.get(kind, corner).record()
                         for kind in TYPES for corner in corners}}

    @classmethod
    def from_record(cls, record):
        if record.get("kit") != KIT:
            raise ValueError(f"fit is for kit {record.get('kit')!r}, not {KIT}")
        missing = [key for key in ("cox", "fits") if key not in record]
        if missing:
            raise ValueError(f"fit lacks {', '.join(missing)}")
        corners = {corner.name: corner for corner in CORNERS}
        fits = {}
        for key, entry in record["fits"].items():
            kind, _, name = key.partition(" ")
            if kind not in TYPES or name not in corners:
                raise ValueError(f"fit has an unknown entry {key!r}")
            fits[(kind, name)] = TypeFit.from_record(kind, corners[name], entry)
        if set(record["cox"]) != set(TYPES):
            raise ValueError("fit must give Cox for nmos and pmos")
        return cls(fits, {kind: float(record["cox"][kind]) for kind in TYPES})


def load_fit(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no stored fit {path}: run python3 -m ctank.sizing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    return KitFit.from_record(record)


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the ihp-sg13g2 models cannot be found")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise RuntimeError(f"no cornerMOSlv.lib under {folder / 'models'}")
    return folder


def write_spiceinit(folder, ngspice_folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = ngspice_folder / "osdi" / name
        if not path.is_file():
            raise RuntimeError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def device(name, drain, gate, kind, length):
    count = fingers(WIDTH)
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(WIDTH, count)
    return (f"X{name} {drain} {gate} 0 0 sg13_lv_{kind} w={WIDTH}u l={length}u ng={count} "
            f"as={source_area:.4f}p ad={drain_area:.4f}p ps={source_perimeter:.4f}u pd={drain_perimeter:.4f}u")


def sweep_deck(title, kind, corner, ngspice_folder, output, drain, bottom, top, step):
    sign = 1 if kind == "nmos" else -1
    lines = [f"* {title} of sg13_lv_{kind} at {corner.name}",
             f".lib {ngspice_folder / 'models' / 'cornerMOSlv.lib'} {corner.library}",
             f".temp {corner.temperature}",
             "vg g 0 0"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"vd{index} d{index} 0 {sign * drain}")
        lines.append(device(index, f"d{index}", "g", kind, length))
    currents = " ".join(f"i(vd{index})" for index in range(len(LENGTHS)))
    lines += [".control",
              f"dc vg {sign * bottom} {sign * top} {sign * step}",
              f"wrdata {output} {currents}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def cv_deck(kind, ngspice_folder, output):
    sign = 1 if kind == "nmos" else -1
    lines = [f"* gate capacitance of sg13_lv_{kind} in inversion",
             f".lib {ngspice_folder / 'models' / 'cornerMOSlv.lib'} mos_tt",
             ".temp 27"]
    for index, length in enumerate(CV_LENGTHS):
        lines.append(f"vg{index} g{index} 0 dc {sign * SWEEP_TOP} ac 1")
        lines.append(device(index, "0", f"g{index}", kind, length))
    currents = " ".join(f"imag(i(vg{index}))" for index in range(len(CV_LENGTHS)))
    lines += [".control",
              "ac lin 1 1meg 1meg",
              f"wrdata {output} {currents}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name, ngspice_folder):
    netlist = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    netlist.write_text(deck)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {netlist}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b|\baborted\b", line, re.IGNORECASE):
            raise RuntimeError(f"ngspice reported an error on {netlist}: {line.strip()}")


def read_wrdata(path, columns):
    """Rows of wrdata output: the scale and one value for each of `columns` vectors."""
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise ValueError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}") from None
        scales = values[0::2]
        if any(scale != scales[0] for scale in scales):
            raise ValueError(f"{path}:{number}: scale columns disagree")
        rows.append([scales[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or inf")
    return data


def currents(kind, output, points):
    data = read_wrdata(output, len(LENGTHS))
    if len(data) != points:
        raise ValueError(f"{output}: {len(data)} points, expected {points}")

    # the pmos decks sweep negative voltages, and the nmos drain current leaves its source
    sign = 1 if kind == "nmos" else -1
    values = -sign * data[:, 1:]
    if np.any(values <= 0):
        raise ValueError(f"{output}: drain current of sg13_lv_{kind} has the wrong sign")
    return sign * data[:, 0], values


def sweep(kind, corner, folder, ngspice_folder):
    name = f"dc_{kind}_{corner.name}"
    output = folder / f"{name}.txt"
    deck = sweep_deck("id-vgs sweep", kind, corner, ngspice_folder, output,
                      DRAIN, SWEEP_BOTTOM, SWEEP_TOP, SWEEP_STEP)
    run(deck, folder, name, ngspice_folder)
    return currents(kind, output, SWEEP_POINTS)


def triode(kind, corner, folder, ngspice_folder):
    name = f"triode_{kind}_{corner.name}"
    output = folder / f"{name}.txt"
    deck = sweep_deck("on-resistance", kind, corner, ngspice_folder, output,
                      TRIODE_DRAIN, GATE_BOTTOM, GATE_TOP, GATE_STEP)
    run(deck, folder, name, ngspice_folder)
    gates, values = currents(kind, output, GATE_POINTS)
    return gates, (TRIODE_DRAIN / values * WIDTH).T


def fit_type(kind, corner, folder, ngspice_folder):
    vgs, drain = sweep(kind, corner, folder, ngspice_folder)
    phit = acm.thermal_voltage(corner.temperature)
    n, ish, vt0 = [], [], []
    for index, length in enumerate(LENGTHS):

        # drop the gate and junction leakage floor at the bottom of the sweep
        start = int(np.argmin(drain[:, index]))
        curve = {"vgs": vgs[start:], "id": drain[start:, index]}
        result = acm.fit(curve, WIDTH, length, phit)
        n.append(result.n)
        ish.append(result.ish)
        vt0.append(result.vt0)
    gates, sheet = triode(kind, corner, folder, ngspice_folder)
    return TypeFit(kind, corner, np.array(LENGTHS), np.array(n), np.array(ish), np.array(vt0), gates, sheet)


def fit_cox(kind, folder, ngspice_folder):
    name = f"cv_{kind}"
    output = folder / f"{name}.txt"
    run(cv_deck(kind, ngspice_folder, output), folder, name, ngspice_folder)
    data = read_wrdata(output, len(CV_LENGTHS))
    if len(data) != 1:
        raise ValueError(f"{output}: expected one frequency point, got {len(data)}")
    frequency = data[0, 0]
    capacitance = np.abs(data[0, 1:]) / (2 * np.pi * frequency)
    slope = np.polyfit(np.array(CV_LENGTHS), capacitance, 1)[0]
    cox = slope / (WIDTH * 1e-12)
    if not 1e-3 < cox < 0.1:
        raise ValueError(f"gate capacitance of sg13_lv_{kind} gives Cox = {cox} F/m2")
    return cox


def fit(kit=KIT, folder=None):
    """Fits n, I_SH and V_T0 against L for both device types at every corner."""
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}: only {KIT} is supported")
    ngspice_folder = models()
    with tempfile.TemporaryDirectory(prefix="ctank_kit_") as scratch:
        work = Path(folder) if folder else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        write_spiceinit(work, ngspice_folder)
        fits = {}
        for kind in TYPES:
            for corner in CORNERS:
                fits[(kind, corner.name)] = fit_type(kind, corner, work, ngspice_folder)
        cox = {kind: fit_cox(kind, work, ngspice_folder) for kind in TYPES}
    return KitFit(fits, cox)
