import numpy as np

F0 = 2.45e9


def uneven_time(stop, points_per_cycle=(17, 50), frequency=F0, seed=1):
    period = 1 / frequency
    rng = np.random.default_rng(seed)
    low, high = points_per_cycle
    count = int(stop * high / period) + 10
    steps = period / rng.uniform(low, high, size=count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.1 * period / high], stop)


def sine(time, frequency, amplitude, phase=0.3):
    frequency = np.broadcast_to(np.asarray(frequency, dtype=float), time.shape)
    amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), time.shape)
    steps = np.diff(time) * 0.5 * (frequency[1:] + frequency[:-1])
    cycles = np.concatenate(([0.0], np.cumsum(steps)))
    return amplitude * np.sin(2 * np.pi * cycles + phase)
