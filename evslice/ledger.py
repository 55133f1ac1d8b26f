# ----------------------------------------------------------------------------
# ledger.py: the characteriser's ngspice runs, counted by stage
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .spice import LEDGER
from .tables import columns

# folder under a cell's run folder: the stage whose runs it holds
STAGES = {"delay": "delay tables", "constraints": "constraints", "pulse": "pulse width", "period": "period",
          "clock": "power", "statics": "statics"}
ORDER  = list(STAGES.values())
LINE   = re.compile(rf"{re.escape(LEDGER)} (\S+) s wall, (\S+) s cpu, (\S+) s simulated")


class LedgerError(RuntimeError):
    pass


@dataclass
class Entry:
    runs: int = 0
    simulated: float = 0.0     # s
    cpu: float = 0.0           # core-seconds
    wall: float = 0.0          # s

    def add(self, other):
        self.runs += other.runs
        self.simulated += other.simulated
        self.cpu += other.cpu
        self.wall += other.wall


def run_of(path):
    """The Entry of one ngspice log; LedgerError where its last ledger line is missing or garbled."""
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.startswith(LEDGER)]
    if len(lines) != 1:
        raise LedgerError(f"{path} holds {len(lines)} ledger lines, not one")
    found = LINE.fullmatch(lines[0].strip())
    if not found:
        raise LedgerError(f"{path}: '{lines[0].strip()}' is not a ledger line")
    try:
        wall, cpu, simulated = (float(value) for value in found.groups())
    except ValueError:
        raise LedgerError(f"{path}: '{lines[0].strip()}' holds a value that is not a number") from None
    if min(wall, cpu, simulated) < 0:
        raise LedgerError(f"{path}: '{lines[0].strip()}' holds a negative figure")
    return Entry(1, simulated, cpu, wall)


def read(folder):
    """{(cell, corner, stage): Entry} of folder/CORNER/CELL/STAGE/**/*.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LedgerError(f"{folder} is not a folder; run make char first")
    found = {}
    for log in sorted(folder.glob("*/*/**/*.log")):
        corner, cell, *inside = log.relative_to(folder).parts
        if len(inside) < 2 or inside[0] not in STAGES:
            raise LedgerError(f"{log} lies in no stage folder ({', '.join(STAGES)})")
        found.setdefault((cell, corner, STAGES[inside[0]]), Entry()).add(run_of(log))
    if not found:
        raise LedgerError(f"{folder} holds no ngspice log")
    return found


def table(found):
    """The ledger as text: each cell and corner by stage, then each stage over all cells."""
    rows = [["cell", "corner", "stage", "runs", "simulated ns", "core-s"]]
    for cell, corner in sorted({(cell, corner) for cell, corner, _ in found}):
        whole = Entry()
        for stage in ORDER:
            entry = found.get((cell, corner, stage))
            if entry:
                rows.append([cell, corner, stage, str(entry.runs), f"{entry.simulated * 1e9:.1f}", f"{entry.cpu:.1f}"])
                whole.add(entry)
        rows.append([cell, corner, "all", str(whole.runs), f"{whole.simulated * 1e9:.1f}", f"{whole.cpu:.1f}"])
    lines = ["ngspice runs of the characterisation, their simulated time and core-seconds", *columns(rows, 3), ""]

    rows, whole = [["stage", "runs", "simulated ns", "core-s", "share"]], Entry()
    for entry in found.values():
        whole.add(entry)
    for stage in ORDER:
        entry = Entry()
        for (_, _, named), one in found.items():
            if named == stage:
                entry.add(one)
        share = entry.cpu / whole.cpu if whole.cpu else 0.0
        rows.append([stage, str(entry.runs), f"{entry.simulated * 1e9:.1f}", f"{entry.cpu:.1f}", f"{share:.1%}"])
    rows.append(["all", str(whole.runs), f"{whole.simulated * 1e9:.1f}", f"{whole.cpu:.1f}", "100.0%"])
    lines += ["by stage, all cells and corners", *columns(rows, 1), "",
              f"ngspice took {whole.cpu / 60:.2f} core-minutes in {whole.runs} runs", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.ledger",
                                     description="Count the characteriser's ngspice runs by cell, corner and stage.")
    parser.add_argument("folder", nargs="?", default="build/char", help="the characteriser's --out folder")
    args = parser.parse_args(argv)
    try:
        text = table(read(args.folder))
    except (OSError, LedgerError) as error:
        print(f"ledger: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
