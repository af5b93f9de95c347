import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape ({time.shape}, {values.shape})")
    if len(time) < 2:
        raise MeasureError("fewer than two points")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("non-finite sample")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time does not increase")
    return time, values


def _window(time, start, stop):
    start = _finite("window start", start)
    stop = _finite("window stop", stop)
    if stop <= start:
        raise MeasureError(f"empty window {start:.6g} s to {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s lies outside the record"
            f" {time[0]:.6g} s to {time[-1]:.6g} s"
        )
    return start, stop


def final_window(time, length):
    length = _finite("window length", length)
    if length <= 0:
        raise MeasureError(f"window length {length:.6g} s is not positive")
    stop = float(time[-1])
    start = stop - length
    if start < time[0]:
        raise MeasureError(
            f"window of {length:.6g} s is longer than the record ({time[-1] - time[0]:.6g} s)"
        )
    return start, stop


# crossings and cycles

def _refine(time, shifted, index, guess):
    # a chord misreads the crossing of a sine by up to ab(b-a)/6 rad, too much
    # for pushing, so the crossing is solved on a cubic through four samples
    inner = (index >= 1) & (index + 2 < len(time))
    rows = index[inner][:, None] + np.arange(-1, 3)
    origin = time[index[inner]][:, None]
    nodes = (time[rows] - origin) / (time[index[inner] + 1] - time[index[inner]])[:, None]
    values = shifted[rows]

    # newton form of the cubic
    first = np.diff(values, axis=1) / np.diff(nodes, axis=1)
    second = (first[:, 1:] - first[:, :-1]) / (nodes[:, 2:] - nodes[:, :-2])
    third = (second[:, 1] - second[:, 0]) / (nodes[:, 3] - nodes[:, 0])
    x0, x1, x2 = nodes[:, 0], nodes[:, 1], nodes[:, 2]
    a0, a1, a2 = values[:, 0], first[:, 0], second[:, 0]

    point = (guess[inner] - origin[:, 0]) / (time[index[inner] + 1] - time[index[inner]])
    for _ in range(4):
        u0, u1, u2 = point - x0, point - x1, point - x2
        value = a0 + u0 * (a1 + u1 * (a2 + u2 * third))
        slope = a1 + a2 * (u0 + u1) + third * (u0 * u1 + u0 * u2 + u1 * u2)
        with np.errstate(divide="ignore", invalid="ignore"):
            point = point - value / slope

    refined = guess.copy()
    good = np.isfinite(point) & (point >= 0) & (point <= 1)
    span = time[index[inner] + 1] - time[index[inner]]
    refined[np.nonzero(inner)[0][good]] = (origin[:, 0] + point * span)[good]
    return refined


def _rising(time, shifted):
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    linear = time[index] + fraction * (time[index + 1] - time[index])
    return index, _refine(time, shifted, index, linear)


def rising_crossings(time, signal, level=0.0):
    time, signal = _trace(time, signal)
    return _rising(time, signal - _finite("level", level))[1]


def frequency(time, signal, start, stop, min_cycles=8):
    time, signal = _trace(time, signal)
    start, stop = _window(time, start, stop)
    crossings = rising_crossings(time, signal)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise MeasureError(
            f"{max(cycles, 0)} whole cycles in {start:.6g} s to {stop:.6g} s,"
            f" at least {min_cycles} needed"
        )
    return cycles / (crossings[-1] - crossings[0])


def _vertex(time, signal, index):
    # parabola through the extreme sample and its neighbours, because the
    # solver step is coarse near the peaks and the raw sample reads low
    if index == 0 or index == len(signal) - 1:
        return signal[index]
    before = time[index - 1] - time[index]
    after = time[index + 1] - time[index]
    y0, y1, y2 = signal[index - 1:index + 2]
    slope_left = (y1 - y0) / -before
    slope_right = (y2 - y1) / after
    curvature = (slope_right - slope_left) / (after - before)
    if curvature == 0:
        return y1
    linear = slope_left - curvature * before
    peak = -linear / (2 * curvature)
    if not before <= peak <= after:
        return y1
    return y1 - linear ** 2 / (4 * curvature)


