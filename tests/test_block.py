# ----------------------------------------------------------------------------
# test_block.py: our instances survive the flow as the netlist names them
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from evslice import blocktiming, cells

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "evs_block" / "base"
ODB     = RESULTS / "6_final.odb"
SPEF    = RESULTS / "6_final.spef"
NETLIST = (ROOT / "block" / "evs_block.v").read_text()

LISTING = """
read_db {odb}
foreach instance [[ord::get_db_block] getInsts] {{
    puts "instance [$instance getName] [[$instance getMaster] getName]"
}}
"""


def netlist_instances():
    """{instance: cell} of the block's netlist."""
    return dict((instance, cell) for cell, instance in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", NETLIST, re.M)
                if cell != "module")


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """{instance: master} of the routed database."""
    if not ODB.is_file():
        pytest.fail(f"{ODB} is missing; run make block first")
    script = tmp_path_factory.mktemp("block") / "list.tcl"
    script.write_text(LISTING.format(odb=ODB))
    ran = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=300)
    assert ran.returncode == 0, ran.stderr[-2000:]
    found = dict(line.split()[1:3] for line in ran.stdout.splitlines() if line.startswith("instance "))
    assert found, "the routed database lists no instance"
    return found


def test_netlist_reads_its_instances():
    found = netlist_instances()
    assert found["u_ck_taper"] == "evs_clkbuf_taper" and found["u_q_latch"] == "sg13g2_buf_1"
    assert "evs_block" not in found


@pytest.mark.parametrize("cell", [cell.name for cell in cells.rows()])
def test_our_instances_leave_the_flow_as_they_entered(routed, cell):
    """The flow neither clones, renames nor resizes a cell of ours, the tapers on clock nets above all."""
    wanted = sorted(instance for instance, master in netlist_instances().items() if master == cell)
    assert wanted, f"the block's netlist holds no {cell}"
    assert sorted(instance for instance, master in routed.items() if master == cell) == wanted


def test_clock_select_and_gate_keep_their_names(routed):
    assert {instance: routed.get(instance) for instance in ("u_ck_mux", "u_ckb_mux", "u_clkgate")} == {
        "u_ck_mux": "evs_clkmux2", "u_ckb_mux": "evs_clkmux2", "u_clkgate": "evs_clkgate"}


def test_clock_drivers_drive_two_clock_tracks(routed):
    ours = cells.catalog()
    drivers = [instance for instance, master in routed.items() if master in ours and ours[master].drive]
    assert sorted(drivers) == ["u_ck_taper", "u_ckb_taper"]


# ---- CK against CKB by hand ------------------------------------------------

def timing(corner):
    """The routed block's timing report and our Liberty at a corner."""
    path = ROOT / "build" / "block" / f"timing_{corner}.txt"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make block-timing first")
    return (blocktiming.read(path.read_text(), path.name),
            blocktiming.Library((ROOT / "lib" / f"evslice_{corner}.lib").read_text(), corner))


def liberty_skew(library, corner, slew):
    """Q's rise less QB's fall of u_div_tg from the Liberty, into the pins of u_div_c2mos alone, ns."""
    load = {pin: library.pin_number("evs_div2_c2mos", pin, "capacitance") for pin in ("CK", "CKB")}

    def delay(output, kind, pin):
        (_, _, group), = [timing for timing in library.timings("evs_div2_tg", output) if timing[0] == "CK"]
        return library.table(group, kind, corner).at(slew=slew, load=load[pin])

    return delay("Q", "cell_rise", "CK") - delay("QB", "cell_fall", "CKB")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_divider_pair_skew_agrees_with_the_liberty(corner):
    """The routed block's skew at u_div_c2mos within 15% of the Liberty's own difference, wire left out."""
    report, library = timing(corner)
    found = {row[0]: row for row in blocktiming.skews(report)}["u_div_c2mos"]
    slew = max(pin.fall_slew for pin in report.pins if pin.pin == "u_div_tg/CK")
    assert found[3] == pytest.approx(liberty_skew(library, corner, slew), rel=0.15)


# ---- clock cells against the Liberty ---------------------------------------

