import math

import pytest

from ctank import feed
from ctank.simplify import NetlistError


def test_bar_self_inductance_known_answer():
    # 1 mm bar of 7 + 3 um cross-section: 0.2 nH/mm times (ln 200 + 0.5 + 0.0022)
    assert feed.self_inductance(1e-3, 7e-6, 3e-6) == pytest.approx(1.1601e-9, rel=1e-3)


def test_filament_mutual_inductance_known_answer():
    # 1 mm filaments 100 um apart: 0.2 nH times (ln(10 + sqrt 101) - sqrt 1.01 + 0.1)
    assert feed.mutual_inductance(1e-3, 100e-6) == pytest.approx(0.41866e-9, rel=1e-3)


def test_mutual_falls_with_distance_and_stays_under_self():
    near = feed.mutual_inductance(100e-6, 20e-6)
    far = feed.mutual_inductance(100e-6, 50e-6)
    assert far < near < feed.self_inductance(100e-6, 10e-6, 3e-6)


def test_skin_factor_limits():
    # thin against the skin depth: no rise; thick: t / 2 delta
    assert feed.skin_factor(10e-3, 0.1e-6, 1e3) == pytest.approx(1.0, abs=1e-3)
    sheet, thickness, frequency = 1e-3, 30e-6, 10e9
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * feed.MU0))
    assert feed.skin_factor(sheet, thickness, frequency) == pytest.approx(thickness / (2 * depth), rel=1e-3)


def test_floorplan_feed_lines():
    values = feed.feed_lines()
    assert values["loop"] == pytest.approx(91.7e-12, rel=2e-3)
    assert values["coupling"] == pytest.approx(0.297, abs=1e-3)
    assert values["resistance"] == pytest.approx(0.202, rel=2e-3)


def test_netlist_matches_geometry():
    given = feed.netlist_values("ip/vco_feed.sp")
    computed = feed.feed_lines()
    for key in ("inductance", "coupling", "loop", "resistance"):
        assert given[key] == pytest.approx(computed[key], rel=5e-3), key


FEED = """* feed
.subckt vco_feed OUTP OUTN COILP COILN VSS
L1 OUTP AP 65.2p
L2 OUTN AN 65.2p
K1 L1 L2 0.297
R1 AP COILP 0.202 tc1=3.8e-3
R2 AN COILN 0.202 tc1=3.8e-3
.ends vco_feed
"""


def test_netlist_values_read(tmp_path):
    path = tmp_path / "feed.sp"
    path.write_text(FEED)
    values = feed.netlist_values(path)
    assert values["loop"] == pytest.approx(2 * 65.2e-12 * (1 - 0.297))
    assert values["resistance"] == pytest.approx(0.202)


@pytest.mark.parametrize("old, new, message", [
    ("K1 L1 L2 0.297\n", "", "lacks K1"),
    ("R2 AN COILN 0.202", "R2 AN COILN 0.404", "differ"),
    ("L1 OUTP AP 65.2p", "L1 OUTP AP 65.2q", "unparsed number"),
    (".subckt vco_feed", ".subckt vco_lead", "lacks"),
])
def test_faulty_netlist_fails(tmp_path, old, new, message):
    path = tmp_path / "feed.sp"
    path.write_text(FEED.replace(old, new))
    with pytest.raises(NetlistError, match=message):
        feed.netlist_values(path)