def cycle_envelope(time, signal):
    time, signal = _trace(time, signal)
    edges, crossings = _rising(time, signal)
    middles = []
    swings = []
    for first, last, start, stop in zip(edges[:-1], edges[1:], crossings[:-1], crossings[1:]):
        segment = signal[first + 1:last + 1]
        high = first + 1 + int(np.argmax(segment))
        low = first + 1 + int(np.argmin(segment))
        peak = max(_vertex(time, signal, high), signal[high])
        trough = min(_vertex(time, signal, low), signal[low])
        middles.append(0.5 * (start + stop))
        swings.append(peak - trough)
    return np.array(middles), np.array(swings)


def mean_vpp(time, signal, start, stop, min_cycles=8):
    time, signal = _trace(time, signal)
    start, stop = _window(time, start, stop)
    crossings = rising_crossings(time, signal)
    middles, swings = cycle_envelope(time, signal)
    inside = (crossings[:-1] >= start) & (crossings[1:] <= stop)
    if inside.sum() < min_cycles:
        raise MeasureError(
            f"{int(inside.sum())} whole cycles in {start:.6g} s to {stop:.6g} s,"
            f" at least {min_cycles} needed"
        )
    return float(swings[inside].mean())


def smooth(times, values, span):
    times, values = _trace(times, values)
    span = _finite("smoothing span", span)
    if span < 0:
        raise MeasureError(f"smoothing span {span:.6g} s is negative")
    if span == 0:
        return values.copy()
    total = np.concatenate(([0.0], np.cumsum(values)))
    low = np.searchsorted(times, times - span / 2, side="left")
    high = np.searchsorted(times, times + span / 2, side="right")
    return (total[high] - total[low]) / (high - low)


def _window_mean(times, values, start, stop, what, min_points):
    inside = (times >= start) & (times <= stop)
    if inside.sum() < min_points:
        raise MeasureError(
            f"{int(inside.sum())} envelope points in the {what} window"
            f" {start:.6g} s to {stop:.6g} s, at least {min_points} needed"
        )
    return float(values[inside].mean())


# settling and overshoot

def settling_time(times, values, start, final_start, tolerance=0.1, min_points=8):
    times, values = _trace(times, values)
    start = _finite("start", start)
    final_start = _finite("final window start", final_start)
    if not start < final_start < times[-1]:
        raise MeasureError("the final window must begin after the start and inside the record")
    settled = _window_mean(times, values, final_start, times[-1], "final", min_points)
    if settled == 0:
        raise MeasureError("settled value is zero")
    band = tolerance * abs(settled)

    after = times >= start
    times, values = times[after], values[after]
    outside = np.abs(values - settled) > band
    if not outside.any():
        raise MeasureError(
            f"already within {tolerance:.0%} of the settled value at {start:.6g} s,"
            " so there is no settling to measure"
        )
    if outside[-1]:
        raise MeasureError(f"never stays within {tolerance:.0%} of the settled value")
    last = int(np.nonzero(outside)[0][-1])
    edge = settled + band if values[last] > settled else settled - band
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def overshoot(times, values, step_time, before, final, min_change=0.01, min_points=8):
    times, values = _trace(times, values)
    step_time = _finite("step time", step_time)
    if not before[1] <= step_time < final[0]:
        raise MeasureError("the windows must lie before the step and after it")
    initial_value = _window_mean(times, values, before[0], before[1], "before", min_points)
    final_value = _window_mean(times, values, final[0], final[1], "final", min_points)
    change = final_value - initial_value
    if abs(change) < min_change * max(abs(initial_value), abs(final_value)):
        raise MeasureError(
            f"step of {change:.4g} from {initial_value:.4g} is too small to measure overshoot"
        )

    after = values[times >= step_time]
    extreme = after.max() if change > 0 else after.min()
    return 100.0 * (extreme - final_value) / change, initial_value, final_value


