# ----------------------------------------------------------------------------
# build.py: draws every slice into build/gds
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import cells, library, template
from .layers import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.build", description="Draw evslice slices to GDS.")
    parser.add_argument("cells", nargs="*", help="slices to draw (default: all)")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--list", action="store_true", help="print the cell names and draw nothing")
    parser.add_argument("--rows", action="store_true", help="with --list: only the row cells")
    parser.add_argument("--drivers", action="store_true", help="with --list: only the row cells that drive clocks")
    args = parser.parse_args(argv)
    if args.drivers:
        names = sorted(cell.name for cell in cells.rows() if cell.drive)
    else:
        names = args.cells or (sorted(library.rows()) if args.rows else library.names())
    if args.list:
        print(" ".join(names))
        return 0
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        try:
            layout, top = library.build(name)
        except KeyError as error:
            print(f"build: {error.args[0]}", file=sys.stderr)
            return 1
        except (KitError, ValueError) as error:
            print(f"build: {error}", file=sys.stderr)
            return 1
        faults = template.faults(layout, top)
        if faults:
            print(f"build: {name} departs from the slice template: " + "; ".join(faults), file=sys.stderr)
            return 1
        path = out / f"{name}.gds"
        layout.write(str(path))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
