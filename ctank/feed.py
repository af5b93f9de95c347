"""Inductance and loss of the coil's feed lines from the floorplan's geometry.

Self and mutual inductance of straight conductors after Grover, "Inductance Calculations"
(rectangular bar; parallel filaments), and the one-dimensional skin effect of a strip that
carries current on both faces.
"""
import argparse
import math
import sys
from pathlib import Path

from ctank.simplify import NetlistError, value
from ctank.spice import logical_lines

MU0 = 4e-7 * math.pi

# the floorplan's runs: TopMetal2, 100 um long, 10 um wide at a 40 um pitch, the straps' pitch
LENGTH = 100e-6
WIDTH = 10e-6
PITCH = 40e-6
THICKNESS = 3.0e-6
SHEET_MAX = 14.5e-3
FREQUENCY = 2.44e9


def self_inductance(length, width, thickness):
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.5
                                           + 0.2235 * (width + thickness) / length)


def mutual_inductance(length, distance):
    ratio = length / distance
    return MU0 * length / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                           - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def skin_factor(sheet, thickness, frequency):
    """AC over DC resistance of a strip whose current flows in both faces."""
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    half = thickness / (2 * depth)
    return half / (1 - math.exp(-half))


def feed_lines(length=LENGTH, width=WIDTH, pitch=PITCH, thickness=THICKNESS, sheet=SHEET_MAX,
               frequency=FREQUENCY):
    own = self_inductance(length, width, thickness)
    mutual = mutual_inductance(length, pitch)
    resistance = sheet * length / width * skin_factor(sheet, thickness, frequency)
    return {"inductance": own, "coupling": mutual / own, "loop": 2 * (own - mutual),
            "resistance": resistance}


def netlist_values(path):
    """L1, K1 and R1 of the vco_feed subcircuit in a netlist file."""
    found = {}
    inside = False
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "vco_feed"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        name = words[0].upper()
        if inside and name in ("L1", "L2", "R1", "R2") and len(words) >= 4:
            found[name] = value(words[3])
        elif inside and name == "K1" and len(words) >= 4:
            found[name] = float(words[3])
    missing = [name for name in ("L1", "L2", "K1", "R1", "R2") if name not in found]
    if missing:
        raise NetlistError(f"{path}: vco_feed lacks {', '.join(missing)}")
    if found["L1"] != found["L2"] or found["R1"] != found["R2"]:
        raise NetlistError(f"{path}: vco_feed's two runs differ")
    return {"inductance": found["L1"], "coupling": found["K1"],
            "loop": 2 * found["L1"] * (1 - found["K1"]), "resistance": found["R1"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctank.feed")
    parser.add_argument("--netlist", default="ip/vco_feed.sp")
    options = parser.parse_args(argv)
    computed = feed_lines()
    given = netlist_values(options.netlist)
    for key, unit, scale in (("inductance", "pH", 1e12), ("coupling", "", 1), ("loop", "pH", 1e12),
                             ("resistance", "ohm", 1)):
        print(f"{key}: {computed[key] * scale:.4g} {unit} from the geometry, "
              f"{given[key] * scale:.4g} {unit} in {options.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
