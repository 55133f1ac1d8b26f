# ----------------------------------------------------------------------------
# test_min_period.py: dividers clocked at their Liberty minimum period
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from evslice import dividing, spice
from evslice.libread import Library, LibraryError

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "evslice.limits.toml"
CONFIG    = ROOT / "signoff" / "evslice.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS      = ROOT / "build" / "checks" / "min_period"
DIVIDERS  = ["evs_div2_tg", "evs_div2_c2mos", "evs_div2_dynamic"]
CORNERS   = ["tt", "ss"]
CYCLES    = 40
COUNTED   = 30
LOAD      = 5e-15            # on Q and on QB
EDGE      = 0.1              # clock edge, share of the period
EDGE_MOST = 30e-12


def starts(cell, config=CONFIG):
    """{net: volts as text}: the power-up nets that the sign-off configuration gives a divider."""
    entries = {entry.get("name"): entry for entry in tomllib.loads(Path(config).read_text()).get("cell", [])}
    start = entries.get(cell, {}).get("start")
    if not start:
        raise LibraryError(f"{config} gives {cell} no start entry")
    for net, level in start.items():
        if str(level).strip().lower() not in ("vdd", "0"):
            raise LibraryError(f"{config}: {cell} start {net} = {level!r} is not vdd or 0")
    return start


# ---- the run ---------------------------------------------------------------

def deck(cell, corner, period, netlist, start):
    edge = min(EDGE * period, EDGE_MOST)
    vdd = corner.vdd
    levels = {"vdd": vdd, "0": 0.0}
    high = period / 2 - edge
    return "\n".join([
        f"* {cell} at {period * 1e9:.6g} ns, {corner.name}",
        spice.header(corner),
        f'.include "{Path(netlist).resolve()}"',
        f"xdut ck ckb q qb vdd vss {cell}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"* complementary ideal clocks, rail to rail, edges {edge * 1e12:.4g} ps (a tenth of the period, at most 30 ps),",
        f"* CK high first, its falls centred on (k + 1/2) * {period * 1e9:.6g} ns",
        f"vck ck 0 pulse({vdd:g} 0 {period / 2 - edge / 2:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})",
        f"vckb ckb 0 pulse(0 {vdd:g} {period / 2 - edge / 2:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})",
        f"cq q 0 {LOAD:.6g}",
        f"cqb qb 0 {LOAD:.6g}",
        "* power-up nets of the sign-off configuration",
        *(f".ic v(xdut.{net.lower()})={levels[str(level).strip().lower()]:.6g}" for net, level in start.items()),
        spice.OPTIONS,
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {period / 200:.6g} {(CYCLES + 0.25) * period:.6g} 0 {period / 50:.6g}",
        "wrdata waves.txt v(q) v(qb)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def clocked(cell, corner_name, period, folder):
    """None when the extracted divider divides at period seconds, else the judge's reason."""
    corner = spice.corner(corner_name, LIMITS)
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise spice.SpiceError(f"{netlist} does not exist; run make extract first")
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    spice.run(deck(cell, corner, period, netlist, starts(cell)), folder, "clocked")
    times, q, qb = dividing.waves(folder / "waves.txt")
    return dividing.why_not(times, q, qb, period, corner.vdd, CYCLES, COUNTED)


# ---- the Liberty's minimum period divides ----------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DIVIDERS)
def test_divides_at_min_period(cell, corner):
    path = ROOT / "lib" / f"evslice_{corner}.lib"
    period = Library(path.read_text(), path.name).min_period(cell, "CK")
    reason = clocked(cell, corner, period, RUNS / corner / cell)
    print(f"{cell} at {corner}: min_period {period * 1e9:.4g} ns, " + (reason or "divides"))
    assert reason is None, f"{cell} at {corner} does not divide at its min_period {period * 1e9:.4g} ns: {reason}"


# ---- reading the period ----------------------------------------------------

HEAD = """library (x) {
  time_unit : "UNIT";
  cell (evs_div2_tg) {
    pin (CK) {
      direction : input;
      PERIOD
    }
  }
}
"""

GROUP = 'timing () {\n related_pin : "CK";\n timing_type : minimum_period;\n rise_constraint (scalar) {\n values ("0.25");\n }\n}\n'


def library(period, unit="1ns"):
    return Library(HEAD.replace("UNIT", unit).replace("PERIOD", period), "trial")


@pytest.mark.parametrize("text, unit, seconds", [
    ("min_period : 0.25;", "1ns", 0.25e-9),
    ("min_period : 250;", "1ps", 250e-12),
    ("min_period : 0.3 ;", "1 ns", 0.3e-9),
])
def test_reads_min_period(text, unit, seconds):
    assert library(text, unit).min_period("evs_div2_tg", "CK") == pytest.approx(seconds, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, unit, match", [
    ("", "1ns", "has no min_period"),
    (GROUP, "1ns", "minimum_period timing group"),
    ("min_period : 0.25;\n" + GROUP, "1ns", "minimum_period timing group"),
    ("min_period : fast;", "1ns", "'fast', not a number"),
    ("min_period : -0.2;", "1ns", "not a positive"),
    ("min_period : 0;", "1ns", "not a positive"),
    ("min_period : 0.25;", "1s", "time_unit"),
])
def test_missing_or_garbled_period_raises(text, unit, match):
    with pytest.raises(LibraryError, match=match):
        library(text, unit).min_period("evs_div2_tg", "CK")


def test_start_entries_read(tmp_path):
    assert starts("evs_div2_tg") == {"M": "vdd", "S": "0", "L": "vdd"}
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "evs_div2_tg"\nstart = {M = "1.2"}\n[[cell]]\nname = "evs_div2_c2mos"\n')
    with pytest.raises(LibraryError, match="not vdd or 0"):
        starts("evs_div2_tg", config)
    with pytest.raises(LibraryError, match="no start"):
        starts("evs_div2_c2mos", config)


@pytest.mark.parametrize("period, edge", [(0.2e-9, "20 ps"), (1e-9, "30 ps")])
def test_deck_states_edges_loads_and_start(period, edge):
    corner = spice.corner("tt", LIMITS)
    text = deck("evs_div2_tg", corner, period, EXTRACTED / "evs_div2_tg.spice", starts("evs_div2_tg"))
    assert f"edges {edge}" in text
    assert ".ic v(xdut.m)=1.2" in text and ".ic v(xdut.s)=0" in text
    assert "cq q 0 5e-15" in text and "cqb qb 0 5e-15" in text
    assert f"{(CYCLES + 0.25) * period:.6g} 0" in text