def parasitics():
    """{net: (wire capacitance in pF, [instance/pin it drives])} of the routed block's SPEF."""
    if not SPEF.is_file():
        pytest.fail(f"{SPEF} is missing; run make block first")
    spef = SPEF.read_text()
    # the SPEF leaves pin capacitance out, so the Liberty's is added to it
    assert '"PIN_CAP NONE"' in spef and re.search(r"^\*C_UNIT 1 PF$", spef, re.M), "the SPEF's units are not read"
    names = dict(re.findall(r"^(\*\d+) (\S+)$", spef.split("*NAME_MAP", 1)[1].split("*D_NET", 1)[0], re.M))
    found = {}
    for net, total, body in re.findall(r"^\*D_NET (\S+) (\S+)\n(.*?)^\*END$", spef, re.M | re.S):
        loads = [f"{names.get(instance, instance)}/{pin}"
                 for instance, pin in re.findall(r"^\*I (\S+):(\S+) I\b", body.split("*CAP")[0], re.M)]
        found[names.get(net, net)] = (float(total), sorted(loads))
    assert found, "the SPEF holds no net"
    return found


def liberty_delays(library, corner, cell, source, output, rise_slew, fall_slew, load):
    """(rise, fall) delay of an inverting arc from the Liberty, each output edge from the opposite input edge, ns."""
    (_, _, group), = [timing for timing in library.timings(cell, output) if timing[0] == source]
    return (library.table(group, "cell_rise", corner).at(slew=fall_slew, load=load),
            library.table(group, "cell_fall", corner).at(slew=rise_slew, load=load))


def agree(found, wanted):
    """Each edge within 10% of the Liberty, and nearer its own edge than the other, so a swap is seen."""
    for edge, (delay, own, other) in enumerate(zip(found, wanted, reversed(wanted))):
        assert delay == pytest.approx(own, rel=0.10), ("rise", "fall")[edge]
        assert abs(delay - own) < abs(delay - other), ("rise", "fall")[edge]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("taper, net, pin", [("u_ck_taper", "ck_row", "CK"), ("u_ckb_taper", "ckb_row", "CKB")])
def test_taper_delay_agrees_with_the_liberty(corner, taper, net, pin):
    """A taper's delay in the block within 10% of its Liberty, edge by edge, at the slew the mux hands its A, into
    the four clock pins of its track and the track's wire."""
    report, library = timing(corner)
    pins = {line.pin: line for line in report.pins if line.clock}
    clock = pins[f"{taper}/Y"].clock
    loads = sorted(line.pin for line in pins.values() if line.clock == clock and line.name == pin)
    wire, driven = parasitics()[net]
    assert len(loads) == 4 and driven == loads
    load = wire + sum(library.pin_number(report.cells[name.rpartition("/")[0]], pin, "capacitance") for name in loads)
    into = pins[f"{taper}/A"]
    assert into.sense == "negative" and pins[f"{taper}/Y"].sense == "positive"
    row = {row[0]: row for row in blocktiming.clock_table(report, library)}[taper]
    agree(row[6:8], liberty_delays(library, corner, "evs_clkbuf_taper", "A", "Y", into.rise_slew, into.fall_slew, load))


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("mux, net, taper", [("u_ck_mux", "ck_mux", "u_ck_taper"), ("u_ckb_mux", "ckb_mux", "u_ckb_taper")])
def test_mux_delay_agrees_with_the_liberty(corner, mux, net, taper):
    """A mux's delay from A0 to X in the block within 10% of its Liberty, edge by edge, into its taper's A and the
    wire between them."""
    report, library = timing(corner)
    wire, driven = parasitics()[net]
    assert driven == [f"{taper}/A"]
    load = wire + library.pin_number("evs_clkbuf_taper", "A", "capacitance")
    into = {line.pin: line for line in report.pins}[f"{mux}/A0"]
    assert into.clock in ("ck", "ck_n") and into.sense == "positive"
    row = {row[0]: row for row in blocktiming.clock_table(report, library)}[mux]
    agree(row[6:8], liberty_delays(library, corner, "evs_clkmux2", "A0", "X", into.rise_slew, into.fall_slew, load))
