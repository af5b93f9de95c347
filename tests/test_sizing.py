import copy

import numpy as np
import pytest

from ctank import acm, kit, sizing

# V_T0 falls with L as in the kit's halo devices
VT0 = {"nmos": (0.43, 0.35, 0.31, 0.27, 0.24, 0.22, 0.21),
       "pmos": (0.44, 0.42, 0.35, 0.33, 0.32, 0.31, 0.31)}
ISH = {"nmos": 190e-9, "pmos": 50e-9}
SLOW_SHIFT = 0.08
SLOW_ISH = 0.7


def synthetic_fits():
    lengths = np.array(kit.LENGTHS)
    gates = np.linspace(0.9, 1.4, 51)
    fits = {}
    for kind in kit.TYPES:
        for corner in kit.CORNERS:
            shift = {"tt": 0.0, "slow": SLOW_SHIFT, "fast": -SLOW_SHIFT}[corner.name]
            scale = {"tt": 1.0, "slow": SLOW_ISH, "fast": 1 / SLOW_ISH}[corner.name]
            sheet = np.outer(lengths / 0.13, 2500.0 / gates / scale)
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
    assert sizing.fingers(100.0) == 10
    assert sizing.fingers(100.01) == 11


def test_wrong_kit_is_rejected():
    with pytest.raises(ValueError, match="nokit"):
        kit.fit("nokit")


def test_length_outside_fit_is_rejected():
    fit = synthetic_fits().get("nmos", "tt")
    with pytest.raises(ValueError, match="outside the fitted range"):
        fit.at(0.1)
    with pytest.raises(ValueError, match="outside the fitted range"):
        fit.at(5.0)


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
    path.write_text(text.replace("[stack]", "[stacks]"))
    with pytest.raises(ValueError, match="no \\[stack\\]"):
        sizing.load(path)
    path.write_text(text.replace("current = 1100.0\n", ""))
    with pytest.raises(ValueError, match="tail lacks current"):
        sizing.load(path)
    path.write_text(text.replace('tail = "tail"', 'tail = "tails"'))
    with pytest.raises(ValueError, match="tails"):
        sizing.load(path)


def test_pair_gets_longest_length_that_fits(table):
    stack, devices = table
    design = sizing.Design(synthetic_fits(), stack, devices)
    fitting = [row["length"] for row in design.candidates if row["fits"]]
    assert len(fitting) >= 2
    assert design.pair_length == max(fitting)
    assert not all(row["fits"] for row in design.candidates)

    reverse = dict(stack, pair_lengths=list(reversed(stack["pair_lengths"])))
    assert sizing.Design(synthetic_fits(), reverse, devices).pair_length == design.pair_length


def test_pair_without_enough_conductance_is_rejected(table):
    stack, devices = table
    lossy = dict(stack, tank_resistance=10.0)
    with pytest.raises(ValueError, match="no pair length"):
        sizing.Design(synthetic_fits(), lossy, devices)


def test_pair_current_must_be_half_the_tail(table):
    stack, devices = table
    devices = copy.deepcopy(devices)
    devices["tail"]["current"] = 2000.0
    with pytest.raises(ValueError, match="half the tail current"):
        sizing.Design(synthetic_fits(), stack, devices)


def test_core_stack_known_answer(table):
    stack, devices = table
    fits = synthetic_fits()
    design = sizing.Design(fits, stack, devices)
    length = design.pair_length
    index = kit.LENGTHS.index(length)
    phit = acm.thermal_voltage(-40.0)
    terms, margin = design.core_stack("slow", 1.08)

    level_n = 550e-6 / (ISH["nmos"] * SLOW_ISH * design.widths["pair_nmos"] / length)
    level_p = 550e-6 / (ISH["pmos"] * SLOW_ISH * design.widths["pair_pmos"] / length)
    assert level_n == pytest.approx(4 / SLOW_ISH, rel=0.01)
    assert terms[0] == pytest.approx(acm.vgs(level_n, 1.25, VT0["nmos"][index] + SLOW_SHIFT, phit))
    assert terms[1] == pytest.approx(acm.vgs(level_p, 1.25, VT0["pmos"][index] + SLOW_SHIFT, phit))
    assert terms[2] == pytest.approx(phit * (np.sqrt(1 + 16 / SLOW_ISH) + 3), rel=0.01)
    assert terms[3] == pytest.approx(1100e-6 * 20.0 / SLOW_ISH * 1.2 / 1.08, rel=0.01)
    assert margin == pytest.approx(1.08 - sum(terms))


def test_amplifier_stack_known_answer(table):
    stack, devices = table
    design = sizing.Design(synthetic_fits(), stack, devices)
    terms, margin = design.amplifier_stack("tt", 1.2)
    assert terms[0] == pytest.approx(0.275)
    assert terms[1] == pytest.approx(acm.vgs(2.0, 1.25, VT0["pmos"][4], acm.thermal_voltage(27.0)), abs=1e-3)
    assert margin == pytest.approx(1.2 - sum(terms))


def test_check_flags_a_stale_document(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "fit", synthetic_fits)
    output = tmp_path / "sizing.md"
    assert sizing.main(["--check", "--output", str(output)]) == 1
    assert sizing.main(["--output", str(output)]) == 0
    assert output.read_text().startswith(sizing.GENERATED)
    assert sizing.main(["--check", "--output", str(output)]) == 0
    output.write_text(output.read_text().replace("vco_tail", "vco_tails", 1))
    assert sizing.main(["--check", "--output", str(output)]) == 1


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
    text = sizing.render(sizing.Design(fits, stack, devices))
    assert sizing.DOCUMENT.read_text() == text, "doc/sizing.md is stale: run python3 -m ctank.sizing"

