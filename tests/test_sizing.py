import copy

import numpy as np
import pytest

from ctank import acm, kit, sizing

# V_T0 falls with L as in the kit's halo devices
VT0 = {"nmos": (0.43, 0.35, 0.31, 0.27, 0.24, 0.22, 0.21, 0.20),
       "pmos": (0.44, 0.42, 0.35, 0.33, 0.32, 0.31, 0.31, 0.30)}
ISH = {"nmos": 190e-9, "pmos": 50e-9}
SHEET = {"nmos": 750.0, "pmos": 2400.0}
SLOW_SHIFT = 0.08
SLOW_ISH = 0.7


def synthetic_fits():
    lengths = np.array(kit.LENGTHS)
    gates = np.linspace(0.6, 1.4, 81)
    fits = {}
    for kind in kit.TYPES:
        for corner in kit.CORNERS:
            shift = {"tt": 0.0, "slow": SLOW_SHIFT, "fast": -SLOW_SHIFT}[corner.name]
            scale = {"tt": 1.0, "slow": SLOW_ISH, "fast": 1 / SLOW_ISH}[corner.name]
            sheet = np.outer(lengths / 0.13, SHEET[kind] / gates / scale)
            fits[(kind, corner.name)] = kit.TypeFit(
                kind, corner, lengths, np.full(lengths.size, 1.25), np.full(lengths.size, ISH[kind] * scale),
                np.array(VT0[kind]) + shift, gates, sheet)
    return kit.KitFit(fits, {"nmos": 0.0126, "pmos": 0.0122})


@pytest.fixture
def table():
    return sizing.load()


def test_width_known_answer():
    assert sizing.sized_width(550e-6, 4.0, 0.5, 190e-9) == pytest.approx(361.84)
    assert sizing.sized_width(5e-6, 16.0, 0.5, 190e-9) == pytest.approx(0.82)


def test_impossible_width_is_rejected():
    with pytest.raises(ValueError, match="below the 0.15 um minimum"):
        sizing.sized_width(1e-6, 16.0, 0.13, 190e-9)
    with pytest.raises(ValueError, match="below the 0.15 um minimum"):
        sizing.switch_width(1e6, 2500.0)


def test_switch_width_known_answer():
    assert sizing.switch_width(20.0, 2000.0) == pytest.approx(100.0)
    assert sizing.varactor_width(1.0e-12, 0.0125, 1.0) == pytest.approx(80.0)
    assert kit.fingers(100.0) == 20
    assert kit.fingers(100.01) == 21
    assert kit.fingers(0.3) == 1


@pytest.mark.parametrize("width, count, expected", [
    (40.0, 8, (9.1, 7.6, 53.64, 43.04)),
    (12.0, 3, (2.88, 2.88, 17.44, 17.44)),
    (1.0, 1, (0.34, 0.34, 2.68, 2.68)),
    (4.0, 2, (1.36, 0.76, 9.36, 4.76)),
])
def test_junctions_known_answer(width, count, expected):
    assert kit.junctions(width, count) == pytest.approx(expected)


def test_finger_override():
    fits = synthetic_fits()
    device = {"name": "d", "type": "nmos", "current": 2.5, "inversion": 1.2, "length": 0.5}
    assert sizing.size(device, fits, 0.5).fingers == 2
    assert sizing.size(dict(device, fingers=8), fits, 0.5).fingers == 8
    with pytest.raises(ValueError, match="wider than 5 um"):
        sizing.size(dict(device, inversion=0.5, fingers=2), fits, 0.5)


def test_switch_drive_is_held():
    fits = synthetic_fits()
    device = {"name": "s", "type": "pmos", "kind": "switch", "resistance": 1000.0, "length": 0.13}
    rail = sizing.size(device, fits, 0.13).width
    assert rail == pytest.approx(2.0, abs=0.01)
    assert sizing.size(dict(device, drive=0.9), fits, 0.13).width == pytest.approx(rail * 1.2 / 0.9, abs=0.01)


def test_wrong_kit_is_rejected():
    with pytest.raises(ValueError, match="nokit"):
        kit.fit("nokit")


def test_length_outside_fit_is_rejected():
    fit = synthetic_fits().get("nmos", "tt")
    with pytest.raises(ValueError, match="outside the fitted range"):
        fit.at(0.1)
    with pytest.raises(ValueError, match="outside the fitted range"):
        fit.at(13.0)


