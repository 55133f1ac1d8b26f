# ----------------------------------------------------------------------------
# template.py: slice template shared by every PCell
# ----------------------------------------------------------------------------
#
# All values in nm on the kit's 5 nm grid. Numbers match the kit's CoreSite
# row (sg13g2_inv_1), so slices abut kit cells.

from dataclasses import dataclass

import klayout.db as db

from . import layers, rules


class TemplateError(ValueError):
    pass


# ---- row -------------------------------------------------------------------

SITE          = "CoreSite"
HEIGHT        = 3780
PITCH         = 480
GRID          = rules.value("grid")

# ---- rails and wells -------------------------------------------------------

RAIL_WIDTH    = 440            # Metal1, centred on y = 0 (VSS) and y = HEIGHT (VDD)
NWELL         = (1750, 4170)
NWELL_PAST    = 240
PSD_PMOS      = (1760, 3600)
PSD_PTAP      = (-180, 180)
PSD_PAST      = 70
PTAP          = (-150, 150)    # Activ under VSS
NTAP          = (3630, 3930)   # Activ under VDD, in NWell
TAP_CONTACT   = 160            # first tap contact's left edge; then every PITCH

# ---- Metal3 kept free for the array PCells ---------------------------------

TRACK_WIDTH   = 200
SPINE_CK      = 1680
SPINE_CKB     = 2100
HOP_Q         = 2940
HOP_QB        = 840
CLOCK_STUB    = (1535, 2255)   # Metal2 of each clock pin: under both spine tracks, 0.144 um2
LOOP_TRACK    = 2520           # Metal3 of a divider's loop, between the spine and the Q hop

# A block's power grid drops via stacks on the rails with Metal2 145 nm
# either side of the rail's centre, and Metal2.e asks 240 nm beside them, so
# slice Metal2 keeps this far from each rail's centre.
RAIL_KEEPOUT_M2 = 385

# ---- devices ---------------------------------------------------------------

NMOS          = "sg13_lv_nmos"
PMOS          = "sg13_lv_pmos"
LENGTH        = 130

# ---- device rows inside the slice ------------------------------------------

NMOS_ROW      = (480, 1220)    # widest NMOS Activ the rows allow (pSD.j from the ptap's pSD)
PMOS_ROW      = (2160, 3280)   # widest PMOS Activ the rows allow
GATE_TRACK_N  = 1440           # poly contacts next to the NMOS row
GATE_TRACK_P  = 1940           # poly contacts next to the PMOS row
WIDTH_N       = NMOS_ROW[1] - NMOS_ROW[0]
WIDTH_P       = PMOS_ROW[1] - PMOS_ROW[0]

# ---- Metal1 shared by the slices -------------------------------------------

RAIL_STUB_N   = (0, 700)       # source column down to VSS
RAIL_STUB_P   = (2500, HEIGHT) # source column up to VDD
DRAIN_STRIP   = (1000, 2300)   # NMOS drain column up to the PMOS drain column
PIN_LOW       = (550, 1150)    # pin over the NMOS row
PIN_FULL      = (550, 3190)    # pin over both rows
PIN_HALF      = 80             # half a pin column's width


@dataclass(frozen=True)
class Frame:
    width: int
    rail_width: int = RAIL_WIDTH


def check_frame(frame):
    """Refuse a slice frame that the template does not allow."""
    if frame.width <= 0 or frame.width % PITCH:
        raise TemplateError(f"slice width {frame.width / 1000:g} um is not a whole number of "
                            f"{PITCH / 1000:g} um pitches")
    if frame.rail_width != RAIL_WIDTH:
        raise TemplateError(f"rail width {frame.rail_width / 1000:g} um differs from the template's "
                            f"{RAIL_WIDTH / 1000:g} um")
    return frame


def box(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layers.gds(name))).insert(db.Box(x1, y1, x2, y2))


