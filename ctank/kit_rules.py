import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH_UM = 20.0

# polygon sides of the circle that the tie reach is grown by; inscribed, so within 6 nm of 20 um
CIRCLE_SIDES = 128


@dataclass(frozen=True)
class WideRule:
    layer: str
    width: float
    run: float
    space: float


# space beside a wide line: wider than `width` and facing over more than `run`
WIDE_RULES = (
    WideRule("Metal1", 0.3, 1.0, 0.22),
    *(WideRule(f"Metal{index}", 0.39, 1.0, 0.24) for index in range(2, 6)),
    *(WideRule(f"Metal{index}", 10.0, 10.0, 0.6) for index in range(2, 6)),
    WideRule("TopMetal2", 5.0, 50.0, 5.0),
)


class LayoutError(ValueError):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})") from None

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def _circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latchup_violations(layout, cell, reach_um=LATCHUP_REACH_UM):
    """Pieces of N+ active outside an n-well that lie farther than the reach from every substrate tie."""
    active = region(layout, cell, "Activ")
    implant = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    n_plus = (active - implant) - well
    ties = (active & implant) - well

    far = n_plus - ties.minkowski_sum(_circle(reach_um / layout.dbu))
    far.merge()
    return far.count()


def wide_space_violations(layout, cell, rule):
    """Edge pairs closer than the rule's space where one side is a wide line over the rule's run."""
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return 0
    dbu = layout.dbu
    half = round(rule.width / 2 / dbu)

    # strictly wider than the rule's width: a line of exactly that width vanishes in the opening
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    wide_edges = metal.edges().inside_part(wide.sized(1))

    pairs = wide_edges.separation_check(
        metal.edges(), round(rule.space / dbu), False, db.Metrics.Projection, None,
        round(rule.run / dbu) + 1, None)
    return pairs.count()


def subcircuit_ports(path, name):
    """Ports of a subcircuit in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise LayoutError(f"{path}: no subcircuit {name}")


def unlabelled_ports(layout, cell, ports):
    """Ports with no text label anywhere in the top cell's own shapes."""
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    return [port for port in ports if port not in labels]


def check(layout, cell):
    figures = {"lu_b_violations": latchup_violations(layout, cell)}
    wide = 0
    for rule in WIDE_RULES:
        wide += wide_space_violations(layout, cell, rule)
    figures["wide_space_violations"] = wide
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ctank.kit_rules",
        description="Count violations of LU.b and of the wide-line spacing rules in a GDS.",
        allow_abbrev=False)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--netlist", help="netlist of the same cell, whose ports the layout must label")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        if args.netlist:
            missing = unlabelled_ports(layout, cell, subcircuit_ports(args.netlist, cell.name))
            if missing:
                raise LayoutError(f"{args.gds}: ports of the netlist with no label in {cell.name}: "
                                  + " ".join(missing))
        figures = check(layout, cell)
    except LayoutError as error:
        print(f"ctank.kit_rules: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
