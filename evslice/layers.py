# ----------------------------------------------------------------------------
# layers.py: kit layer names mapped to GDS numbers
# ----------------------------------------------------------------------------

import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_path(*parts, kit=KIT):
    path = pdk_root().joinpath(kit, *parts)
    if not path.exists():
        raise KitError(f"{path} does not exist; is {kit} installed under PDK_ROOT?")
    return path


def layer_properties(kit=KIT):
    return kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp", kit=kit)


@lru_cache(maxsize=None)
def table(kit=KIT):
    """{'Metal1.drawing': (8, 0), ...} from the kit's KLayout layer properties."""
    text = layer_properties(kit).read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            found[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not found:
        raise KitError(f"{layer_properties(kit)} holds no layer with a GDS number")
    return found


def gds(name, kit=KIT):
    """GDS (layer, datatype) of a kit layer such as 'Metal1' or 'Metal1.pin'."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return table(kit)[key]
    except KeyError:
        raise KitError(f"the kit's layer table has no {key}") from None


# ---- layers the slices draw ------------------------------------------------

DRAWN = ["Activ", "GatPoly", "Cont", "NWell", "pSD", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
PINS = {"Metal1": ("Metal1.pin", "Metal1.text"), "Metal2": ("Metal2.pin", "Metal2.text"),
        "Metal3": ("Metal3.pin", "Metal3.text")}
BOUNDARY = "prBoundary.boundary"
