# ----------------------------------------------------------------------------
# array.py: rows of identical tiles with clock spine and hops
# ----------------------------------------------------------------------------
#
# A tile is the slice plus its spine segments, its hops and its vias. Every
# tile of an array is the same drawing moved by whole slice widths. In an
# alternating array the odd tiles take their clocks from the other spine
# track, so the repeating unit is a pair of tiles, master and slave.

import klayout.db as db

from . import layers, template
from .devices import Painter, stamp
from .rules import value


class ArrayError(ValueError):
    pass


def check(slice_, count, alternate=False):
    if not isinstance(count, int) or count < 1:
        raise ArrayError(f"an array needs at least one tile, not {count!r}")
    if alternate and count % 2:
        raise ArrayError(f"an alternating array repeats a pair of tiles, so {count} tiles cannot make one")
    if slice_.width <= 0 or slice_.width % template.PITCH:
        raise ArrayError(f"{slice_.name} is {slice_.width / 1000:g} um wide, which is not on the "
                         f"{template.PITCH / 1000:g} um pitch, so its tiles cannot abut")


def tile(slice_, swapped=False):
    """The slice with its spine segments, hops and vias, in a layout of its own; no labels or pin marks.

    A swapped tile lands its CK column on the CKB track and its CKB column on the CK track.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(f"{slice_.name}__tile")
    stamp(layout, cell, slice_.draw, 0)
    paint = Painter(layout, cell)
    width, half = slice_.width, template.TRACK_WIDTH // 2
    reach = value("Vn.a") // 2 + value("Mn.c1")
    shortest = -(-value("Mn.d") // template.TRACK_WIDTH)

    # spine
    paint.box("Metal3", 0, template.SPINE_CK - half, width, template.SPINE_CK + half)
    paint.box("Metal3", 0, template.SPINE_CKB - half, width, template.SPINE_CKB + half)
    ck, ckb = (template.SPINE_CKB, template.SPINE_CK) if swapped else (template.SPINE_CK, template.SPINE_CKB)
    paint.via2(slice_.ck_x, ck)
    paint.via2(slice_.ckb_x, ckb)

    # hops: from the left edge to the input, from the output to the right edge
    hop = template.HOP_Q
    paint.box("Metal3", 0, hop - half, max(slice_.hop_in + reach, shortest), hop + half)
    paint.box("Metal3", min(slice_.hop_out - reach, width - shortest), hop - half, width, hop + half)
    paint.via2(slice_.hop_in, hop)
    paint.via2(slice_.hop_out, hop)
    return layout, cell


def pair(slice_):
    """A master tile and a slave tile beside it, in a layout of their own."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(f"{slice_.name}__pair")
    for n, swapped in enumerate((False, True)):
        source_layout, source = tile(slice_, swapped)
        for index in source_layout.layer_indexes():
            target = cell.shapes(layout.layer(source_layout.get_info(index)))
            for shape in source.shapes(index).each():
                target.insert(shape, db.Trans(n * slice_.width, 0))
    return layout, cell


def draw(layout, cell, slice_, count, alternate=False):
    """count tiles of slice_ side by side in cell, with the array's ports labelled.

    With alternate, tiles 0, 2, 4, ... take CK from the CK track and tiles
    1, 3, 5, ... from the CKB track.
    """
    check(slice_, count, alternate)
    source_layout, source = pair(slice_) if alternate else tile(slice_)
    units, step = (count // 2, 2 * slice_.width) if alternate else (count, slice_.width)
    for index in source_layout.layer_indexes():
        target = cell.shapes(layout.layer(source_layout.get_info(index)))
        for n in range(units):
            move = db.Trans(n * step, 0)
            for shape in source.shapes(index).each():
                target.insert(shape, move)

    # ports
    width, half, hop = count * slice_.width, template.TRACK_WIDTH // 2, template.HOP_Q
    boundary = layout.layer(*layers.gds(layers.BOUNDARY))
    cell.shapes(boundary).clear()
    cell.shapes(boundary).insert(db.Box(0, 0, width, template.HEIGHT))
    paint = Painter(layout, cell)
    edge = 2 * half
    paint.pin("Metal3", slice_.input, 0, hop - half, edge, hop + half)
    paint.pin("Metal3", slice_.output, width - edge, hop - half, width, hop + half)
    paint.pin("Metal3", "CK", 0, template.SPINE_CK - half, edge, template.SPINE_CK + half)
    paint.pin("Metal3", "CKB", 0, template.SPINE_CKB - half, edge, template.SPINE_CKB + half)
    rail = template.RAIL_WIDTH // 2
    paint.box("Metal1.pin", 0, -rail, width, rail)
    paint.box("Metal1.pin", 0, template.HEIGHT - rail, width, template.HEIGHT + rail)
    text = layout.layer(*layers.gds("Metal1.text"))
    cell.shapes(text).insert(db.Text("VSS", width // 2, 0))
    cell.shapes(text).insert(db.Text("VDD", width // 2, template.HEIGHT))
    return paint
