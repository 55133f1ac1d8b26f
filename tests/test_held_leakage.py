# ----------------------------------------------------------------------------
# test_held_leakage.py: a held leakage figure against a pinned DC point
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from evslice import characterise, spice
from evslice.libread import LibraryError, blocks

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "evslice.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS      = ROOT / "build" / "checks" / "held_leakage"
CELL      = "evs_div2_dynamic"
WHEN      = "!CK&!Q"
FLOATING  = "xm_x"                 # the closed master's stored node, floating while CK is low
BOUND     = 1.5                    # ratio either way that the two figures may differ by


def leakage(text, name, cell, when):
    """(picowatts, the group's comment) of the leakage_power group of cell whose when is given.

    The Liberty's text is read as it is written, since the method stands in
    a comment, which the Liberty reader leaves out.
    """
    cells = dict(blocks(text, "cell"))
    if cell not in cells:
        raise LibraryError(f"{name} has no cell {cell}")
    body = cells[cell]
    found = [group for group in re.findall(r"leakage_power \(\) \{(.*?)\}", body, re.S) if f'when : "{when}";' in group]
    if len(found) != 1:
        raise LibraryError(f"{name}: {cell} has {len(found)} leakage_power groups when {when}")
    value = re.search(r"value : (\S+);", found[0])
    comment = re.search(r"/\*(.*?)\*/", found[0], re.S)
    if not value or not comment:
        raise LibraryError(f"{name}: the leakage of {cell} when {when} lacks a value or its method")
    return float(value.group(1)), comment.group(1).strip()


def pinned(corner, folder):
    """Watts from every source with the floating node held at its level by a source of its own, left out of the sum."""
    plan = characterise.plans(ROOT / "signoff" / "evslice.toml")[CELL]
    when, inputs, nets = next(state for state in characterise.states(plan) if state[0] == WHEN)
    vdd = corner.vdd
    lines = [f"* {CELL} when {WHEN}, {FLOATING} pinned, {corner.name}", spice.header(corner),
             f'.include "{(EXTRACTED / f"{CELL}.spice").resolve()}"',
             f"xdut {' '.join(port.lower() for port in plan.ports)} {CELL}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             *(f"v{pin.lower()} {pin.lower()} 0 {level * vdd:.6g}" for pin, level in inputs.items()),
             f"vpin xdut.{FLOATING} 0 {nets['xdut.' + FLOATING] * vdd:.6g}",
             *(f".nodeset v({net.lower()})={level * vdd:.6g}" for net, level in nets.items()
               if net != "xdut." + FLOATING),
             ".option klu abstol=1e-12 vntol=1e-6 itl1=1000", ".control", "set noaskquit", "op",
             "let p = -(" + " + ".join([f"{vdd:.6g}*i(vvdd)"] + [f"{level * vdd:.6g}*i(v{pin.lower()})"
                                         for pin, level in inputs.items() if level]) + ")",
             'echo "pinned $&p"', "quit", ".endc", ".end"]
    (watts,), = spice.rows(spice.run("\n".join(lines) + "\n", folder, "pinned"), "pinned", 1, "pinned DC point")
    return watts


def test_held_figure_against_the_pinned_dc_point():
    path = ROOT / "lib" / "evslice_tt.lib"
    picowatts, comment = leakage(path.read_text(), path.name, CELL, WHEN)
    assert comment.startswith("held"), f"{CELL} when {WHEN} is no longer a held figure: {comment}"
    watts = pinned(spice.corner("tt", LIMITS), RUNS)
    print(f"{CELL} when {WHEN}: {picowatts:.4g} pW held, {watts * 1e12:.4g} pW with {FLOATING} pinned")
    assert 1 / BOUND <= picowatts * 1e-12 / watts <= BOUND


def test_missing_group_fails():
    text = "library (x) {\n  cell (c) {\n    leakage_power () {\n      when : \"A\";\n      value : 1;\n    }\n  }\n}\n"
    with pytest.raises(LibraryError, match="0 leakage_power groups when B"):
        leakage(text, "trial", "c", "B")
    with pytest.raises(LibraryError, match="lacks a value or its method"):
        leakage(text, "trial", "c", "A")
