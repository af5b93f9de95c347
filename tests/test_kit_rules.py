import math

import klayout.db as db
import pytest

from ctank import kit_rules

RULES = {(rule.layer, rule.width): rule for rule in kit_rules.WIDE_RULES}


def layout(shapes):
    result = db.Layout()
    result.dbu = 0.001
    top = result.create_cell("top")
    for name, box in shapes:
        layer, datatype = kit_rules.LAYERS[name]
        top.shapes(result.layer(layer, datatype)).insert(db.DBox(*box))
    return result, top


def pair(layer, wide, narrow, space, run, wide_first=True):
    """A wide and a narrow line side by side, facing over `run`."""
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    return layout([(layer, (0, 0, first, run)), (layer, (first + space, 0, first + space + second, run))])


def tie(x=0.0, y=0.0):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x, y, x + 1, y + 1))]


# LU.b

@pytest.mark.parametrize("far_edge, count", [(20.99, 0), (21.01, 1)])
def test_n_plus_reach_along_an_axis(far_edge, count):
    shapes = tie() + [("Activ", (15, 0, far_edge, 1))]
    assert kit_rules.latchup_violations(*layout(shapes)) == count


@pytest.mark.parametrize("distance, count", [(19.95, 0), (20.05, 1)])
def test_n_plus_reach_on_a_diagonal(distance, count):
    corner = 1 + distance / math.sqrt(2)
    shapes = tie() + [("Activ", (5, 5, corner, corner))]
    assert kit_rules.latchup_violations(*layout(shapes)) == count


def test_nearest_of_two_ties_counts_in_either_order():
    near_first = tie(0) + tie(30) + [("Activ", (15, 0, 16, 1))]
    near_second = tie(30) + tie(-30) + [("Activ", (15, 0, 16, 1))]
    assert kit_rules.latchup_violations(*layout(near_first)) == 0
    assert kit_rules.latchup_violations(*layout(near_second)) == 0
    far_both = tie(-30) + tie(60) + [("Activ", (15, 0, 16, 1))]
    assert kit_rules.latchup_violations(*layout(far_both)) == 1


def test_n_plus_inside_a_well_is_exempt():
    shapes = tie() + [("Activ", (15, 0, 40, 1)), ("NWell", (20, -1, 41, 2))]
    assert kit_rules.latchup_violations(*layout(shapes)) == 0


def test_n_plus_with_no_tie_at_all_fails():
    assert kit_rules.latchup_violations(*layout([("Activ", (0, 0, 1, 1))])) == 1


def test_tie_inside_a_well_does_not_count():
    shapes = tie() + [("NWell", (-1, -1, 2, 2)), ("Activ", (5, 0, 6, 1))]
    assert kit_rules.latchup_violations(*layout(shapes)) == 1


# space beside wide lines

@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("layer, wide, limit", [("Metal1", 0.5, 0.22), ("Metal3", 0.5, 0.24)])
def test_space_beside_a_wide_line(layer, wide, limit, wide_first):
    rule = RULES[(layer, 0.3 if layer == "Metal1" else 0.39)]
    close = pair(layer, wide, 0.2, limit - 0.01, 2.0, wide_first)
    clear = pair(layer, wide, 0.2, limit + 0.01, 2.0, wide_first)
    assert kit_rules.wide_space_violations(*close, rule) == 1
    assert kit_rules.wide_space_violations(*clear, rule) == 0


@pytest.mark.parametrize("width, count", [(0.39, 0), (0.40, 1)])
def test_line_must_be_wider_than_the_limit(width, count):
    shapes = pair("Metal2", width, 0.2, 0.23, 2.0)
    assert kit_rules.wide_space_violations(*shapes, RULES[("Metal2", 0.39)]) == count


@pytest.mark.parametrize("run, count", [(0.99, 0), (1.01, 1)])
def test_run_must_pass_the_limit(run, count):
    shapes = pair("Metal5", 0.5, 0.2, 0.23, run)
    assert kit_rules.wide_space_violations(*shapes, RULES[("Metal5", 0.39)]) == count


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("width, run, count", [(11, 11, 1), (9, 11, 0), (11, 9, 0)])
def test_very_wide_lines_need_0p6(width, run, count, wide_first):
    shapes = pair("Metal4", width, 0.3, 0.5, run, wide_first)
    assert kit_rules.wide_space_violations(*shapes, RULES[("Metal4", 10.0)]) == count


@pytest.mark.parametrize("space, run, count", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 40, 0)])
def test_top_metal2(space, run, count):
    shapes = pair("TopMetal2", 6, 2, space, run)
    assert kit_rules.wide_space_violations(*shapes, RULES[("TopMetal2", 5.0)]) == count


def test_rule_on_another_layer_sees_nothing():
    shapes = pair("Metal2", 0.5, 0.2, 0.1, 2.0)
    assert kit_rules.wide_space_violations(*shapes, RULES[("Metal3", 0.39)]) == 0


def test_check_adds_up_both_rules(tmp_path):
    shapes = tie() + [("Activ", (30, 0, 31, 1))]
    result, top = layout(shapes)
    for box in ((0, 10, 0.5, 13), (0.7, 10, 0.9, 13)):
        top.shapes(result.layer(10, 0)).insert(db.DBox(*box))
    path = tmp_path / "case.gds"
    result.write(str(path))
    assert kit_rules.main([str(path)]) == 0
    assert kit_rules.check(*kit_rules.load(path)) == {"lu_b_violations": 1, "wide_space_violations": 1}


# inputs that must fail

def test_missing_gds_fails(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "none.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream")
    assert kit_rules.main([str(path)]) == 1
    assert "error" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path):
    result, _ = layout(tie())
    path = tmp_path / "case.gds"
    result.write(str(path))
    assert kit_rules.main([str(path), "--cell", "other"]) == 1


def test_empty_cell_fails(tmp_path):
    result = db.Layout()
    result.create_cell("top")
    path = tmp_path / "empty.gds"
    result.write(str(path))
    with pytest.raises(kit_rules.LayoutError, match="empty"):
        kit_rules.load(path)


def test_netlist_ports_must_be_labelled(tmp_path, capsys):
    result, top = layout(tie())
    top.shapes(result.layer(8, 25)).insert(db.Text("A", db.Trans(0, 0)))
    path = tmp_path / "case.gds"
    result.write(str(path))
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top A\n.ends\n")
    assert kit_rules.main([str(path), "--netlist", str(netlist)]) == 0
    netlist.write_text(".subckt top A B\n.ends\n")
    assert kit_rules.main([str(path), "--netlist", str(netlist)]) == 1
    assert "no label in top: B" in capsys.readouterr().err
    netlist.write_text(".subckt other A\n.ends\n")
    assert kit_rules.main([str(path), "--netlist", str(netlist)]) == 1
    assert "no subcircuit top" in capsys.readouterr().err
    assert kit_rules.main([str(path), "--netlist", str(tmp_path / "none.spice")]) == 1