def draw_frame(layout, cell, frame):
    """Rails, wells, implants, tap strips and boundary of one slice."""
    check_frame(frame)
    width, half = frame.width, frame.rail_width // 2

    # rails
    box(layout, cell, "Metal1", 0, -half, width, half)
    box(layout, cell, "Metal1", 0, HEIGHT - half, width, HEIGHT + half)
    box(layout, cell, "Metal1.pin", 0, -half, width, half)
    box(layout, cell, "Metal1.pin", 0, HEIGHT - half, width, HEIGHT + half)

    # wells and implants
    box(layout, cell, "NWell", -NWELL_PAST, NWELL[0], width + NWELL_PAST, NWELL[1])
    box(layout, cell, "pSD", -PSD_PAST, PSD_PMOS[0], width + PSD_PAST, PSD_PMOS[1])
    box(layout, cell, "pSD", -PSD_PAST, PSD_PTAP[0], width + PSD_PAST, PSD_PTAP[1])

    # tap strips
    box(layout, cell, "Activ", 0, PTAP[0], width, PTAP[1])
    box(layout, cell, "Activ", 0, NTAP[0], width, NTAP[1])
    size = rules.value("Cnt.a")
    for x in range(TAP_CONTACT, width - size + 1, PITCH):
        box(layout, cell, "Cont", x, -size // 2, x + size, size // 2)
        box(layout, cell, "Cont", x, HEIGHT - size // 2, x + size, HEIGHT + size // 2)

    # labels and outline
    layer = layout.layer(*layers.gds("Metal1.text"))
    cell.shapes(layer).insert(db.Text("VSS", width // 2, 0))
    cell.shapes(layer).insert(db.Text("VDD", width // 2, HEIGHT))
    box(layout, cell, layers.BOUNDARY, 0, 0, width, HEIGHT)


# ---- reading a drawn slice back --------------------------------------------

def region(layout, cell, name):
    index = layout.find_layer(*layers.gds(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def expected(width):
    half = RAIL_WIDTH // 2
    return {
        "vss_rail": ("Metal1", db.Box(0, -half, width, half)),
        "vdd_rail": ("Metal1", db.Box(0, HEIGHT - half, width, HEIGHT + half)),
        "nwell":    ("NWell", db.Box(-NWELL_PAST, NWELL[0], width + NWELL_PAST, NWELL[1])),
        "psd_pmos": ("pSD", db.Box(-PSD_PAST, PSD_PMOS[0], width + PSD_PAST, PSD_PMOS[1])),
        "psd_ptap": ("pSD", db.Box(-PSD_PAST, PSD_PTAP[0], width + PSD_PAST, PSD_PTAP[1])),
        "ptap":     ("Activ", db.Box(0, PTAP[0], width, PTAP[1])),
        "ntap":     ("Activ", db.Box(0, NTAP[0], width, NTAP[1])),
    }


def full_width(drawn, box):
    """The parts of drawn that span the whole width of box, as one bounding box per band."""
    inside = drawn & db.Region(box.enlarged(0, 2 * HEIGHT))
    shrunk = inside.sized(-(box.width() // 2 - 1), 0, 2)
    return [polygon.bbox().enlarged(box.width() // 2 - 1, 0) for polygon in shrunk.each()]


def faults(layout, cell):
    """Where a drawn slice departs from the template: a list of sentences."""
    lines = []
    bound = region(layout, cell, layers.BOUNDARY).bbox()
    width = bound.width()
    if bound.empty() or width % PITCH or bound != db.Box(0, 0, width, HEIGHT):
        lines.append(f"the boundary {bound} is not {HEIGHT / 1000:g} um high and a whole number of "
                     f"{PITCH / 1000:g} um pitches wide from the origin")
        return lines
    for item, (name, wanted) in expected(width).items():
        if item.endswith("rail"):
            # strips to the devices widen a rail locally, so only its full-width band counts
            bands = [band for band in full_width(region(layout, cell, name), wanted) if band.overlaps(wanted)]
            found = bands[0] if len(bands) == 1 else None
        else:
            pieces = [polygon for polygon in region(layout, cell, name).each() if polygon.bbox().overlaps(wanted)]
            found = pieces[0].bbox() if len(pieces) == 1 and pieces[0].is_box() else None
        if found is None or found != wanted:
            lines.append(f"{item} on {name} is {found if found else 'missing'}; the template wants {wanted}")
    return lines
