import math

import pytest

from ctank import leeson

BUDGET = dict(f0=2.44e9, q_loaded=9.6, vpk=0.4, rp=295.0, noise_factor=3.0, temperature_k=300.0)


def test_signal_power():
    assert leeson.signal_power(0.4, 295.0) == pytest.approx(0.16 / 590)


def test_budget_point():
    # 2FkT/Ps is -160.38 dB and the resonator term adds 42.08 dB
    assert leeson.phase_noise_dbc(1e6, **BUDGET) == pytest.approx(-118.297, abs=0.01)


def test_far_offset_reaches_the_floor():
    assert leeson.phase_noise_dbc(1e12, **BUDGET) == pytest.approx(-160.379, abs=0.01)


def test_slope_is_20_db_per_decade():
    near = leeson.phase_noise_dbc(1e6, **BUDGET)
    far = leeson.phase_noise_dbc(10e6, **BUDGET)
    assert far - near == pytest.approx(-20.0, abs=0.05)


def test_amplitude_and_noise_factor_scale():
    base = leeson.phase_noise_dbc(1e6, **BUDGET)
    louder = leeson.phase_noise_dbc(1e6, **{**BUDGET, "vpk": 0.8})
    noisier = leeson.phase_noise_dbc(1e6, **{**BUDGET, "noise_factor": 6.0})
    sharper = leeson.phase_noise_dbc(1e6, **{**BUDGET, "q_loaded": 19.2})
    assert louder - base == pytest.approx(-20 * math.log10(2), abs=1e-6)
    assert noisier - base == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert sharper - base == pytest.approx(-20 * math.log10(2), abs=0.01)


def test_excess_noise_factor():
    assert leeson.excess_noise_factor(3e-17, 1e-17) == pytest.approx(3.0)
    assert leeson.excess_noise_factor(1e-17, 1e-17) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="below the tank"):
        leeson.excess_noise_factor(1e-17, 3e-17)


@pytest.mark.parametrize("name", list(BUDGET))
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), "3", None, True])
def test_bad_inputs_fail(name, value):
    with pytest.raises(ValueError):
        leeson.phase_noise_dbc(1e6, **{**BUDGET, name: value})


@pytest.mark.parametrize("value", [0.0, -1e6, float("nan"), float("inf")])
def test_bad_offset_fails(value):
    with pytest.raises(ValueError, match="offset"):
        leeson.phase_noise_dbc(value, **BUDGET)


def test_noise_factor_below_one_fails():
    with pytest.raises(ValueError, match="below 1"):
        leeson.phase_noise_dbc(1e6, **{**BUDGET, "noise_factor": 0.5})


@pytest.mark.parametrize("total, tank", [(0.0, 1e-17), (1e-17, float("nan")), (-1e-17, 1e-17)])
def test_bad_densities_fail(total, tank):
    with pytest.raises(ValueError):
        leeson.excess_noise_factor(total, tank)


def test_control_noise_known_answer():
    # 100 MHz/V and 10 nV/sqrt(Hz) give 1 Hz/sqrt(Hz) of frequency noise: 1 / (2 (1 MHz)^2)
    assert leeson.control_noise_dbc(1e6, 100e6, 10e-9) == pytest.approx(10 * math.log10(0.5e-12), abs=1e-9)
    assert leeson.control_noise_dbc(2e6, 100e6, 10e-9) == pytest.approx(
        leeson.control_noise_dbc(1e6, 100e6, 10e-9) - 20 * math.log10(2), abs=1e-9)
    assert leeson.control_noise_dbc(1e6, -100e6, 10e-9) == leeson.control_noise_dbc(1e6, 100e6, 10e-9)


@pytest.mark.parametrize("args", [(0, 1e8, 1e-8), (1e6, 0, 1e-8), (1e6, 1e8, 0), (1e6, float("nan"), 1e-8)])
def test_control_noise_rejects_bad_input(args):
    with pytest.raises(ValueError):
        leeson.control_noise_dbc(*args)


def test_add_dbc():
    assert leeson.add_dbc(-120.0, -120.0) == pytest.approx(-116.99, abs=0.01)
    assert leeson.add_dbc(-100.0, -130.0) == pytest.approx(leeson.add_dbc(-130.0, -100.0))
    assert leeson.add_dbc(-100.0, -130.0) == pytest.approx(-99.996, abs=0.001)
    with pytest.raises(ValueError):
        leeson.add_dbc()
