from pathlib import Path

import pytest

from ctank import kit, sizing
from ctank.simplify import NUMBER, SUFFIXES

NETLISTS = sizing.ROOT / "ip"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("w", "l", "ng", "as", "ad", "ps", "pd")
SCALES = {"as": 1e12, "ad": 1e12}
TOLERANCE = 0.01


def number(text):
    """SI value of a SPICE number, and half a unit of its last printed digit in the same scale."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"unparsed number {text!r}")
    mantissa, suffix = match.groups()
    scale = SUFFIXES[suffix] if suffix else 1.0
    digits = mantissa.split("e")[0]
    decimals = len(digits.split(".")[1]) if "." in digits else 0
    exponent = int(mantissa.split("e")[1]) if "e" in mantissa else 0
    return float(mantissa) * scale, 0.5 * 10.0 ** (exponent - decimals) * scale


def lines(path):
    """Logical lines of a SPICE file, with continuations joined and comments dropped."""
    joined = []
    for line_number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{line_number}: continuation without a line")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((line_number, text))
    return joined


def devices(path):
    """sg13_lv transistors of a netlist, keyed by (subcircuit, instance)."""
    found = {}
    block = None
    for line, text in lines(path):
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            block = words[1]
            continue
        if head == ".ends":
            block = None
            continue
        if not any(word.lower() in MODELS for word in words):
            continue
        where = f"{path}:{line}"
        if block is None or head[0] != "x":
            raise ValueError(f"{where}: transistor outside a subcircuit or not an X instance")
        positional = [word for word in words if "=" not in word]
        if len(positional) != 6 or positional[5].lower() not in MODELS:
            raise ValueError(f"{where}: expected X name d g s b model, got {text!r}")
        values = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                values[key.lower()] = value
        missing = [key for key in PARAMETERS if key not in values and key != "ng"]
        if missing:
            raise ValueError(f"{where}: {words[0]} lacks {', '.join(missing)}")
        sizes = {"ng": (number(values.get("ng", "1"))[0], 0.0)}
        for key in PARAMETERS[:2] + PARAMETERS[3:]:
            value, rounding = number(values[key])
            scale = SCALES.get(key, 1e6)
            sizes[key] = (value * scale, rounding * scale)
        key = (block, words[0].upper())
        if key in found:
            raise ValueError(f"{where}: {words[0]} is repeated in {block}")
        found[key] = {"type": positional[5].lower().removeprefix("sg13_lv_"), "sizes": sizes, "where": where}
    return found


def netlist_devices(folder=NETLISTS):
    found = {}
    paths = sorted(Path(folder).glob("*.sp"))
    if not paths:
        raise RuntimeError(f"no netlists in {folder}")
    for path in paths:
        for key, entry in devices(path).items():
            if key in found:
                raise ValueError(f"{key[0]} {key[1]} is in {found[key]['where']} and {entry['where']}")
            found[key] = entry
    return found


def expected(table, fits, pair_length):
    """Tool values of w, l, ng, as, ad, ps and pd for every listed instance."""
    values = {}
    for name, entry in sizing.sizes(table, fits, pair_length).items():
        device = table[name]
        sizes = dict(zip(PARAMETERS, (entry.width, entry.length, entry.fingers, *entry.junctions)))
        for instance in device["instances"]:
            values[(device["block"], instance.upper())] = {"type": device["type"], "group": name,
                                                           "sizes": sizes}
    return values


def mismatches(netlist, tool):
    """Every difference between the netlists and the tool, one line each."""
    problems = []
    for key in sorted(set(netlist) - set(tool)):
        problems.append(f"{netlist[key]['where']}: {key[1]} of {key[0]} is not in devices.toml")
    for key in sorted(set(tool) - set(netlist)):
        problems.append(f"{key[1]} of {key[0]} in group {tool[key]['group']} is not in the netlists")
    for key in sorted(set(netlist) & set(tool)):
        drawn, sized = netlist[key], tool[key]
        if drawn["type"] != sized["type"]:
            problems.append(f"{drawn['where']}: {key[1]} is {drawn['type']}, the table says {sized['type']}")
        for parameter in PARAMETERS:
            value, rounding = drawn["sizes"][parameter]
            target = sized["sizes"][parameter]
            if parameter == "ng":
                if value != target:
                    problems.append(f"{drawn['where']}: {key[1]} ng = {value:g}, the tool gives {target}")
            elif abs(value - target) > max(TOLERANCE * abs(target), rounding):
                problems.append(f"{drawn['where']}: {key[1]} {parameter} = {value:.4g}, "
                                f"the tool gives {target:.4g} (group {sized['group']})")
    return problems


@pytest.fixture(scope="module")
def tool():
    _, table = sizing.load()
    fits, pair_length = sizing.load_fixture()
    return expected(table, fits, pair_length)


def test_netlists_match_the_sizing_table(tool):
    problems = mismatches(netlist_devices(), tool)
    assert not problems, "\n".join(problems)


def test_fixture_says_it_is_generated():
    text = sizing.FIXTURE.read_text()
    assert text.splitlines()[1].strip() == f'"generated_by": "{sizing.COMMAND}",'


def test_number_known_answers():
    assert number("9.1p") == pytest.approx((9.1e-12, 0.05e-12))
    assert number("43u") == pytest.approx((43e-6, 0.5e-6))
    assert number("0.13u") == pytest.approx((0.13e-6, 0.005e-6))
    assert number("1.5e-6") == pytest.approx((1.5e-6, 0.05e-6))
    assert number("2meg") == pytest.approx((2e6, 0.5e6))
    with pytest.raises(ValueError, match="unparsed"):
        number("4uu")


PAIR = """* pair
.subckt vco_pair VT OUTP OUTN VSS
XM1 OUTP OUTN VSS VSS sg13_lv_nmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XM3 OUTP OUTN VT VT sg13_lv_pmos w=10u
+ l=0.2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
.ends vco_pair
"""


def known(width, length, count):
    junctions = kit.junctions(width, count)
    return dict(zip(PARAMETERS, (width, length, count, *junctions)))


@pytest.fixture
def pair_tool():
    return {("vco_pair", "XM1"): {"type": "nmos", "group": "n", "sizes": known(40.0, 0.2, 8)},
            ("vco_pair", "XM3"): {"type": "pmos", "group": "p", "sizes": known(10.0, 0.2, 2)}}


def test_matching_netlist_passes(tmp_path, pair_tool):
    path = tmp_path / "pair.sp"
    path.write_text(PAIR)
    found = devices(path)
    assert found[("vco_pair", "XM3")]["sizes"]["l"][0] == pytest.approx(0.2)
    assert found[("vco_pair", "XM1")]["sizes"]["as"][0] == pytest.approx(9.1)
    assert mismatches(found, pair_tool) == []


@pytest.mark.parametrize("old, new, message", [
    ("w=40u", "w=40.6u", "XM1 w = 40.6"),
    ("w=40u l=0.2u ng=8", "w=80u l=0.2u ng=8", "XM1 w = 80"),
    ("ng=8", "ng=9", "XM1 ng = 9"),
    ("ad=7.6p", "ad=7.7p", "XM1 ad = 7.7"),
    ("pd=43u", "pd=44u", "XM1 pd = 44"),
    ("l=0.2u ng=8", "l=0.4u ng=8", "XM1 l = 0.4"),
    ("sg13_lv_pmos", "sg13_lv_nmos", "XM3 is nmos"),
    ("XM1 OUTP", "XM9 OUTP", "XM9 of vco_pair is not in devices.toml"),
])
def test_wrong_netlist_is_caught(tmp_path, pair_tool, old, new, message):
    path = tmp_path / "pair.sp"
    path.write_text(PAIR.replace(old, new, 1))
    problems = mismatches(devices(path), pair_tool)
    assert any(message in problem for problem in problems), problems


def test_missing_netlist_device_is_caught(tmp_path, pair_tool):
    path = tmp_path / "pair.sp"
    path.write_text(PAIR.replace("XM3 OUTP OUTN VT VT sg13_lv_pmos w=10u\n+ l=0.2u ng=2 as=3.4p ad=1.9p "
                                 "ps=21.4u pd=10.8u\n", ""))
    assert mismatches(devices(path), pair_tool) == [
        "XM3 of vco_pair in group p is not in the netlists"]


@pytest.mark.parametrize("old, new, message", [
    (" pd=43u", "", "lacks pd"),
    ("as=9.1p", "as=9.1q", "unparsed"),
    ("XM1 OUTP OUTN VSS VSS", "XM1 OUTP OUTN VSS", "expected X name"),
    (".subckt vco_pair VT OUTP OUTN VSS\n", "", "outside a subcircuit"),
])
def test_garbled_netlist_is_rejected(tmp_path, old, new, message):
    path = tmp_path / "pair.sp"
    path.write_text(PAIR.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        devices(path)


def test_empty_folder_is_rejected(tmp_path):
    with pytest.raises(RuntimeError, match="no netlists"):
        netlist_devices(tmp_path)
