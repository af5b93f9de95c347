import argparse
import os
import re
import sys
from pathlib import Path

from ctank import spice

SUPPLIES = ("VDD", "VSS")

# cell pins that may be left open; every other pin must be connected
OUTPUTS = frozenset({"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"})

TOKEN = re.compile(r"""
    \s+
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBdDhHoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.=])
""", re.VERBOSE)


class NetlistError(ValueError):
    pass


def kit_ports(text):
    """Port order of every subcircuit in a SPICE library, continuation lines joined."""
    ports = {}
    for line in spice.logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit line {line!r} has no name")
            ports[words[1]] = words[2:]
    return ports


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    out = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: unreadable text {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup:
            out.append((match.lastgroup, match.group(match.lastgroup)))
    return out


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise NetlistError(f"netlist ends early, expected {expected or 'more'}")
        kind, text = self.tokens[self.position]
        if expected is not None and text != expected:
            raise NetlistError(f"expected {expected!r}, found {text!r}")
        self.position += 1
        return kind, text

    def identifier(self):
        kind, text = self.take()
        if kind == "escaped":
            return text[1:]
        if kind != "name":
            raise NetlistError(f"expected a name, found {text!r}")
        return text

    def net(self):
        """One bit: a name, an escaped name or name[index]."""
        if self.position < len(self.tokens) and self.tokens[self.position][0] == "constant":
            raise NetlistError(f"constant {self.peek()} in a connection, where a tie cell belongs")
        name = self.identifier()
        if self.peek() == "[":
            self.take("[")
            _, index = self.take()
            if not index.isdigit():
                raise NetlistError(f"{name}: bit index {index!r}")
            self.take("]")
            name = f"{name}[{index}]"
        return name

    def skip_range(self):
        if self.peek() != "[":
            return 1
        self.take("[")
        _, high = self.take()
        self.take(":")
        _, low = self.take()
        self.take("]")
        if not (high.isdigit() and low.isdigit()):
            raise NetlistError(f"range [{high}:{low}]")
        return abs(int(high) - int(low)) + 1

    def names(self):
        names = [self.identifier()]
        while self.peek() == ",":
            self.take(",")
            names.append(self.identifier())
        self.take(";")
        return names

    def module(self):
        self.take("module")
        module = dict(name=self.identifier(), ports=[], directions={}, vectors=set(),
                      instances=[], aliases=[])
        self.take("(")
        if self.peek() != ")":
            module["ports"] = [self.identifier()]
            while self.peek() == ",":
                self.take(",")
                module["ports"].append(self.identifier())
        self.take(")")
        self.take(";")
        while self.peek() != "endmodule":
            word = self.peek()
            if word is None:
                raise NetlistError("no endmodule")
            if word in ("input", "output", "inout", "wire"):
                self.take()
                width = self.skip_range()
                for name in self.names():
                    if width > 1:
                        module["vectors"].add(name)
                    if word != "wire":
                        module["directions"][name] = word
            elif word == "assign":
                self.take()
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                module["aliases"].append((left, right))
            else:
                module["instances"].append(self.instance())
        self.take("endmodule")
        for name in module["directions"]:
            if name not in module["ports"]:
                raise NetlistError(f"{name} has a direction but is not a port")
        for port in module["ports"]:
            if port not in module["directions"]:
                raise NetlistError(f"port {port} has no direction")
            if port in module["vectors"]:
                raise NetlistError(f"port {port} is a vector")
        return module

    def instance(self):
        cell = self.identifier()
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek() != ")":
            if pins:
                self.take(",")
            self.take(".")
            pin = self.identifier()
            if pin in pins:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            self.take("(")
            pins[pin] = None if self.peek() == ")" else self.net()
            self.take(")")
        self.take(")")
        self.take(";")
        return dict(cell=cell, name=name, pins=pins)


def parse(text):
    parser = Parser(text)
    modules = []
    while parser.peek() is not None:
        modules.append(parser.module())
    if len(modules) != 1:
        raise NetlistError(f"{len(modules)} modules, expected one flat module")
    return modules[0]


def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    # a node that starts with a digit could read as ground (0)
    return name if name[:1].isalpha() else "n" + name


def convert(verilog, library, subckt, ports):
    """Lines of a SPICE subcircuit for a flat gate-level module, with the kit's port order."""
    module = parse(verilog)
    if sorted(module["ports"]) != sorted(ports):
        raise NetlistError(f"module ports {module['ports']} differ from {ports}")

    # assign statements join nets, named by the port or else by the driver
    leader = {}

    def find(net):
        while leader.get(net, net) != net:
            net = leader[net]
        return net

    for left, right in module["aliases"]:
        left, right = find(left), find(right)
        if left in ports and right in ports and left != right:
            raise NetlistError(f"ports {left} and {right} are joined")
        if left != right:
            if left in ports:
                leader[right] = left
            else:
                leader[left] = right

    names = {}
    used = set(ports) | set(SUPPLIES)

    def node(net):
        net = find(net)
        if net in ports:
            return net
        if net in module["vectors"]:
            raise NetlistError(f"vector {net} connected without a bit select")
        if net not in names:
            base = spice_name(net)
            candidate, count = base, 1
            while candidate in used:
                candidate, count = f"{base}_{count}", count + 1
            names[net] = candidate
            used.add(candidate)
        return names[net]

    lines = [f".subckt {subckt} {' '.join(ports)} {' '.join(SUPPLIES)}"]
    labels = set()
    for instance in module["instances"]:
        cell, name, pins = instance["cell"], instance["name"], instance["pins"]
        if cell not in library:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE library")
        order = library[cell]
        if order[-2:] != list(SUPPLIES):
            raise NetlistError(f"{cell}: kit ports {order} do not end in {' '.join(SUPPLIES)}")
        extra = set(pins) - set(order) - set(SUPPLIES)
        if extra:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(extra))}")
        nodes = []
        for pin in order[:-2]:
            if pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif pin in OUTPUTS:
                nodes.append(node(f"{name}.{pin}.open"))
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is left open")
        label = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        if label in labels:
            raise NetlistError(f"instance name {label} appears twice")
        labels.add(label)
        lines.append(f"X{label} {' '.join(nodes)} {' '.join(SUPPLIES)} {cell}")
    lines.append(f".ends {subckt}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ctank.seq_netlist",
        description="Turn a flat gate-level Verilog netlist on the sg13g2 standard cells into a "
                    "SPICE subcircuit of the kit's cells.",
        allow_abbrev=False)
    parser.add_argument("verilog", help="gate-level netlist from yosys or OpenROAD")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--subckt", default="vco_seq_cells", help="subcircuit name")
    parser.add_argument("--ports", default="PD CLK READY", help="signal ports in order")
    parser.add_argument("--library", help="kit SPICE library (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        if args.library:
            library = Path(args.library)
        elif os.environ.get("PDK_ROOT"):
            library = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
                       / "sg13g2_stdcell.spice")
        else:
            raise NetlistError("PDK_ROOT is not set and no --library given")
        for path in (Path(args.verilog), library):
            if not path.is_file():
                raise NetlistError(f"{path}: no such file")
        lines = convert(Path(args.verilog).read_text(), kit_ports(library.read_text()),
                        args.subckt, args.ports.split())
    except NetlistError as error:
        print(f"ctank.seq_netlist: error: {error}", file=sys.stderr)
        return 1
    text = [f"* generated by python3 -m ctank.seq_netlist from {args.verilog}; do not edit",
            f".include {library.resolve()}", ""] + lines
    Path(args.output).write_text("\n".join(text) + "\n")
    print(f"wrote {args.output}: {len(lines) - 2} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
