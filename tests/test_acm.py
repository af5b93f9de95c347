import numpy as np
import pytest

from ctank import acm

PHIT = acm.thermal_voltage(27.0)
WIDTH = 10.0
LENGTH = 0.5


def synthetic(n, ish, vt0, points=400):
    levels = np.logspace(-5, 3, points)
    current = levels * ish * WIDTH / LENGTH
    return {"vgs": acm.vgs(levels, n, vt0, PHIT), "id": current}


@pytest.mark.parametrize("n, ish, vt0", [(1.35, 190e-9, 0.27), (1.20, 50e-9, 0.39)])
def test_fit_recovers_parameters(n, ish, vt0):
    result = acm.fit(synthetic(n, ish, vt0), WIDTH, LENGTH, PHIT)
    assert result.n == pytest.approx(n, rel=0.02)
    assert result.ish == pytest.approx(ish, rel=0.02)
    assert result.vt0 == pytest.approx(vt0, abs=0.005)


def test_fit_tells_devices_apart():
    first = acm.fit(synthetic(1.35, 190e-9, 0.27), WIDTH, LENGTH, PHIT)
    second = acm.fit(synthetic(1.20, 95e-9, 0.27), WIDTH, LENGTH, PHIT)
    assert first.n / second.n == pytest.approx(1.35 / 1.20, rel=0.02)
    assert first.ish / second.ish == pytest.approx(2.0, rel=0.02)


def test_inversion_level_from_gm_over_id():
    n, ish, vt0 = 1.3, 150e-9, 0.3
    sweep = synthetic(n, ish, vt0)
    ratio = np.gradient(np.log(sweep["id"]), sweep["vgs"])
    levels = sweep["id"] / (ish * WIDTH / LENGTH)
    for known in (0.5, 4.0, 16.0):
        index = int(np.argmin(np.abs(levels - known)))
        found = acm.inversion_from_gm_over_id(ratio[index], n, PHIT)
        assert found == pytest.approx(levels[index], rel=0.02)


def test_model_landmarks():
    n = 1.3
    assert acm.gm_over_id(0.0, n, PHIT) == pytest.approx(1 / (n * PHIT))
    assert acm.gm_over_id(3.0, n, PHIT) == pytest.approx(2 / 3 / (n * PHIT))
    assert acm.vdsat(0.0, PHIT) == pytest.approx(4 * PHIT)
    assert acm.vdsat(24.0, PHIT) == pytest.approx(8 * PHIT)
    assert acm.vgs(3.0, n, 0.35, PHIT) == pytest.approx(0.35)
    assert acm.vgs(8.0, n, 0.35, PHIT) == pytest.approx(0.35 + n * PHIT * (1 + np.log(2)))
    assert PHIT == pytest.approx(0.025865, rel=1e-3)


def good():
    return synthetic(1.3, 150e-9, 0.3, points=50)


def test_good_sweep_passes():
    acm.check(good(), WIDTH)


def test_array_forms():
    sweep = good()
    plain = np.column_stack([sweep["vgs"], sweep["id"]])
    named = np.zeros(len(plain), dtype=[("vgs", float), ("id", float)])
    named["vgs"], named["id"] = sweep["vgs"], sweep["id"]
    assert acm.fit(plain, WIDTH, LENGTH, PHIT) == acm.fit(named, WIDTH, LENGTH, PHIT)


def broken(fault):
    sweep = good()
    vgs, current = sweep["vgs"].copy(), sweep["id"].copy()
    if fault == "empty":
        return {"vgs": [], "id": []}
    if fault == "nan":
        current[20] = np.nan
    if fault == "inf":
        vgs[20] = np.inf
    if fault == "non-monotonic":
        current[20], current[21] = current[21], current[20]
    if fault == "few":
        return {"vgs": vgs[:9], "id": current[:9]}
    if fault == "no id":
        return {"vgs": vgs}
    if fault == "one column":
        return vgs.reshape(-1, 1)
    if fault == "milliamps":
        current = current * 1e3
    if fault == "microamps":
        current = current * 1e6
    if fault == "millivolts":
        vgs = vgs * 1e3
    if fault == "negative":
        current = -current
    return {"vgs": vgs, "id": current}


@pytest.mark.parametrize("fault, message", [
    ("empty", "empty"),
    ("nan", "NaN"),
    ("inf", "inf"),
    ("non-monotonic", "monotonic"),
    ("few", "at least 10"),
    ("no id", "no column id"),
    ("one column", "two columns"),
    ("milliamps", "mA"),
    ("microamps", "uA"),
    ("millivolts", "mV"),
    ("negative", "positive"),
])
def test_malformed_sweep_is_rejected(fault, message):
    with pytest.raises(ValueError, match=message):
        acm.fit(broken(fault), WIDTH, LENGTH, PHIT)
