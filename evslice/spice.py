# ----------------------------------------------------------------------------
# spice.py: ngspice decks, runs and their printed rows
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .layers import kit_path


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(limits="signoff/evslice.limits.toml"):
    """The corners the locked limits state, in their order."""
    path = Path(limits)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path} is not readable TOML: {error}") from None
    found = []
    for entry in entries:
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: a [[corner]] lacks name, process, vdd or temp: {entry}") from None
    if not found:
        raise SpiceError(f"{path} states no [[corner]]")
    return found


def corner(name, limits="signoff/evslice.limits.toml"):
    for one in corners(limits):
        if one.name == name:
            return one
    raise SpiceError(f"{limits} has no corner named {name}")


def header(corner):
    """Device models, temperature and supply of a corner."""
    folder = kit_path("libs.tech", "ngspice", "models")
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}",
                "RES": f"res_{corner.res}", "CAP": f"cap_{corner.cap}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


# ngspice's charge tolerance is too coarse for femtofarads; the same settings as the sign-off's own runs
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
                    r"Too (few|many) parameters|could not find a valid modelname", re.M)


# the last line of each run's log, which evslice/ledger.py reads
LEDGER = "evslice: ngspice ran"


def run(deck, folder, name, init=True):
    """Run one deck with ngspice in folder; returns its output. Any error raises SpiceError.

    With init, the kit's .spiceinit is copied beside the deck; without, the
    start-up file that the environment names is used, as under signoff.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        text = kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
        (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    start = time.monotonic()
    output, code, cpu = execute(path)
    wall = time.monotonic() - start
    (folder / f"{name}.log").write_text(output + f"\n{LEDGER} {wall:.3f} s wall, {cpu:.3f} s cpu, "
                                        f"{simulated(deck):.6g} s simulated\n")
    found = [line.strip() for line in output.splitlines() if ERRORS.search(line)]
    if code or found:
        raise SpiceError(f"ngspice failed on {path}: " + ("; ".join(found[:3]) or f"exit code {code}"))
    return output


def execute(path):
    """(output, exit code, CPU seconds) of ngspice in batch mode on the deck at path, in its folder."""
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    process.stdout.close()
    # The process is reaped here rather than by Popen, for its own CPU time:
    # the children's times of os.times() are shared by every thread.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return output, process.returncode, usage.ru_utime + usage.ru_stime


# ---- simulated time of a deck ----------------------------------------------

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    """A SPICE number with its scale suffix (7.5n, 1meg, 2e-9)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise SpiceError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def simulated(deck):
    """Seconds of transient that a deck's .control block asks for, each foreach loop multiplying its body."""
    total, repeats, control = 0.0, [1], False
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".control":
            control = True
        elif words[0].lower() == ".endc":
            control = False
        elif control and words[0] == "foreach":
            if len(words) < 3:
                raise SpiceError(f"the loop '{line.strip()}' has no values")
            repeats.append(repeats[-1] * (len(words) - 2))
        elif control and words[0] == "end":
            if len(repeats) == 1:
                raise SpiceError("an 'end' closes no foreach loop")
            repeats.pop()
        elif control and words[0] == "tran":
            if len(words) < 3:
                raise SpiceError(f"the transient '{line.strip()}' gives no stop time")
            total += repeats[-1] * number(words[2])
    if len(repeats) != 1:
        raise SpiceError("a foreach loop is not closed")
    return total


def rows(text, tag, width, where="ngspice output"):
    """The numbers printed on lines that start with tag, each row exactly width numbers long."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise SpiceError(f"{where}: cannot read the row '{line.strip()}'") from None
        if len(numbers) != width:
            raise SpiceError(f"{where}: the row '{line.strip()}' has {len(numbers)} numbers, not {width}")
        found.append(numbers)
    return found


def columns(path, width, names="time and its waves"):
    """The columns of an ngspice wrdata file of width numbers a row, with or without a header line."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and lines[0].split()[0].lower() == "time":
        lines = lines[1:]
    found = tuple([] for _ in range(width))
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != width:
            raise SpiceError(f"{path}: row {number} holds {len(words)} columns, not {names}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}: cannot read row {number}, '{line.strip()[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}: row {number} holds a value that is not finite")
        for column, value in zip(found, values):
            column.append(value)
    if len(found[0]) < 2:
        raise SpiceError(f"{path} holds {len(found[0])} rows of samples, too few for a wave")
    return found
