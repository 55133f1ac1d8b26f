# ----------------------------------------------------------------------------
# cells/__init__.py: the description that every tool reads
# ----------------------------------------------------------------------------

import importlib
from dataclasses import dataclass, field

KINDS      = ("combinational", "latch", "flip-flop", "clock gate", "oscillator", "physical")
DIRECTIONS = ("input", "output", "inout")
ROLES      = ("data", "clock", "complementary clock", "select", "enable", "output", "supply")

# one module a cell, in the order of the library
MODULES = ["latch_tg", "latch_c2mos", "latch_dynamic", "div2_tg", "div2_c2mos", "div2_dynamic", "clkbuf_taper",
           "clkmux2", "clkgate",
           "arrays"]


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    role: str


@dataclass(frozen=True)
class Kit:
    """The kit cell compared, and the arc of it that matches ours."""
    cell: str
    related: str           # its pin the arc starts from
    arc: str               # that arc's timing_type
    output: str


@dataclass(frozen=True)
class Tiling:
    """Metal2 landings of the array PCell's vias: spine tracks and hops."""
    ck_x: int
    ckb_x: int
    hop_in: int
    hop_out: int


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    pins: tuple
    function: dict                     # output: Liberty function of the inputs or of IQ and IQN
    draw: object                       # draw(layout, cell, **params)
    width: int                         # nm, with the default parameters
    state: dict = field(default_factory=dict)    # Liberty state group: {"group": ..., attribute: value}
    kit: tuple = ()
    params: dict = field(default_factory=dict)   # PCell parameters and their defaults
    tiling: Tiling = None
    parts: tuple = ()                  # cells it is built from
    row: bool = True
    structure: tuple = ()              # an array: (slice, tiles, alternating clocks)
    family: str = ""                   # latch type, in figure names
    dynamic: bool = False              # holds its state on a gate node, so it has a lowest frequency
    drive: bool = False                # a clock driver, characterised into loads past one spine track

    def __post_init__(self):
        if self.kind not in KINDS:
            raise CellError(f"{self.name}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        for pin in self.pins:
            if pin.direction not in DIRECTIONS or pin.role not in ROLES:
                raise CellError(f"{self.name} {pin.name}: {pin.direction!r} {pin.role!r} is not a known direction "
                                "and role")
        names = [pin.name for pin in self.pins]
        if len(set(names)) != len(names):
            raise CellError(f"{self.name}: a pin is named twice in {names}")
        unknown = [output for output in self.function if output not in self.outputs]
        if unknown:
            raise CellError(f"{self.name}: a function is given for {', '.join(unknown)}, which is no output")

    @property
    def ports(self):
        return tuple(pin.name for pin in self.pins)

    @property
    def inputs(self):
        return tuple(pin.name for pin in self.pins if pin.direction == "input")

    @property
    def outputs(self):
        return tuple(pin.name for pin in self.pins if pin.direction == "output")

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise CellError(f"{self.name} has no pin {name}")

    def role(self, role):
        """The input pins of a role, in order."""
        return tuple(pin.name for pin in self.pins if pin.role == role and pin.direction == "input")

    @property
    def inverting(self):
        """Whether the first output shows the inverse of the stored or passed value."""
        if self.parts:
            return self.parts[0].inverting
        text = self.function[self.outputs[0]].replace(" ", "")
        return text.startswith("!") or text == "IQN"


# ---- pins used by several cells --------------------------------------------

SUPPLIES = (Pin("VDD", "inout", "supply"), Pin("VSS", "inout", "supply"))


def clocks():
    return (Pin("CK", "input", "clock"), Pin("CKB", "input", "complementary clock"))


# ---- the catalog -----------------------------------------------------------

_catalog = None


def catalog():
    """{name: Cell} of every cell and structure, in the library's order."""
    global _catalog
    if _catalog is None:
        found = {}
        for module in MODULES:
            for cell in getattr(importlib.import_module(f"{__name__}.{module}"), "CELLS", ()):
                if cell.name in found:
                    raise CellError(f"{cell.name} is described twice")
                found[cell.name] = cell
        _catalog = found
    return _catalog


def find(name):
    found = catalog()
    if name not in found:
        raise KeyError(f"evslice has no cell named {name}; it has {', '.join(sorted(found))}")
    return found[name]


def rows():
    return [cell for cell in catalog().values() if cell.row]


def of_kind(*kinds):
    return [cell for cell in catalog().values() if cell.kind in kinds]
