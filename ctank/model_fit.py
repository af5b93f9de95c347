import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


def _array(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not numbers") from None
    if array.ndim != 1 or len(array) < least:
        raise FitError(f"{name}: {least} or more values needed, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise FitError(f"{name}: a value is not finite")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise FitError(f"{name} is {number}")
    return number


def _check(name, result):
    if not result.success or not np.isfinite(result.x).all():
        raise FitError(f"{name}: the fit did not converge ({result.message})")
    return result.x


# admittance of a driven record

def admittance(time, voltage, current, frequency, periods=3):
    """Fundamental current over voltage in the last whole periods of a record, as G + jwC."""
    time = _array("time", time, 8)
    voltage = _array("voltage", voltage, 8)
    current = _array("current", current, 8)
    frequency = _number("frequency", frequency)
    if not (time.shape == voltage.shape == current.shape):
        raise FitError("time, voltage and current differ in length")
    if (np.diff(time) <= 0).any():
        raise FitError("time does not increase")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-6):
        raise FitError(f"record shorter than {periods} periods")
    start = max(time[-1] - span, time[0])
    keep = time > start
    voltage = np.concatenate(([np.interp(start, time, voltage)], voltage[keep]))
    current = np.concatenate(([np.interp(start, time, current)], current[keep]))
    time = np.concatenate(([start], time[keep]))
    rotation = np.exp(-2j * math.pi * frequency * time)
    volts = np.trapezoid(voltage * rotation, time)
    amps = np.trapezoid(current * rotation, time)
    if abs(volts) == 0:
        raise FitError("no drive in the record")
    ratio = amps / volts
    vpp = 4 * abs(volts) / (time[-1] - time[0])
    return ratio.real, ratio.imag / (2 * math.pi * frequency), vpp


# tail current against its source-gate voltage

def _softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


# the model's smooth minimum of the tail law and the stack limit uses the same order
STACK_ORDER = 3


def tail_current(parameters, vsg, vpp):
    """Tail law against vsg, limited by the pair's stack, which passes more as the swing grows."""
    x = (np.asarray(vsg, dtype=float) - parameters["vt0"]) / parameters["vslope"]
    free = parameters["ispec"] * _softplus(x) ** 2
    stack = parameters["istack"] + parameters["kstack"] * np.asarray(vpp, dtype=float)
    return free / (1 + (free / stack) ** STACK_ORDER) ** (1 / STACK_ORDER)



def fit_tail(vsg, vpp, current):
    vsg = _array("vsg", vsg, 6)
    vpp = _array("vpp", vpp, 6)
    current = _array("tail current", current, 6)
    if not len(vsg) == len(vpp) == len(current) or (current <= 0).any():
        raise FitError("tail points: lengths differ or a current is not positive")

    def unpack(x):
        return dict(ispec=math.exp(x[0]), vt0=x[1], vslope=math.exp(x[2]), istack=math.exp(x[3]),
                    kstack=math.exp(x[4]))

    def residual(x):
        return np.log(tail_current(unpack(x), vsg, vpp)) - np.log(current)

    start = [math.log(current.max() / 4), vsg.min() - 0.1, math.log(0.05),
             math.log(2 * current.max()), math.log(current.max())]
    bounds = ([-40, -1, math.log(0.02), math.log(1e-6), math.log(1e-6)],
              [0, 2, math.log(0.5), 0, 0])
    x = _check("tail", least_squares(residual, start, bounds=bounds))
    return unpack(x)


# core: loss and negative conductance limited by the tail current

_ANGLES = np.linspace(0, 2 * math.pi, 256, endpoint=False)


def core_conductance(parameters, vpp, itail):
    """Fundamental conductance of the model's core at a differential Vpp and tail current."""
    vpp = np.atleast_1d(np.asarray(vpp, dtype=float))
    itail = np.atleast_1d(np.asarray(itail, dtype=float)) + 1e-9
    peak = 0.5 * vpp[:, None]
    drive = peak * np.sin(_ANGLES)[None, :]
    gm = parameters["kgm"] * itail[:, None] ** parameters["pgm"]
    limit = parameters["klim"] * itail[:, None]
    current = -limit * np.tanh(gm * drive / limit)
    fundamental = 2 * np.mean(current * np.sin(_ANGLES)[None, :], axis=1)
    return parameters["gloss"] + fundamental / peak[:, 0]


def fit_core(vpp, itail, conductance):
    vpp = _array("vpp", vpp, 6)
    itail = _array("tail current", itail, 6)
    conductance = _array("conductance", conductance, 6)
    if not len(vpp) == len(itail) == len(conductance):
        raise FitError("core points differ in length")
    scale = np.max(np.abs(conductance))

    def unpack(x):
        return dict(gloss=x[0] * 1e-3, kgm=math.exp(x[1]), pgm=x[2], klim=math.exp(x[3]))

    def residual(x):
        return (core_conductance(unpack(x), vpp, itail) - conductance) / scale

    small = np.argmin(vpp)
    gm = max(-conductance[small], 1e-5)
    start = [0.3, math.log(gm / itail[small] ** 0.75), 0.75, 0.0]
    x = _check("core", least_squares(residual, start, bounds=([-5, -50, 0.2, -3], [5, 50, 1.5, 3])))
    return unpack(x)


def coil_conductance(inductance, resistance, frequency):
    """Parallel conductance of a coil with series loss."""
    reactance = 2 * math.pi * frequency * inductance
    return resistance / (resistance ** 2 + reactance ** 2)


def operating_point(vsg, conductance, target):
    """The vsg at which the core's conductance equals target, on a monotonic sweep."""
    vsg = _array("vsg", vsg, 2)
    conductance = _array("conductance", conductance, 2)
    order = np.argsort(vsg)
    vsg, conductance = vsg[order], conductance[order]
    if (np.diff(conductance) >= 0).any():
        raise FitError("the core's conductance does not fall as the tail opens")
    if not conductance[-1] <= target <= conductance[0]:
        raise FitError(f"no vsg in {vsg[0]:.3g} to {vsg[-1]:.3g} V gives {target:.4g} S")
    return float(np.interp(-target, -conductance, vsg))


# tank capacitance

def varactor_capacitance(parameters, vtune):
    x = (np.asarray(vtune, dtype=float) - parameters["vcv"]) / parameters["wcv"]
    return parameters["cfix"] + 0.5 * parameters["cvar"] * (1 - np.tanh(x))


def fit_varactor(vtune, capacitance):
    vtune = _array("vtune", vtune, 5)
    capacitance = _array("capacitance", capacitance, 5)
    if len(vtune) != len(capacitance):
        raise FitError("varactor points differ in length")
    low, high = capacitance.min(), capacitance.max()
    if high <= low:
        raise FitError("the capacitance does not move with VTUNE")
    half = np.argmin(np.abs(capacitance - 0.5 * (low + high)))

    def unpack(x):
        return dict(cfix=x[0] * 1e-12, cvar=x[1] * 1e-12, vcv=x[2], wcv=x[3])

    def residual(x):
        return (varactor_capacitance(unpack(x), vtune) - capacitance) * 1e15

    start = [low * 1e12, (high - low) * 1e12, vtune[half], 0.15]
    x = _check("varactor", least_squares(residual, start, bounds=([0, 0, -1, 0.01], [10, 5, 2, 1])))
    return unpack(x)


def fit_bank(bits, residual_capacitance):
    """Capacitance of each bank bit from points over the code-0 curve."""
    bits = np.asarray(bits, dtype=float)
    residual_capacitance = _array("bank capacitance", residual_capacitance, 3)
    if bits.ndim != 2 or bits.shape != (len(residual_capacitance), 3):
        raise FitError("bank points need three bits each")
    if np.linalg.matrix_rank(bits) < 3:
        raise FitError("bank points do not separate the three bits")
    weights, *_ = np.linalg.lstsq(bits, residual_capacitance, rcond=None)
    if (weights <= 0).any():
        raise FitError(f"a bank bit adds no capacitance: {weights}")
    return dict(cb0=weights[0], cb1=weights[1], cb2=weights[2])


def slope(x, y, name):
    x = _array(f"{name} x", x, 2)
    y = _array(f"{name} y", y, 2)
    if len(x) != len(y) or np.ptp(x) == 0:
        raise FitError(f"{name}: points differ in length or do not spread")
    return float(np.polyfit(x, y, 1)[0])


def tank_capacitance(parameters, bits, vtune):
    capacitance = varactor_capacitance(parameters, vtune)
    return capacitance + sum(parameters[f"cb{index}"] * bit for index, bit in enumerate(bits))


def tank_frequency(parameters, bits, vtune, extra=0.0):
    """Resonance of the model's tank with a coil of series loss, plus extra capacitance."""
    capacitance = tank_capacitance(parameters, bits, vtune) + extra
    inductance, resistance = parameters["l"], parameters["rl"]
    square = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if square <= 0:
        raise FitError("the tank does not resonate")
    return math.sqrt(square) / (2 * math.pi)


# detector

def fit_detector(vpp, output):
    """Detector output (VPK - VRP) against differential Vpp, as a quadratic."""
    vpp = _array("detector vpp", vpp, 4)
    output = _array("detector output", output, 4)
    if len(vpp) != len(output):
        raise FitError("detector points differ in length")
    d2, d1, d0 = np.polyfit(vpp, output, 2)
    if d1 + 2 * d2 * np.median(vpp) <= 0:
        raise FitError("the detector output does not rise with the amplitude")
    return dict(d0=d0, d1=d1, d2=d2)


def time_constant(time, values):
    """Time constant of a first-order settling record, from its 10 % to 90 % time."""
    time = _array("time", time, 8)
    values = _array("values", values, 8)
    if len(time) != len(values):
        raise FitError("step record: lengths differ")
    start, final = values[0], np.mean(values[-max(len(values) // 10, 2):])
    change = final - start
    if abs(change) < 1e-6:
        raise FitError("the step record does not move")
    share = (values - start) / change
    crossed = []
    for level in (0.1, 0.9):
        above = np.nonzero(share >= level)[0]
        if not len(above) or above[0] == 0:
            raise FitError(f"the step record never crosses {level:.0%}")
        index = above[0]
        fraction = (level - share[index - 1]) / (share[index] - share[index - 1])
        crossed.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return (crossed[1] - crossed[0]) / math.log(9)


# error amplifier

def fit_amplifier(frequency, gain):
    """DC gain and two poles (Hz) of a complex gain sweep."""
    frequency = _array("frequency", frequency, 8)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape or not np.isfinite(gain).all():
        raise FitError("amplifier sweep: gain missing or not finite")

    def response(x):
        s = 1j * frequency
        return math.exp(x[0]) / ((1 + s / math.exp(x[1])) * (1 + s / math.exp(x[2])))

    def residual(x):
        error = np.log(response(x) / gain)
        return np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])

    low = abs(gain[0])
    unity = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    start = [math.log(low), math.log(max(unity / low, frequency[0])), math.log(unity * 3)]
    start = np.clip(start, [0, -5, 0], [30, 25, 25])
    x = _check("amplifier", least_squares(residual, start, bounds=([0, -5, 0], [30, 25, 25])))
    poles = sorted([math.exp(x[1]), math.exp(x[2])])
    return dict(a0=math.exp(x[0]), p1=poles[0], p2=poles[1])


def fit_pole(frequency, gain):
    """Low-frequency gain and pole (Hz) of a first-order magnitude sweep."""
    frequency = _array("frequency", frequency, 4)
    magnitude = _array("magnitude", np.abs(np.asarray(gain, dtype=complex)), 4)

    def residual(x):
        return np.log(math.exp(x[0]) / np.sqrt(1 + (frequency / math.exp(x[1])) ** 2)) - np.log(magnitude)

    x = _check("pole", least_squares(residual, [math.log(magnitude[0]), math.log(np.median(frequency))], method="lm"))
    return math.exp(x[0]), math.exp(x[1])


def worst_error_pct(model, reference):
    model = _array("model frequencies", model)
    reference = _array("reference frequencies", reference)
    if len(model) != len(reference) or (reference <= 0).any():
        raise FitError("model and reference points differ in number, or a reference is not positive")
    return float(100 * np.max(np.abs(model / reference - 1)))


# release from power-down

def fit_common_mode(time, level, release):
    """The detector's common mode after release: its power-down level, its lift at release, the
    delay before it slews, the slew rate and its working level."""
    time = _array("time", time, 8)
    level = _array("common mode", level, 8)
    before = level[time <= release]
    if not len(before) or time[-1] <= release:
        raise FitError("the record must hold the release")
    held, final = float(np.mean(before)), float(np.mean(level[-max(len(level) // 20, 2):]))
    after = time > release
    top = int(np.argmax(np.where(after, level, -np.inf)))
    peak = max(float(level[top]), held)
    if peak - final < 0.05:
        raise FitError(f"the detector's common mode does not fall after release ({peak:.3g} to {final:.3g} V)")
    share = (level - final) / (peak - final)
    middle = (time > time[top]) & (share < 0.75) & (share > 0.25)
    if middle.sum() < 4:
        raise FitError("too few points on the common mode's slew")
    rate, start = np.polyfit(time[middle], level[middle], 1)
    if rate >= 0:
        raise FitError("the common mode's slew does not fall")
    delay = max((peak - start) / rate - release, 0.1e-9)
    return dict(vdpd=held, vdw=final, dslew=-float(rate), dlift=peak - held, tdly=float(delay))


def crossing(time, values, level, after):
    """First time after a given time at which a record crosses a level, either way."""
    time = _array("time", time, 2)
    values = _array("values", values, 2)
    if len(time) != len(values):
        raise FitError("crossing: lengths differ")
    later = np.nonzero(time >= after)[0]
    if not len(later):
        raise FitError("crossing: the record ends before the start")
    first = later[0]
    side = np.sign(values[first:] - level)
    flips = np.nonzero(side[1:] != side[0])[0]
    if side[0] == 0 or not len(flips):
        raise FitError(f"the record does not cross {level:.4g} after {after:.4g} s")
    index = first + flips[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def gate_kick(time, common, kgc, taug):
    """Gate offset of the model: the common mode's changes pass at kgc and decay over taug."""
    offset = np.zeros(len(time))
    for index in range(1, len(time)):
        decay = math.exp(-(time[index] - time[index - 1]) / taug)
        offset[index] = offset[index - 1] * decay + kgc * (common[index] - common[index - 1])
    return offset


def fit_gate_kick(time, common, offset):
    """Share of a common-mode step that reaches the varactor gates, and their time constant
    back to VREF through the closed bypass."""
    time = _array("time", time, 8)
    common = _array("common mode", common, 8)
    offset = _array("gate offset", offset, 8)
    if not len(time) == len(common) == len(offset) or (np.diff(time) <= 0).any():
        raise FitError("gate records differ in length or time does not increase")
    if np.ptp(common) < 0.05:
        raise FitError("the common mode does not step")
    offset = offset - offset[0]
    peak = offset[np.argmax(np.abs(offset))]
    if abs(peak) < 0.2 * np.ptp(common):
        raise FitError("the gates do not follow the common-mode step")

    def residual(x):
        return (gate_kick(time, common, x[0], math.exp(x[1])) - offset) * 100

    start = [peak / np.ptp(common), math.log(10e-9)]
    x = _check("gate kick", least_squares(residual, start, bounds=([0, math.log(0.1e-9)], [1, math.log(1e-6)])))
    return dict(kgc=float(x[0]), taug=math.exp(x[1]))


def amplifier_release(parameters, time, u, common, pd, vdd, tpd=0.2e-9, tpre=1e-9, substeps=4):
    """VEA of the model's error amplifier against its inputs, with the model's equations."""
    tau1 = 1 / (2 * math.pi * parameters["p1"])
    vsat = parameters["slewrate"] * tau1 / parameters["a0"]
    w2 = 2 * math.pi * parameters["p2"]
    x1, x2, level, recovery = parameters["vsgrel"], parameters["vsgpd"], float(pd[0]), 1.0
    out = np.empty(len(time))
    out[0] = vdd - x2
    for index in range(1, len(time)):
        dt = (time[index] - time[index - 1]) / substeps
        for _ in range(substeps):
            level += dt * (pd[index] - level) / tpd
            hold = min(max(level, 0.0), 1.0)
            e = u[index] - parameters["uos"]
            rate = -parameters["slewrate"] * math.tanh(e / vsat) - (x1 - parameters["vsgm"]) / tau1
            up = 0.5 * (rate + math.sqrt(rate * rate + 1e6))
            down = rate - up
            rate = (up * 0.5 * (1 - math.tanh((x1 - parameters["vsghi"]) / 0.01))
                    + down * 0.5 * (1 + math.tanh((x1 - parameters["vsglo"]) / 0.01)))
            on = 0.5 * (1 - math.tanh((common[index] - parameters["vhead"]) / 0.02))
            recovery += dt * (-(1 - hold) * on * recovery / parameters["trec"] + hold * (1 - recovery) / tpre)
            rate = (1 - recovery) * rate + recovery * parameters["rdrift"]
            x1 += dt * ((1 - hold) * rate + hold * (parameters["vsgrel"] - x1) / tpre)
            x2 += dt * ((1 - hold) * w2 * (x1 - x2) + hold * (parameters["vsgpd"] - x2) / tpre)
        out[index] = vdd - x2
    return out


def fit_release(parameters, time, u, common, pd, vdd, vea):
    """N1's held level, the input stage's headroom, its recovery and its drift while starved."""
    time = _array("time", time, 8)
    vea = _array("VEA", vea, 8)
    u, common, pd = (_array(name, values, 8) for name, values in
                     (("u", u), ("common mode", common), ("pd", pd)))
    if not len(time) == len(vea) == len(u) == len(common) == len(pd):
        raise FitError("release records differ in length")

    def unpack(x):
        return dict(parameters, vsgrel=x[0], vhead=x[1], rdrift=x[2] * 1e6, trec=x[3] * 1e-9)

    def residual(x):
        return (amplifier_release(unpack(x), time, u, common, pd, vdd) - vea) * 100

    lowest = parameters["vdw"] + 0.03
    start = [parameters["vsgpd"], max(0.5 * (parameters["vdpd"] + parameters["vdw"]), lowest + 0.01), 0.0, 10]
    bounds = ([0, lowest, -20, 0.1], [vdd, vdd, 20, 200])
    x = _check("release", least_squares(residual, start, bounds=bounds, diff_step=1e-3))
    return {key: unpack(x)[key] for key in ("vsgrel", "vhead", "rdrift", "trec")}
