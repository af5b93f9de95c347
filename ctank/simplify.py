import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rhigh", "rppd")
SUMMED = ("w", "as", "ad", "ps", "pd")
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


# couplings under 1 fF are lumped to ground at both ends. Magic gives about 1,600 wire
# capacitors for the core, most of them far below a femtofarad, and with each of them in the
# time-step control a transient ran five times slower than with them lumped
COUPLING_FLOOR = 1e-15


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unparsed number {text!r}")
    mantissa, suffix = match.groups()
    return float(mantissa) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def _parameters(name, words):
    """key=value words of a device line, with w and l required."""
    parameters = {}
    for word in words:
        key, separator, text = word.partition("=")
        if not separator:
            raise NetlistError(f"{name}: parameter {word!r} has no value")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{name}: no {key}")
    return parameters


def _transistor(words):
    name, drain, gate, source, body, model = words[:6]
    return dict(name=name, drain=drain, gate=gate, source=source, body=body, model=model,
                parameters=_parameters(name, words[6:]))


def lump(lines, ground, floor=COUPLING_FLOOR):
    """Wire capacitors to ground merged into one a net, and couplings under the floor lumped
    to ground at both ends; the lines come back in their order with the capacitors at the end
    of the subcircuit."""
    to_ground = defaultdict(float)
    couplings = defaultdict(float)
    out = []
    count = 0
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "C":
            if len(words) != 4:
                raise NetlistError(f"capacitor line {line!r} is not 'name a b value'")
            first, second, farads = words[1], words[2], value(words[3])
            if first == second:
                continue
            if ground in (first, second):
                to_ground[second if first == ground else first] += farads
            elif farads < floor:
                to_ground[first] += farads
                to_ground[second] += farads
            else:
                couplings[tuple(sorted((first, second)))] += farads
            continue
        if words and words[0].lower() == ".ends":
            for net, farads in sorted(to_ground.items()):
                out.append(f"Cg{count} {net} {ground} {farads:.6g}")
                count += 1
            for (first, second), farads in sorted(couplings.items()):
                out.append(f"Cc{count} {first} {second} {farads:.6g}")
                count += 1
        out.append(line)
    return out


def merge(lines):
    """The lines of a flat netlist with parallel fingers of one transistor merged into one
    device of summed width and junctions and as many fingers."""
    out = []
    groups = {}
    order = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        words = line.split()
        if len(words) < 6 or words[0][0].upper() != "X" or words[5].lower() not in MODELS:
            out.append(line)
            continue
        device = _transistor(words)
        ends = sorted((device["drain"], device["source"]))
        key = (device["model"].lower(), device["gate"], device["body"], *ends, value(device["parameters"]["l"]))
        swapped = device["drain"] != ends[0]
        if key not in groups:
            groups[key] = dict(first=device, totals={name: 0.0 for name in SUMMED}, fingers=0)
            order.append(key)
            out.append(key)
        group = groups[key]
        parameters = device["parameters"]
        for name in SUMMED:
            source = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(name, name) if swapped else name
            group["totals"][name] += value(parameters.get(source, "0"))
        group["fingers"] += int(value(parameters.get("ng", "1")))

    merged = []
    for entry in out:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        group = groups[entry]
        first = group["first"]
        drain, source = entry[3], entry[4]
        totals = group["totals"]
        extra = [f"{key}={text}" for key, text in first["parameters"].items()
                 if key not in SUMMED + ("l", "ng")]
        merged.append(" ".join([first["name"], drain, first["gate"], source, first["body"], first["model"],
                                f"w={totals['w'] * 1e6:.6g}u", f"l={first['parameters']['l']}",
                                f"ng={group['fingers']}",
                                f"as={totals['as'] * 1e12:.6g}p", f"ad={totals['ad'] * 1e12:.6g}p",
                                f"ps={totals['ps'] * 1e6:.6g}u", f"pd={totals['pd'] * 1e6:.6g}u", *extra]))
    return merged, len(order)


def _resistor(words):
    if len(words) < 5 or words[0][0].upper() != "X" or words[4].lower() not in RESISTORS:
        return None
    return dict(name=words[0], ends=[words[1], words[2]], body=words[3], model=words[4],
                parameters=_parameters(words[0], words[5:]))


def join_segments(lines):
    """Series segments of one poly resistor joined into one: two resistors of the same model,
    width and body that alone meet at an inner net become one of their summed length. The
    capacitors of the inner net move to one of the outer ends."""
    ports = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports.update(words[2:])

    segments = {}
    users = defaultdict(set)
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].upper() in "C*." or words[0].startswith("Rfloat"):
            continue
        resistor = _resistor(words)
        if resistor is not None:
            resistor["lines"] = [index]
            segments[index] = resistor
            for net in resistor["ends"]:
                users[net].add(index)
            continue
        for word in words[1:]:
            if "=" in word:
                break
            users[word].add(("device", index))

    moved = {}
    for net in sorted(users):
        if net in ports or len(users[net]) != 2 or not all(user in segments for user in users[net]):
            continue
        keep, drop = sorted(users[net])
        first, second = segments[keep], segments[drop]
        if (first["model"], first["body"]) != (second["model"], second["body"]):
            continue
        if value(first["parameters"]["w"]) != value(second["parameters"]["w"]):
            continue
        outer = [end for end in first["ends"] if end != net] + [end for end in second["ends"] if end != net]
        if len(outer) != 2 or outer[0] == outer[1]:
            continue
        length = value(first["parameters"]["l"]) + value(second["parameters"]["l"])
        first["ends"] = outer
        first["parameters"]["l"] = f"{length * 1e6:.6g}u"
        first["lines"] += second["lines"]
        del segments[drop]
        for end in second["ends"]:
            users[end].discard(drop)
            if end != net:
                users[end].add(keep)
        users[net] = set()
        moved[net] = outer[0]

    written = {}
    for key, resistor in segments.items():
        for index in resistor["lines"]:
            written[index] = key
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if index in written:
            key = written[index]
            if index != key:
                continue
            resistor = segments[key]
            parameters = " ".join(f"{name}={text}" for name, text in resistor["parameters"].items())
            out.append(f"{resistor['name']} {resistor['ends'][0]} {resistor['ends'][1]} "
                       f"{resistor['body']} {resistor['model']} {parameters}")
            continue
        if words and words[0][0].upper() == "C" and len(words) == 4:
            ends = [words[1], words[2]]
            for position, net in enumerate(ends):
                while net in moved:
                    net = moved[net]
                ends[position] = net
            out.append(f"{words[0]} {ends[0]} {ends[1]} {words[3]}")
            continue
        if words and words[0].startswith("Rfloat") and len(words) > 1 and words[1] in moved:
            continue
        out.append(line)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ctank.simplify",
        description="Merge the parallel fingers of an extracted netlist's transistors and lump "
                    "its small wire couplings to ground.",
        allow_abbrev=False)
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("--ground", default="VSS", help="ground net (default VSS)")
    args = parser.parse_args(argv)

    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        lines = path.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{path}: no subcircuit")
        merged, count = merge(lines)
        merged = lump(join_segments(merged), args.ground)
    except NetlistError as error:
        print(f"ctank.simplify: error: {error}", file=sys.stderr)
        return 1
    text = [f"* generated by python3 -m ctank.simplify from {args.netlist}; do not edit"] + merged
    Path(args.output).write_text("\n".join(text) + "\n")
    print(f"wrote {args.output}: {count} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
