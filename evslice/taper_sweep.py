# ----------------------------------------------------------------------------
# taper_sweep.py: tapered buffers and an inverter for the datasheet
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import taper, template
from .layers import KitError

OUT      = Path("build/taper")
TAPERS   = (2, 2.5, 3, 3.5, 4, 5, 6)
FIRST    = 0.5            # um, first stage of each swept buffer
INVERTER = 2.2            # um, NMOS of the one-stage buffer that gives Cd over Cg


def label(ratio):
    """k2, k2p5: the taper in a cell name."""
    whole, _, part = f"{ratio:g}".partition(".")
    return f"k{whole}" + (f"p{part}" if part else "")


def cells():
    """{cell: (stages, taper, first)} of the sweep."""
    found = {f"{taper.NAME}_{label(ratio)}": (3, float(ratio), FIRST) for ratio in TAPERS}
    found[f"{taper.NAME}_inv"] = (1, 1.0, INVERTER)
    return found


def write(name, stages, ratio, first, out):
    """Draw one buffer to out/gds/NAME.gds and its schematic to out/cdl/NAME.cdl."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    taper.draw(layout, cell, stages, ratio, first)
    faults = template.faults(layout, cell)
    if faults:
        raise taper.TaperError(f"{name} departs from the slice template: " + "; ".join(faults))
    for folder in ("gds", "cdl"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "gds" / f"{name}.gds"))
    (out / "cdl" / f"{name}.cdl").write_text(taper.schematic(name, stages, ratio, first))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.taper_sweep",
                                     description="Draw the taper sweep's buffers and write their schematics.")
    parser.add_argument("--out", default=str(OUT), help="folder that gets gds/ and cdl/")
    parser.add_argument("--list", action="store_true", help="print the cell names and draw nothing")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(cells()))
        return 0
    out = Path(args.out)
    for name, (stages, ratio, first) in cells().items():
        try:
            write(name, stages, ratio, first, out)
        except (KitError, ValueError, OSError) as error:
            print(f"taper_sweep: {error}", file=sys.stderr)
            return 1
        print(f"wrote {out}/gds/{name}.gds and {out}/cdl/{name}.cdl")
    return 0


if __name__ == "__main__":
    sys.exit(main())
