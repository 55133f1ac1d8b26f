# ----------------------------------------------------------------------------
# test_block.py: our instances survive the flow as the netlist names them
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from evslice import blocktiming, cells

ROOT    = Path(__file__).resolve().parents[1]
ODB     = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "evs_block" / "base" / "6_final.odb"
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


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_taper_delay_agrees_with_the_liberty(corner):
    """u_ck_taper's delay in the block within 10% of its Liberty into the four CK pins alone, edge by edge."""
    report, library = timing(corner)
    loads = [pin.pin for pin in report.pins if pin.clock == "ck_n" and pin.pin.endswith("/CK")]
    assert len(loads) == 4
    load = sum(library.pin_number(report.cells[pin.rpartition("/")[0]], "CK", "capacitance") for pin in loads)
    slew = max(pin.rise_slew for pin in report.pins if pin.pin == "u_ck_taper/A")
    (_, _, group), = library.timings("evs_clkbuf_taper", "Y")
    row = {row[0]: row for row in blocktiming.clock_table(report, library)}["u_ck_taper"]
    assert row[6] == pytest.approx(library.table(group, "cell_rise", corner).at(slew=slew, load=load), rel=0.10)
    assert row[7] == pytest.approx(library.table(group, "cell_fall", corner).at(slew=slew, load=load), rel=0.10)
