import math
import numbers

BOLTZMANN = 1.380649e-23


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return value


def signal_power(vpk, rp):
    """Tank signal power in W from the differential peak amplitude and parallel resistance."""
    vpk = _positive("peak amplitude", vpk)
    rp = _positive("tank resistance", rp)
    return vpk ** 2 / (2 * rp)


def excess_noise_factor(total_psd, tank_psd):
    """F from output noise densities in V^2/Hz, all sources over tank loss alone."""
    total_psd = _positive("total noise density", total_psd)
    tank_psd = _positive("tank noise density", tank_psd)
    if total_psd < tank_psd:
        raise ValueError(
            f"total noise density {total_psd:.4g} is below the tank's own {tank_psd:.4g}"
        )
    return total_psd / tank_psd


def phase_noise_dbc(offset, f0, q_loaded, vpk, rp, noise_factor, temperature_k):
    """Leeson estimate of L(offset) in dBc/Hz, without the flicker corner."""
    offset = _positive("offset frequency", offset)
    f0 = _positive("oscillation frequency", f0)
    q_loaded = _positive("loaded Q", q_loaded)
    noise_factor = _positive("excess-noise factor", noise_factor)
    temperature_k = _positive("temperature", temperature_k)
    if noise_factor < 1:
        raise ValueError(f"excess-noise factor {noise_factor:.4g} is below 1")

    power = signal_power(vpk, rp)
    floor = 2 * noise_factor * BOLTZMANN * temperature_k / power
    shaping = 1 + (f0 / (2 * q_loaded * offset)) ** 2
    return 10 * math.log10(floor * shaping)


def control_noise_dbc(offset, sensitivity, density):
    """L(offset) in dBc/Hz from a control voltage's noise density in V/sqrt(Hz) and the
    frequency's sensitivity to it in Hz/V, as narrowband frequency modulation."""
    offset = _positive("offset frequency", offset)
    if isinstance(sensitivity, bool) or not isinstance(sensitivity, numbers.Real) or not math.isfinite(sensitivity):
        raise ValueError(f"sensitivity must be a finite number, not {sensitivity!r}")
    density = _positive("noise density", density)
    if sensitivity == 0:
        raise ValueError("sensitivity is zero")
    return 10 * math.log10((sensitivity * density) ** 2 / (2 * offset ** 2))


def add_dbc(*levels):
    """Sum of uncorrelated noise levels in dBc/Hz."""
    if not levels:
        raise ValueError("no levels to add")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))