def test_garbled_ngspice_output_is_rejected(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0 1e-9 0.0 2e-9\n 0.1 1e-8 0.1 oops\n")
    with pytest.raises(ValueError, match="unparsed"):
        kit.read_wrdata(path, 2)
    path.write_text(" 0.0 1e-9 0.0\n")
    with pytest.raises(ValueError, match="expected 4 fields"):
        kit.read_wrdata(path, 2)
    path.write_text(" 0.0 1e-9 0.1 2e-9\n")
    with pytest.raises(ValueError, match="scale columns disagree"):
        kit.read_wrdata(path, 2)
    with pytest.raises(RuntimeError, match="wrote no"):
        kit.read_wrdata(tmp_path / "missing.txt", 2)


def test_table_faults_are_rejected(tmp_path, table):
    text = sizing.TABLE.read_text()
    path = tmp_path / "devices.toml"
    faults = [
        (text.replace("[stack]", "[stacks]"), "no \\[stack\\]"),
        (text.replace('tail = "tail"', 'tail = "tails"'), "tails"),
        (text.replace("slow_current", "least_current"), "lacks slow_current"),
        (text.replace("current = 860.0\n", ""), "tail lacks current"),
        (text.replace('kind = "varactor"\ncapacitance', 'kind = "varactor"\nfarads'), "lacks capacitance"),
        (text.replace('kind = "varactor"', 'kind = "varicap"'), "unknown kind"),
        (text.replace('instances = ["XM3", "XM4"]', 'instances = ["XM1", "XM4"]'), "XM1 is in both"),
        (text.replace('type = "pmos"', 'type = "pfet"', 1), "not nmos or pmos"),
        (text.replace("fingers = 8", "fingers = 0"), "not a positive integer"),
        (text.replace('length = "pair"', "length = 0.3"), "neither pair group"),
        (text.replace("pair_length = 0.3", 'pair_length = "0.3"'), "not a length"),
    ]
    for faulty, message in faults:
        assert faulty != text, message
        path.write_text(faulty)
        with pytest.raises(ValueError, match=message):
            sizing.load(path)


def verdicts(design):
    return {row["length"]: row["failed"] for row in design.candidates}


def ruled(stack, **changes):
    """The stack without a hand-set pair length, with a tank and stack current that the
    synthetic devices pass at the longer candidates."""
    values = {key: value for key, value in stack.items() if key != "pair_length"}
    return {**values, "tank_resistance": 320.0, "slow_current": 600.0, **changes}


def test_pair_gets_longest_length_that_passes(table):
    stack, devices = table
    design = sizing.Design(synthetic_fits(), ruled(stack, pair_capacitance=2.0), devices)
    assert verdicts(design) == {0.13: ["stack", "conductance"], 0.2: ["stack", "conductance"], 0.3: [], 0.5: []}
    assert design.pair_length == 0.5
    assert "L = 0.5 um is used." in sizing.render(design)

    tight = sizing.Design(synthetic_fits(), ruled(stack, pair_capacitance=1.0), devices)
    assert verdicts(tight)[0.5] == ["capacitance"]
    assert tight.pair_length == 0.3

    reverse = ruled(stack, pair_capacitance=2.0, pair_lengths=list(reversed(stack["pair_lengths"])))
    assert sizing.Design(synthetic_fits(), reverse, devices).pair_length == 0.5


def test_pair_length_set_by_hand_is_judged(table):
    stack, devices = table
    design = sizing.Design(synthetic_fits(), ruled(stack, pair_capacitance=0.45, pair_length=0.3), devices)
    assert design.rule_length is None
    assert design.pair_length == 0.3
    assert design.widths["pair_nmos"] == sizing.size(devices["pair_nmos"], synthetic_fits(), 0.3).width
    assert ("No candidate passes all three rules, so L = 0.3 um is set in the device table. "
            "It fails the capacitance rule.") in sizing.render(design)
    assert "the start-up margin at slow is shown by transistors instead. The core_start bench" in sizing.render(design)

    design = sizing.Design(synthetic_fits(), ruled(stack, pair_capacitance=2.0, pair_length=0.4), devices)
    assert 0.4 in verdicts(design)
    assert design.pair_length == 0.4
    assert "where the rules would choose 0.5 um. It passes every rule." in sizing.render(design)
    assert "shown by transistors" not in sizing.render(design)


def test_pair_without_a_passing_length_is_rejected(table):
    stack, devices = table
    with pytest.raises(ValueError, match="no pair length passes every rule"):
        sizing.Design(synthetic_fits(), ruled(stack, pair_capacitance=0.45), devices)
    with pytest.raises(ValueError, match="no pair length passes every rule"):
        sizing.Design(synthetic_fits(), ruled(stack, pair_capacitance=2.0, slow_current=5000.0), devices)


def test_verdict_names_every_failed_rule():
    assert sizing.verdict({"failed": []}) == "passes"
    assert sizing.verdict({"failed": ["stack"]}) == "fails stack"
    assert sizing.verdict({"failed": ["capacitance", "stack", "conductance"]}) == \
        "fails capacitance, stack and conductance"


def test_pair_current_must_be_half_the_tail(table):
    stack, devices = table
    devices = copy.deepcopy(devices)
    devices["tail"]["current"] = 2000.0
    with pytest.raises(ValueError, match="half the tail current"):
        sizing.Design(synthetic_fits(), stack, devices)


def test_stack_current_fills_the_supply(table):
    stack, devices = table
    design = sizing.Design(synthetic_fits(), stack, devices)
    pair = design.pair()
    current = design.stack_current("slow", 1.08, pair)
    resistance = design.resistance("power_switch", "slow", 1.08) + design.tail_resistance("slow", 1.08)
    assert design.tail_resistance("slow", 1.08) == pytest.approx(
        SHEET["pmos"] * 0.5 / 0.13 / 1.08 / SLOW_ISH / design.widths["tail"], rel=1e-3)
    assert sum(design.pair_voltages("slow", current, pair)) + current * resistance == pytest.approx(1.08)
    assert design.stack_current("slow", 1.2, pair) > current

    design.pair_voltages = lambda corner, current, pair: [0.6, 0.6]
    with pytest.raises(ValueError, match="does not fill 1.08 V"):
        design.stack_current("slow", 1.08, pair)


def test_core_stack_known_answer(table):
    stack, devices = table
    design = sizing.Design(synthetic_fits(), stack, devices)
    phit = acm.thermal_voltage(-40.0)
    terms, margin = design.core_stack("slow", 1.08)

    tail = devices["tail"]["current"] * 1e-6
    length_n = design.pair_length
    length_p = devices["pair_pmos"]["length"]
    level_n = tail / 2 / (ISH["nmos"] * SLOW_ISH * design.widths["pair_nmos"] / length_n)
    level_p = tail / 2 / (ISH["pmos"] * SLOW_ISH * design.widths["pair_pmos"] / length_p)
    assert level_n == pytest.approx(devices["pair_nmos"]["inversion"] / SLOW_ISH, rel=0.01)
    assert terms[0] == pytest.approx(acm.vgs(level_n, 1.25, VT0["nmos"][kit.LENGTHS.index(length_n)] + SLOW_SHIFT, phit))
    assert terms[1] == pytest.approx(acm.vgs(level_p, 1.25, VT0["pmos"][kit.LENGTHS.index(length_p)] + SLOW_SHIFT, phit))
    level = devices["tail"]["inversion"] / SLOW_ISH
    assert terms[2] == pytest.approx(phit * (np.sqrt(1 + level) + 3), rel=0.01)
    switch = devices["power_switch"]["resistance"]
    assert terms[3] == pytest.approx(tail * switch / SLOW_ISH * 1.2 / 1.08, rel=0.01)
    assert margin == pytest.approx(1.08 - sum(terms))


def test_amplifier_stack_known_answer(table):
    stack, devices = table
    design = sizing.Design(synthetic_fits(), stack, devices)
    terms, margin = design.amplifier_stack("tt", 1.2)
    level = devices["amplifier_input"]["inversion"]
    assert terms[0] == pytest.approx(0.275)
    assert terms[1] == pytest.approx(acm.vgs(level, 1.25, VT0["pmos"][4], acm.thermal_voltage(27.0)), abs=1e-3)
    assert margin == pytest.approx(1.2 - sum(terms))


def test_check_flags_stale_outputs(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "fit", synthetic_fits)
    output = tmp_path / "sizing.md"
    stored = tmp_path / "fit_tt.json"
    paths = ["--output", str(output), "--fixture", str(stored)]
    assert sizing.main(["--check", *paths]) == 1
    assert sizing.main(paths) == 0
    assert output.read_text().startswith(sizing.GENERATED)
    assert sizing.main(["--check", *paths]) == 0
    output.write_text(output.read_text().replace("vco_tail", "vco_tails", 1))
    assert sizing.main(["--check", *paths]) == 1
    assert sizing.main(paths) == 0
    stored.write_text(stored.read_text().replace('"pair_length": 0.3', '"pair_length": 0.5'))
    assert sizing.main(["--check", *paths]) == 1


def test_fixture_round_trip(tmp_path, table):
    stack, devices = table
    design = sizing.Design(synthetic_fits().rounded(), stack, devices)
    path = tmp_path / "fit_tt.json"
    path.write_text(sizing.fixture(design))
    fits, length = sizing.load_fixture(path)
    assert length == design.pair_length
    assert sizing.sizes(devices, fits, length) == design.sizes
    with pytest.raises(ValueError, match="no fit of sg13_lv_nmos at slow"):
        fits.get("nmos", "slow")


@pytest.mark.parametrize("old, new, error, message", [
    ('"generated_by": "python3 -m ctank.sizing"', '"generated_by": "hand"', ValueError, "not written by"),
    ('"pair_length": 0.3', '"pair_length": null', ValueError, "no pair length"),
    ('"kit": "ihp-sg13g2"', '"kit": "nokit"', ValueError, "nokit"),
    ('"vt0": [', '"vt0": [0.3, ', ValueError, "unequal length"),
    ('"vt0": [0.43,', '"vt0": [NaN,', ValueError, "NaN"),
    ('"cox": {', '"cox": {"xmos": 1, ', ValueError, "Cox for nmos and pmos"),
    ('"fits": {', '"fits": \n', ValueError, "not valid JSON"),
])
def test_garbled_fixture_is_rejected(tmp_path, table, old, new, error, message):
    stack, devices = table
    text = sizing.fixture(sizing.Design(synthetic_fits().rounded(), stack, devices))
    path = tmp_path / "fit_tt.json"
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(error, match=message):
        sizing.load_fixture(path)


def test_missing_fixture_is_rejected(tmp_path):
    with pytest.raises(RuntimeError, match="no stored fit"):
        sizing.load_fixture(tmp_path / "fit_tt.json")


@pytest.mark.kit
def test_kit_fit(tmp_path):
    fits = kit.fit(folder=tmp_path)
    for kind in kit.TYPES:
        for corner in kit.CORNERS:
            fit = fits.get(kind, corner.name)
            assert np.all((fit.n > 1.1) & (fit.n < 1.6))
            assert fit.vt0[0] > fit.vt0[-1]

            # the fitted model must give the simulated V_GS where the macro's devices sit
            vgs, drain = kit.currents(kind, tmp_path / f"dc_{kind}_{corner.name}.txt", kit.SWEEP_POINTS)
            for index, length in enumerate(kit.LENGTHS):
                for level in (2.0, 4.0, 16.0):
                    current = level * fit.ish[index] * kit.WIDTH / length
                    simulated = np.interp(np.log(current), np.log(drain[:, index]), vgs)
                    model = acm.vgs(level, fit.n[index], fit.vt0[index], fit.phit)
                    assert model == pytest.approx(simulated, abs=0.006)
    assert fits.get("nmos", "slow").vt0[0] > fits.get("nmos", "tt").vt0[0] > fits.get("nmos", "fast").vt0[0]
    assert fits.get("pmos", "tt").ish[3] < fits.get("nmos", "tt").ish[3] / 2

    stack, devices = sizing.load()
    design = sizing.Design(fits.rounded(), stack, devices)
    assert sizing.DOCUMENT.read_text() == sizing.render(design), "doc/sizing.md is stale: run python3 -m ctank.sizing"
    assert sizing.FIXTURE.read_text() == sizing.fixture(design), "ctank/fit_tt.json is stale: run python3 -m ctank.sizing"

