from dataclasses import dataclass

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MIN_POINTS = 10
MAX_CURRENT_DENSITY = 0.1
MAX_VGS_RANGE = 2.0
WINDOW = (0.01, 100.0)


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def gm_over_id(inversion, n, phit):
    return 2 / (n * phit * (1 + np.sqrt(1 + inversion)))


def inversion_from_gm_over_id(ratio, n, phit):
    return (2 / (n * phit * ratio) - 1) ** 2 - 1


def vdsat(inversion, phit):
    return phit * (np.sqrt(1 + inversion) + 3)


def pinch_off(inversion, phit):
    """V_P - V_S against the forward inversion level."""
    root = np.sqrt(1 + inversion)
    return phit * (root - 2 + np.log(root - 1))


def vgs(inversion, n, vt0, phit):
    return vt0 + n * pinch_off(inversion, phit)


@dataclass(frozen=True)
class Fit:
    n: float
    ish: float
    vt0: float


def columns(sweep):
    if isinstance(sweep, dict):
        missing = [name for name in ("vgs", "id") if name not in sweep]
        if missing:
            raise ValueError(f"sweep has no column {', '.join(missing)}")
        return np.asarray(sweep["vgs"], dtype=float), np.asarray(sweep["id"], dtype=float)
    array = np.asarray(sweep)
    if array.dtype.names is not None:
        missing = [name for name in ("vgs", "id") if name not in array.dtype.names]
        if missing:
            raise ValueError(f"sweep has no column {', '.join(missing)}")
        return array["vgs"].astype(float), array["id"].astype(float)
    if array.ndim != 2 or array.shape[1] != 2:
        raise ValueError(f"sweep must have two columns (vgs, id), got shape {array.shape}")
    return array[:, 0].astype(float), array[:, 1].astype(float)


def check(sweep, width):
    voltage, current = columns(sweep)
    if voltage.size == 0:
        raise ValueError("sweep is empty")
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise ValueError("sweep columns vgs and id differ in length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("sweep holds NaN or inf")
    if voltage.size < MIN_POINTS:
        raise ValueError(f"sweep has {voltage.size} points, at least {MIN_POINTS} are needed")
    if np.any(current <= 0):
        raise ValueError("drain current must be positive (A)")
    if voltage.max() - voltage.min() > MAX_VGS_RANGE:
        raise ValueError(f"V_GS spans {voltage.max() - voltage.min():g}, beyond {MAX_VGS_RANGE} V: "
                         "wrong units (mV?)")
    if current.max() / width > MAX_CURRENT_DENSITY:
        raise ValueError(f"drain current reaches {current.max() / width:g} A/um of width: "
                         "wrong units (mA or uA?)")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("V_GS is not strictly increasing")
    if np.any(np.diff(current) <= 0):
        raise ValueError("drain current is not monotonic in V_GS")
    return voltage, current


def fit(sweep, width, length, phit):
    """n, I_SH (A) and V_T0 from an I_D-V_GS sweep in saturation with V_S = V_B = 0.

    n comes from the weak-inversion peak of gm/ID, then I_S and V_T0 from a least-squares
    fit of V_GS(i_d) over the inversion levels in WINDOW.
    """
    voltage, current = check(sweep, width)
    ratio = np.gradient(np.log(current), voltage)
    peak = int(np.argmax(ratio[1:-1])) + 1
    n = 1 / (phit * ratio[peak])
    if not 1 < n < 3:
        raise ValueError(f"peak gm/ID of {ratio[peak]:g} 1/V gives n = {n:g}")

    # start where gm/ID has fallen to 2/3 of its peak, which is i_d = 3 and V_GS = V_T0
    falling = np.nonzero(ratio[peak:] < 2 / 3 * ratio[peak])[0]
    if falling.size == 0:
        raise ValueError("sweep does not reach moderate inversion (gm/ID never falls to 2/3 of its peak)")
    start = peak + falling[0]
    guess = [np.log(current[start] / 3), voltage[start]]

    # strong inversion carries mobility reduction and series resistance, and deep weak
    # inversion carries leakage, neither of which the model has, so the fit keeps to the
    # levels in WINDOW, placed first from the guess and then from the first fit
    parameters = guess
    for _ in range(2):
        level = current / np.exp(parameters[0])
        points = (level >= WINDOW[0]) & (level <= WINDOW[1])
        if points.sum() < MIN_POINTS:
            raise ValueError(f"only {points.sum()} points lie between i_d = {WINDOW[0]:g} and {WINDOW[1]:g}")

        def residual(values):
            return vgs(current[points] / np.exp(values[0]), n, values[1], phit) - voltage[points]

        result = optimize.least_squares(residual, parameters, method="lm")
        if not result.success:
            raise ValueError(f"least-squares fit failed: {result.message}")
        parameters = result.x

    log_is, vt0 = parameters
    ish = np.exp(log_is) * length / width
    if not (np.isfinite(ish) and np.isfinite(vt0)):
        raise ValueError(f"fit gave I_SH = {ish}, V_T0 = {vt0}")
    return Fit(float(n), float(ish), float(vt0))
