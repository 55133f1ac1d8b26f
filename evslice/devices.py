# ----------------------------------------------------------------------------
# devices.py: MOS rows, contacts, vias and wires on the slice template
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from . import layers, rules, template
from .rules import value


class LayoutError(ValueError):
    pass


def on_grid(*numbers):
    for number in numbers:
        if number % value("grid"):
            raise LayoutError(f"{number / 1000:g} um is off the {value('grid')} nm grid")


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int


@dataclass
class Diffusion:
    x: int
    net: str
    contacted: bool = True


@dataclass
class Gate:
    x: int
    net: str
    length: int = template.LENGTH


LABELS = ("Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text", "Metal3.pin", "Metal3.text")


def stamp(layout, cell, draw, x):
    """Draw a slice in a scratch layout and copy it into cell at x, without its labels and pin marks."""
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    source = scratch.create_cell("scratch")
    draw(scratch, source)
    dropped = {layers.gds(name) for name in LABELS}
    move = db.Trans(x, 0)
    for index in scratch.layer_indexes():
        info = scratch.get_info(index)
        if (info.layer, info.datatype) in dropped:
            continue
        target = cell.shapes(layout.layer(info))
        for shape in source.shapes(index).each():
            target.insert(shape, move)


@dataclass
class Painter:
    """Draws on one cell of a layout; coordinates in nm."""
    layout: db.Layout
    cell: db.Cell
    devices: list = field(default_factory=list)

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        on_grid(x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*layers.gds(name))).insert(db.Box(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        on_grid(x, y)
        self.cell.shapes(self.layout.layer(*layers.gds(f"{metal}.text"))).insert(db.Text(text, x, y))

    def pin(self, metal, text, x1, y1, x2, y2):
        """A pin shape with its label at the centre, over drawn metal."""
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        self.label(metal, text, (x1 + x2) // 2 // 5 * 5, (y1 + y2) // 2 // 5 * 5)

    # ---- wires -------------------------------------------------------------

    def wire(self, name, width, *points):
        """A Manhattan wire through points, width centred on the path, square ends."""
        half = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"wire step ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            self.box(name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def rail_stubs(self, x):
        """Metal1 from the source columns at x to both rails."""
        width = value("M1.a")
        self.wire("Metal1", width, (x, template.RAIL_STUB_N[0]), (x, template.RAIL_STUB_N[1]))
        self.wire("Metal1", width, (x, template.RAIL_STUB_P[0]), (x, template.RAIL_STUB_P[1]))

    def drain_strip(self, x):
        """Metal1 joining the NMOS and PMOS drain columns at x."""
        self.wire("Metal1", value("M1.a"), (x, template.DRAIN_STRIP[0]), (x, template.DRAIN_STRIP[1]))

    def pin_column(self, text, x, extent):
        """A Metal1 pin centred on x over extent (template.PIN_LOW or PIN_FULL)."""
        self.pin("Metal1", text, x - template.PIN_HALF, extent[0], x + template.PIN_HALF, extent[1])

    # ---- cuts --------------------------------------------------------------

    def cut(self, name, x, y, size):
        self.box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via1(self, x, y, vertical=True):
        """Via1 with its Metal1 and Metal2 landings; the endcaps run along the given axis."""
        size = value("V1.a")
        self.cut("Via1", x, y, size)
        self._landing("Metal1", x, y, size, value("V1.c"), value("V1.c1"), vertical)
        self._landing("Metal2", x, y, size, value("Mn.c"), value("Mn.c1"), vertical)

    def gate_landing(self, x, y):
        """Metal1 over a poly contact with Via1, grown upward to the least Metal1 area."""
        half = value("V1.a") // 2 + value("V1.c")
        length = -(-value("M1.d") // (2 * half) // value("grid")) * value("grid")
        bottom = y - value("V1.a") // 2 - value("V1.c1")
        self.box("Metal1", x - half, bottom, x + half, bottom + length)

    def landing(self, x, y):
        """Via1 from a Metal1 strip to a Metal2 pad long enough for the least Metal2 area."""
        self.via1(x, y)
        length = -(-value("Mn.d") // value("Mn.a"))
        half = -(-length // (2 * value("grid"))) * value("grid")
        self.box("Metal2", x - value("Mn.a") // 2, y - half, x + value("Mn.a") // 2, y + half)

    def clock_stub(self, x):
        """Metal2 of a clock pin at x, under both spine tracks; returns its box."""
        half = value("Mn.a") // 2
        stub = (x - half, template.CLOCK_STUB[0], x + half, template.CLOCK_STUB[1])
        self.box("Metal2", *stub)
        return stub

    def via2(self, x, y, lower_vertical=True, upper_vertical=False):
        """Via2 with its Metal2 and Metal3 landings, each with endcaps along its own axis."""
        size = value("Vn.a")
        self.cut("Via2", x, y, size)
        self._landing("Metal2", x, y, size, value("Vn.c"), value("Vn.c1"), lower_vertical)
        self._landing("Metal3", x, y, size, value("Mn.c"), value("Mn.c1"), upper_vertical)

    def _landing(self, metal, x, y, size, side, end, vertical):
        across, along = size // 2 + side, size // 2 + end
        if metal != "Metal1":
            across = max(across, value("Mn.a") // 2)
        if vertical:
            self.box(metal, x - across, y - along, x + across, y + along)
        else:
            self.box(metal, x - along, y - across, x + along, y + across)

    # ---- gates -------------------------------------------------------------

    def poly(self, x, bottom, top, length=template.LENGTH):
        self.box("GatPoly", x - length // 2, bottom, x + length // 2, top)

    def poly_contact(self, x, y, via=False):
        """A contact on a poly pad at (x, y); with via, also Via1 to Metal2."""
        size, pad = value("Cnt.a"), value("Cnt.a") // 2 + value("Cnt.d")
        self.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.cut("Cont", x, y, size)
        if via:
            self.via1(x, y)
        else:
            end = size // 2 + value("M1.c1")
            self.box("Metal1", x - size // 2, y - end, x + size // 2, y + end)

    # ---- diffusion ---------------------------------------------------------

    def contact_column(self, x, bottom, top):
        """Contacts up an Activ strip from bottom to top, under a Metal1 strip; returns the strip."""
        size, space, inset = value("Cnt.a"), value("Cnt.b"), value("Cnt.c")
        room = top - bottom - 2 * inset
        count = (room + space) // (size + space)
        if count < 1:
            raise LayoutError(f"Activ from {bottom} to {top} nm holds no contact")
        used = count * size + (count - 1) * space
        start = bottom + inset + (room - used) // 2 // 5 * 5
        for n in range(count):
            y = start + n * (size + space)
            self.box("Cont", x - size // 2, y, x + size // 2, y + size)
        end = value("M1.c1")
        strip = (x - size // 2, start - end, x + size // 2, start + used + end)
        self.box("Metal1", *strip)
        return strip

    def mos_row(self, kind, bottom, width, items, bulk, prefix):
        """One Activ island of MOS devices sharing diffusion.

        items run from left to right, starting and ending with a Diffusion,
        with a Diffusion on each side of every Gate. Two Diffusions in a row
        are two contact columns on one node. Records a Device for each gate.
        """
        if not items or not isinstance(items[0], Diffusion) or not isinstance(items[-1], Diffusion):
            raise LayoutError("a MOS row starts and ends with a diffusion")
        for left, right in zip(items, items[1:]):
            if isinstance(left, Gate) and isinstance(right, Gate):
                raise LayoutError(f"gates at x = {left.x} and {right.x} nm have no diffusion between them")
            if isinstance(left, Diffusion) and isinstance(right, Diffusion) and left.net != right.net:
                raise LayoutError(f"contacts at x = {left.x} and {right.x} nm share a diffusion but not a net")
        if [item.x for item in items] != sorted(item.x for item in items):
            raise LayoutError("a MOS row's items must run from left to right")
        if width < value("Act.a"):
            raise LayoutError(f"W = {width / 1000:g} um is below the least Activ width")
        top = bottom + width
        reach = value("Cnt.a") // 2 + value("Cnt.c")
        self.box("Activ", items[0].x - reach, bottom, items[-1].x + reach, top)
        model = template.NMOS if kind == "n" else template.PMOS
        for n, gate in enumerate(items):
            if not isinstance(gate, Gate):
                continue
            left, right = items[n - 1], items[n + 1]
            for side in (left, right):
                if side.contacted:
                    gap = abs(gate.x - side.x) - gate.length // 2 - value("Cnt.a") // 2
                    if gap < value("Cnt.f"):
                        raise LayoutError(f"contact at x = {side.x} nm lies {gap} nm from the gate at {gate.x} nm")
            self.devices.append(Device(f"{prefix}{len(self.devices) + 1}", model, right.net, gate.net,
                                       left.net, bulk, width, gate.length))
        gates = [item for item in items if isinstance(item, Gate)]
        for left, right in zip(gates, gates[1:]):
            if right.x - left.x - (left.length + right.length) // 2 < value("Gat.b"):
                raise LayoutError(f"gates at x = {left.x} and {right.x} nm are closer than the least poly space")
        for item in items:
            if isinstance(item, Diffusion) and item.contacted:
                self.contact_column(item.x, bottom, top)
        return top