# tuning and pushing

def tuning_coverage(ranges, band):
    band_low, band_high = (_finite("band edge", edge) for edge in band)
    if band_high <= band_low:
        raise MeasureError(f"band {band_low:.6g} to {band_high:.6g} is empty")
    ranges = [(_finite("range low", low), _finite("range high", high)) for low, high in ranges]
    if not ranges:
        raise MeasureError("no frequency ranges")
    for low, high in ranges:
        if high < low:
            raise MeasureError(f"range {low:.6g} to {high:.6g} is reversed")

    covered_to = band_low
    gap = 0.0
    for low, high in sorted(ranges):
        if high < band_low or low > band_high:
            continue
        gap = max(gap, min(low, band_high) - covered_to)
        covered_to = max(covered_to, high)
    gap = max(gap, band_high - covered_to)
    lowest = min(low for low, _ in ranges)
    highest = max(high for _, high in ranges)
    return gap, lowest, highest


def pushing(levels):
    if not levels:
        raise MeasureError("no pushing data")
    worst = None
    for tune, points in levels.items():
        points = sorted((_finite("supply", vdd), _finite("frequency", f)) for vdd, f in points)
        if len(points) < 2:
            raise MeasureError(f"VTUNE {tune}: fewer than two supply levels")
        for (vdd_low, f_low), (vdd_high, f_high) in zip(points[:-1], points[1:]):
            if vdd_high - vdd_low < 1e-6:
                raise MeasureError(f"VTUNE {tune}: supply level {vdd_low:.6g} V repeated")
            slope = abs((f_high - f_low) / (vdd_high - vdd_low))
            worst = slope if worst is None else max(worst, slope)
    return worst


# supply current

def integral_at(time, values, points):
    time, values = _trace(time, values)
    points = np.asarray(points, dtype=float)
    if (points < time[0]).any() or (points > time[-1]).any():
        raise MeasureError("integration limit outside the record")
    steps = np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * steps)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    partial = points - time[index]
    level = values[index] + (values[index + 1] - values[index]) * partial / steps[index]
    return running[index] + 0.5 * (values[index] + level) * partial


def time_average(time, values, start, stop):
    time, values = _trace(time, values)
    start, stop = _window(time, start, stop)
    low, high = integral_at(time, values, [start, stop])
    return float((high - low) / (stop - start))


def mean_current(time, current, start, stop):
    return time_average(time, current, start, stop)


def band_edges(frequency, magnitude, level, peak):
    """Frequencies on either side of the peak where the magnitude falls through level."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if not 0 < peak < len(magnitude) - 1 or magnitude[peak] <= level:
        raise MeasureError("the peak must lie inside the sweep and above the level")
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if not len(below) or not len(above):
        raise MeasureError("the sweep does not reach the level on both sides of the peak")

    def cross(first, second):
        return np.interp(level, sorted([magnitude[first], magnitude[second]]),
                         [frequency[first], frequency[second]][:: 1 if magnitude[first] < magnitude[second] else -1])

    left = below[-1]
    right = peak + above[0]
    return cross(left, left + 1), cross(right - 1, right)


def peak_frequency(frequency, magnitude):
    """Frequency of the largest magnitude, from a parabola through it and its neighbours."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("the sweep holds a value that is not finite")
    peak = int(np.argmax(magnitude))
    if not 0 < peak < len(magnitude) - 1:
        raise MeasureError("the peak lies at the edge of the sweep")
    step = frequency[peak + 1] - frequency[peak]
    if not np.isclose(frequency[peak] - frequency[peak - 1], step):
        raise MeasureError("the sweep is not evenly spaced around its peak")
    left, middle, right = magnitude[peak - 1:peak + 2]
    return frequency[peak] + 0.5 * step * (left - right) / (left - 2 * middle + right)
