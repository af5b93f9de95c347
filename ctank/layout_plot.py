import argparse
import os
import sys
from pathlib import Path

from klayout import lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctank.layout_plot",
                                     description="Write a PNG of a GDS with the kit's layer colours.",
                                     allow_abbrev=False)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="width in pixels (default 900)")
    args = parser.parse_args(argv)

    if not Path(args.gds).is_file():
        print(f"ctank.layout_plot: error: {args.gds}: no such file", file=sys.stderr)
        return 1
    if not PROPERTIES.is_file():
        print(f"ctank.layout_plot: error: {PROPERTIES}: no such file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
