# ----------------------------------------------------------------------------
# test_gate_pulse.py: the clock gate's high pulse width simulated again
# ----------------------------------------------------------------------------
#
# The sign-off finds no input sequence that shows the clock gate's high
# pulse (a high pulse leaves the gate as it found it), so it does not
# simulate the rise_constraint of min_pulse_width. Here the extracted gate
# takes a high pulse on CK of the Liberty's width at a 0.1 ns slew, in a
# deck written apart from the characteriser, and the characteriser's own
# judge must pass it 2% wider and fail it 10% narrower.

from pathlib import Path

import pytest

from evslice import spice
from evslice.characterise import judge_pulse
from evslice.libread import Library, LibraryError

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "evslice.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS      = ROOT / "build" / "checks" / "gate_pulse"
CELL      = "evs_clkgate"
SLEW      = 0.1e-9           # 20% to 80%, the middle of the width table
LOAD      = 0.5e-15          # the least delay table point
START     = 1e-9             # the pulse's rising 50% point
STOP      = 4e-9
PUSH_OUT  = 1.10


def width_of(library, cell=CELL):
    """Seconds: the rise_constraint of the clock's min_pulse_width at SLEW."""
    for related, kind, group in library.timings(cell, "CK"):
        if kind == "min_pulse_width":
            table = library.table(group, "rise_constraint", f"{cell} CK min_pulse_width")
            (slews,) = table.axes.values()
            if not any(abs(slew * library.time_scale() - SLEW) < 1e-15 for slew in slews):
                raise LibraryError(f"{cell} CK: the width table has no entry at {SLEW * 1e9:g} ns")
            return table.at(**{name: SLEW / library.time_scale() for name in table.axes}) * library.time_scale()
    raise LibraryError(f"{library.name}: {cell} CK has no min_pulse_width")


def clock(width, vdd):
    """PWL points of a high pulse whose 50% points are START and START + width, each edge a straight ramp of
    SLEW from 20% to 80%; a pulse narrower than its edge is a triangle through the same 50% points."""
    ramp = SLEW / 0.6
    rise, fall = START - ramp / 2, START + width + ramp / 2
    if width >= ramp:
        points = [(rise, 0), (rise + ramp, 1), (fall - ramp, 1), (fall, 0)]
    else:
        points = [(rise, 0), (START + width / 2, 0.5 + width / (2 * ramp)), (fall, 0)]
    return " ".join(f"{time:.9g} {share * vdd:.6g}" for time, share in [(0, 0)] + points)


def deck(corner, width, netlist, pushed=None):
    """The run of one pulse: it prints the delay from CK to GCK, or with pushed GCK at that time, then the
    highest and the last GCK."""
    half = corner.vdd / 2
    first = (f"meas tran first find v(gck) at={pushed * 1e9:.6g}n" if pushed else
             f"meas tran first trig v(ck) val={half:.6g} rise=1 targ v(gck) val={half:.6g} rise=1")
    return "\n".join([
        f"* {CELL}: one high pulse of {width * 1e12:.4g} ps on CK with EN high, {corner.name}",
        spice.header(corner),
        f'.include "{Path(netlist).resolve()}"',
        f"xdut ck en gck vdd vss {CELL}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "ven en 0 {vdd}",
        f"vck ck 0 pwl({clock(width, corner.vdd)})",
        f"cgck gck 0 {LOAD:.6g}",
        spice.OPTIONS,
        ".control",
        "set noaskquit",
        f"tran 2p {STOP * 1e9:g}n 0 20p",
        first,
        f"meas tran top max v(gck) from=0 to={STOP * 1e9:g}n",
        f"meas tran end find v(gck) at={STOP * 1e9:g}n",
        'echo "pulse $&first $&top $&end"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def run(corner, width, folder, pushed=None):
    """(the delay from CK to GCK or GCK at pushed, the highest GCK, the last GCK) of one pulse."""
    netlist = EXTRACTED / f"{CELL}.spice"
    if not netlist.is_file():
        raise spice.SpiceError(f"{netlist} does not exist; run make extract first")
    text = spice.run(deck(corner, width, netlist, pushed), folder, "pulse")
    (row,) = spice.rows(text, "pulse", 3, f"{CELL} pulse at {corner.name}")
    return row


def passes(corner, width, folder, baseline):
    """The characteriser's judge of a pulse, GCK read at the push-out of the delay with a long pulse."""
    return judge_pulse(corner.vdd, 1, *run(corner, width, folder, START + PUSH_OUT * baseline))


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_high_pulse_width_is_where_the_judge_turns(corner_name):
    corner = spice.corner(corner_name, LIMITS)
    path = ROOT / "lib" / f"evslice_{corner_name}.lib"
    width = width_of(Library(path.read_text(), path.name))
    baseline, top, end = run(corner, 2e-9, RUNS / corner_name / "long")
    assert top > 0.95 * corner.vdd and end < 0.05 * corner.vdd
    wide = passes(corner, 1.02 * width, RUNS / corner_name / "wide", baseline)
    narrow = passes(corner, 0.9 * width, RUNS / corner_name / "narrow", baseline)
    print(f"{CELL} at {corner_name}: width {width * 1e12:.4g} ps, delay with a long pulse {baseline * 1e12:.4g} ps")
    assert wide, f"a pulse of {1.02 * width * 1e12:.4g} ps does not pass whole at {corner_name}"
    assert not narrow, f"a pulse of {0.9 * width * 1e12:.4g} ps still passes whole at {corner_name}"


# ---- the deck's pulse -------------------------------------------------------

def crossings(text, vdd):
    values = [float(word) for word in text.split()]
    points = list(zip(values[0::2], (value / vdd for value in values[1::2])))
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            found.append(t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0))
    return found, max(share for _, share in points)


@pytest.mark.parametrize("width", [0.05e-9, 0.2e-9])
def test_pulse_crosses_half_at_its_ends(width):
    found, top = crossings(clock(width, 1.2), 1.2)
    assert found == pytest.approx([START, START + width], abs=1e-15) and top <= 1.0


@pytest.mark.parametrize("text, match", [("", "has no min_pulse_width"),
                                         ("min_pulse_width; rise_constraint (width_2) { values (\"0.1, 0.2\"); }",
                                          "no entry at 0.1 ns")])
def test_missing_width_fails(text, match):
    library = Library(LIBRARY.replace("GROUP", text and GROUP), "trial")
    with pytest.raises(LibraryError, match=match):
        width_of(library)


LIBRARY = """library (x) {
  time_unit : "1ns";
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.4");
  }
  cell (evs_clkgate) {
    pin (CK) {
      direction : input;
      GROUP
    }
  }
}
"""

GROUP = """timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.1, 0.2");
        }
      }"""
