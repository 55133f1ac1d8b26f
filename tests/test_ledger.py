# ----------------------------------------------------------------------------
# test_ledger.py: ngspice runs counted by cell, corner and stage
# ----------------------------------------------------------------------------

import re
import resource

import pytest

from evslice import ledger, spice
from evslice.ledger import LedgerError
from evslice.spice import SpiceError


def log(folder, relative, wall, cpu, simulated):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"ngspice output\n{spice.LEDGER} {wall} s wall, {cpu} s cpu, {simulated} s simulated\n")


# ---- simulated time of a deck ----------------------------------------------

@pytest.mark.parametrize("text, seconds", [("7.5n", 7.5e-9), ("2e-9", 2e-9), ("1.5NS", 1.5e-9), ("3meg", 3e6),
                                           ("10p", 1e-11), (".5u", 0.5e-6), ("4", 4.0)])
def test_spice_numbers(text, seconds):
    assert spice.number(text) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n5", "fast", "1.2.3n"])
def test_garbled_number_fails(text):
    with pytest.raises(SpiceError, match="is not a SPICE number"):
        spice.number(text)


def test_simulated_time_by_hand():
    # 8 x 7 points of 7.5 ns, then one 2 ns run; the .tran before .control is not run by batch control
    deck = ("* trial\n.tran 1n 99n\n.control\nforeach s 1 2 3 4 5 6 7 8\nforeach c 1 2 3 4 5 6 7\n"
            "reset\ntran 0.0375n 7.5n 0 0.375n\nend\nend\ntran 10p 2n\nop\nquit\n.endc\n.end\n")
    assert spice.simulated(deck) == pytest.approx(56 * 7.5e-9 + 2e-9, rel=1e-12)


@pytest.mark.parametrize("deck, match", [
    (".control\nforeach s 1 2\ntran 1n 5n\n.endc\n", "not closed"),
    (".control\ntran 1n 5n\nend\n.endc\n", "closes no foreach"),
    (".control\nforeach s\nend\n.endc\n", "has no values"),
    (".control\ntran 1n\n.endc\n", "gives no stop time"),
    (".control\ntran 1n soon\n.endc\n", "'soon' is not a SPICE number"),
])
def test_garbled_deck_fails(deck, match):
    with pytest.raises(SpiceError, match=match):
        spice.simulated(deck)


def test_run_logs_its_own_cpu_time(tmp_path):
    # a second measure: this process's reaped children, with no other thread running ngspice
    deck = ("* ledger trial\nv1 a 0 pulse(0 1 0 10p 10p 0.5n 1n)\nr1 a b 1k\nc1 b 0 1p\n"
            ".control\nset noaskquit\ntran 1p 200n\nquit\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, tmp_path, "trial")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    entry = ledger.run_of(tmp_path / "trial.log")
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert entry.runs == 1 and entry.simulated == pytest.approx(200e-9, rel=1e-9)
    assert entry.cpu == pytest.approx(children, abs=0.02)
    assert entry.wall >= entry.cpu * 0.5


# ---- the ledger -------------------------------------------------------------

def test_ledger_sums_by_cell_corner_and_stage(tmp_path):
    log(tmp_path, "tt/evs_latch_tg/delay/d_rise/d_rise.log", 2.0, 1.5, 4.2e-7)
    log(tmp_path, "tt/evs_latch_tg/delay/d_fall/d_fall.log", 3.0, 2.5, 4.2e-7)
    log(tmp_path, "tt/evs_latch_tg/pulse/pulse_1/step0.log", 1.0, 0.75, 3e-9)
    log(tmp_path, "ss/evs_latch_tg/constraints/baselines/baselines.log", 1.0, 0.5, 7e-9)
    found = ledger.read(tmp_path)
    assert found["evs_latch_tg", "tt", "delay tables"] == ledger.Entry(2, 8.4e-7, 4.0, 5.0)
    assert found["evs_latch_tg", "tt", "pulse width"].cpu == 0.75
    assert found["evs_latch_tg", "ss", "constraints"].runs == 1
    text = ledger.table(found)
    assert re.search(r"^evs_latch_tg +tt +all +3 +843\.0 +4\.8$", text, re.M)
    assert re.search(r"^pulse width +1 +3\.0 +0\.8 +14\.3%$", text, re.M)
    assert re.search(r"^all +4 +850\.0 +5\.2 +100\.0%$", text, re.M)
    assert "ngspice took 0.09 core-minutes in 4 runs" in text


@pytest.mark.parametrize("relative, line, match", [
    ("tt/c/delay/a/a.log", "no ledger line here", "holds 0 ledger lines"),
    ("tt/c/delay/a/a.log", f"{spice.LEDGER} 1 s wall, 1 s cpu\n", "is not a ledger line"),
    ("tt/c/delay/a/a.log", f"{spice.LEDGER} 1 s wall, x s cpu, 1 s simulated\n", "not a number"),
    ("tt/c/delay/a/a.log", f"{spice.LEDGER} 1 s wall, -1 s cpu, 1 s simulated\n", "negative"),
    ("tt/c/nokit/a/a.log", f"{spice.LEDGER} 1 s wall, 1 s cpu, 1 s simulated\n", "lies in no stage folder"),
    ("tt/c/a.log", f"{spice.LEDGER} 1 s wall, 1 s cpu, 1 s simulated\n", "lies in no stage folder"),
])
def test_garbled_ledger_fails(tmp_path, relative, line, match):
    path = tmp_path / relative
    path.parent.mkdir(parents=True)
    path.write_text(line)
    with pytest.raises(LedgerError, match=match):
        ledger.read(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(LedgerError, match="is not a folder"):
        ledger.read(tmp_path / "none")
    with pytest.raises(LedgerError, match="holds no ngspice log"):
        ledger.read(tmp_path)


def test_command_line_fails_on_a_garbled_log(tmp_path, capsys):
    log(tmp_path, "tt/c/delay/a/a.log", 1, 1, 1)
    (tmp_path / "tt/c/delay/a/b.log").write_text("crashed\n")
    assert ledger.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("ledger: ")
