# ----------------------------------------------------------------------------
# test_verilog.py: Verilog models and their writer, run in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from evslice import verilog
from evslice.libread import Library, LibraryError

ROOT     = Path(__file__).resolve().parents[1]
LIBRARY  = ROOT / "lib" / "evslice_tt.lib"
CASES    = ROOT / "tests" / "cases" / "verilog_checks.lib"
LATCHES  = ["evs_latch_tg", "evs_latch_c2mos", "evs_latch_dynamic"]
DIVIDERS = ["evs_div2_tg", "evs_div2_c2mos", "evs_div2_dynamic"]
ARRAYS   = [f"{cell}_x2" for cell in LATCHES]
PS       = 0.001
SKEW     = 0.3


# ---- running Icarus ---------------------------------------------------------

def tool(name):
    """The path of a tool, or a failed test where it is missing."""
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not on PATH; .ci/run installs it with apt-get install iverilog")
    return found


def ports(model):
    text = model.read_text()
    name = re.search(r"^module\s+(\w+)", text, re.M).group(1)
    return name, re.findall(r"^\s*input\s+(\w+);", text, re.M), re.findall(r"^\s*output\s+(\w+);", text, re.M)


def simulate(folder, model, steps, end):
    """[(output, time ns, level)] of each output change; steps are (time ns, {input or dut.reg: level})."""
    name, inputs, outputs = ports(model)
    at = {}
    for time, levels in steps:
        at.setdefault(round(time, 3), {}).update(levels)
    lines = ["`timescale 1ns / 1ps", "module bench;", f"  reg  {', '.join(inputs)};", f"  wire {', '.join(outputs)};",
             f"  {name} dut ({', '.join(f'.{pin}({pin})' for pin in inputs + outputs)});",
             *[f'  always @({pin}) $display("EVENT {pin} %0.3f %b", $realtime, {pin});' for pin in outputs],
             "  initial begin"]
    now = 0.0
    for time in sorted(at):
        lines.append(f"    #{time - now:.3f}; " + " ".join(f"{pin} = 1'b{level};" for pin, level in at[time].items()))
        now = time
    lines += [f"    #{end - now:.3f} $finish;", "  end", "endmodule", ""]
    bench = folder / f"bench_{name}.v"
    bench.write_text("\n".join(lines))
    compiled = folder / f"bench_{name}.vvp"
    built = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(compiled), str(bench), str(model)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    return [(pin, float(time), level) for pin, time, level in re.findall(r"^EVENT (\w+) (\S+) (\w)$", ran.stdout, re.M)]


def after(events, start):
    return sorted((event for event in events if event[1] > start), key=lambda event: (event[1], event[0]))


def same(events, expected):
    """Events equal to the expected ones, each time to 1 ps."""
    expected = sorted(expected, key=lambda event: (event[1], event[0]))
    assert [(pin, level) for pin, _, level in events] == [(pin, level) for pin, _, level in expected], events
    for (pin, time, _), (_, want, _) in zip(events, expected):
        assert abs(time - want) <= PS, f"{pin} moved at {time:.4f} ns, Liberty says {want:.4f} ns"


# ---- what Liberty says -----------------------------------------------------

def arc(library, cell, output, related):
    """{"1": rise, "0": fall}: the middle entries of an arc's cell_rise and cell_fall."""
    for pin, _, group in library.timings(cell, output):
        if pin == related:
            middle = {}
            for level, name in (("1", "cell_rise"), ("0", "cell_fall")):
                values = library.table(group, name, f"{cell} {output}").values
                middle[level] = values[len(values) // 2][len(values[0]) // 2]
            return middle
    raise AssertionError(f"{cell} {output} has no arc from {related}")


def inverted(output):
    return output in ("QN", "QB")


def level(state, output):
    return str(state ^ inverted(output))


def latch_steps(skew):
    # D set while closed, taken at the rises of CK at 10 and 20; then followed while open at 25 and 30
    return [(0, {"CK": 1, "CKB": 0, "D": 0}), (5, {"CK": 0}), (5 + skew, {"CKB": 1}), (6, {"D": 1}),
            (10, {"CK": 1}), (10 + skew, {"CKB": 0}), (15, {"CK": 0}), (15 + skew, {"CKB": 1}), (16, {"D": 0}),
            (20, {"CK": 1}), (20 + skew, {"CKB": 0}), (25, {"D": 1}), (30, {"D": 0})]


def latch_expected(library, cell, output):
    clock, data = arc(library, cell, output, "CK"), arc(library, cell, output, "D")
    moves = [(10, 1, clock), (20, 0, clock), (25, 1, data), (30, 0, data)]
    return [(output, time + delay[level(state, output)], level(state, output)) for time, state, delay in moves]


def divider_steps(skew):
    return [(0, {"CK": 1, "CKB": 0}), (5, {"CK": 0}), (5 + skew, {"CKB": 1}), (10, {"CK": 1}),
            (10 + skew, {"CKB": 0}), (15, {"CK": 0}), (15 + skew, {"CKB": 1})]


def divider_expected(library, cell, outputs):
    found = []
    for output in outputs:
        delay = arc(library, cell, output, "CK")
        found += [(output, time + delay[level(state, output)], level(state, output)) for time, state in ((5, 1), (15, 0))]
    return found


def model(cell):
    return ROOT / "verilog" / ("arrays" if cell in ARRAYS else "") / f"{cell}.v"


@pytest.fixture(scope="module")
def library():
    return Library(LIBRARY.read_text(), LIBRARY.name)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases")
    assert verilog.main([str(CASES), "--out", str(out)]) == 0
    return out


# ---- delays ----------------------------------------------------------------

@pytest.mark.parametrize("skew", [0.0, SKEW], ids=["ckb_with_ck", "ckb_late"])
@pytest.mark.parametrize("cell", LATCHES)
def test_latch_output_moves_at_its_liberty_delay(tmp_path, library, cell, skew):
    (output,) = ports(model(cell))[2]
    same(after(simulate(tmp_path, model(cell), latch_steps(skew), 35), 1), latch_expected(library, cell, output))


@pytest.mark.parametrize("skew", [0.0, SKEW], ids=["ckb_with_ck", "ckb_late"])
@pytest.mark.parametrize("cell", DIVIDERS)
def test_divider_outputs_move_at_their_own_liberty_delays(tmp_path, library, cell, skew):
    events = after(simulate(tmp_path, model(cell), divider_steps(skew), 20), 1)
    same(events, divider_expected(library, cell, ["Q", "QB"]))


def test_delays_of_seven_by_seven_grids(tmp_path, cases):
    library = Library(CASES.read_text(), CASES.name)
    latch = after(simulate(tmp_path, cases / "evs_latch_tg.v", latch_steps(SKEW), 35), 1)
    same(latch, latch_expected(library, "evs_latch_tg", "QN"))
    assert latch[0][1] == pytest.approx(10 + 0.633, abs=PS)
    divider = after(simulate(tmp_path, cases / "evs_div2_tg.v", divider_steps(SKEW), 20), 1)
    same(divider, divider_expected(library, "evs_div2_tg", ["Q", "QB"]))
    assert [time for pin, time, _ in divider if pin == "QB"] == pytest.approx([5 + 1.033, 15 + 0.933], abs=PS)


# ---- CKB and power-up ------------------------------------------------------

def ckb_alone(kind, clock):
    if kind == "divider":
        return [(0, {"CK": clock, "CKB": 1 - clock}), (5, {"CKB": clock}), (10, {"CKB": 1 - clock}),
                (15, {"CKB": clock}), (20, {"CKB": 1 - clock})]
    # the latch holds 0 and D moves to 1 once it is closed
    return [(0, {"CK": 1, "CKB": 0, "D": 0}), (2, {"CK": 0, "CKB": 1}), (3, {"D": 1}),
            (5, {"CKB": 0}), (10, {"CKB": 1}), (15, {"CKB": 0}), (20, {"CKB": 1})]


@pytest.mark.parametrize("clock", [0, 1])
@pytest.mark.parametrize("cell", LATCHES + DIVIDERS + ARRAYS)
def test_ckb_edge_alone_moves_nothing(tmp_path, cell, clock):
    kind = "divider" if cell in DIVIDERS else "latch"
    assert after(simulate(tmp_path, model(cell), ckb_alone(kind, clock), 25), 1) == []


@pytest.mark.parametrize("cell", ARRAYS)
def test_array_opens_on_ck_not_on_late_ckb(tmp_path, cell):
    # two tiles in series, so the output follows D, whatever its name
    (output,) = ports(model(cell))[2]
    moves = [(10, "1"), (20, "0"), (25, "1"), (30, "0")]
    same(after(simulate(tmp_path, model(cell), latch_steps(SKEW), 35), 1), [(output, time, state) for time, state in moves])


@pytest.mark.parametrize("start", [{"CK": 0, "CKB": 1}, {"CK": 1, "CKB": 0}, {"CKB": 1}],
                         ids=["ck0_ckb1", "ck1_ckb0", "ckb1_alone"])
@pytest.mark.parametrize("cell", DIVIDERS)
def test_divider_keeps_its_power_up_state_at_time_zero(tmp_path, cell, start):
    events = simulate(tmp_path, model(cell), [(0, start)], 10)
    assert {(pin, level) for pin, _, level in events} == {("Q", "0"), ("QB", "1")}


@pytest.mark.parametrize("start", [{"CK": 0, "CKB": 1, "D": 1}, {"CKB": 1, "D": 1}], ids=["ck0_ckb1", "ckb1_alone"])
@pytest.mark.parametrize("cell", LATCHES + ARRAYS)
def test_latch_closed_at_time_zero_moves_nothing(tmp_path, cell, start):
    assert simulate(tmp_path, model(cell), [(0, start)], 10) == []


# ---- unknowns --------------------------------------------------------------

@pytest.mark.parametrize("cell", DIVIDERS)
def test_divider_clock_leaving_one_for_x_makes_the_state_unknown(tmp_path, cell):
    events = after(simulate(tmp_path, model(cell), [(0, {"CK": 1, "CKB": 0}), (2, {"CK": "x"}), (4, {"CK": 0})], 6), 1)
    assert {(pin, level) for pin, _, level in events} == {("Q", "x"), ("QB", "x")}


@pytest.mark.parametrize("cell", LATCHES + ARRAYS)
def test_latch_unknown_clock_with_differing_data_makes_the_output_unknown(tmp_path, cell):
    steps = [(0, {"CK": 1, "CKB": 0, "D": 0}), (2, {"CK": 0, "CKB": 1}), (3, {"D": 1}), (4, {"CK": "x"})]
    assert [level for _, _, level in after(simulate(tmp_path, model(cell), steps, 6), 1)] == ["x"]


@pytest.mark.parametrize("cell, steps", [
    ("evs_latch_tg", [(0, {"CK": 1, "CKB": 0, "D": 1}), (2, {"CK": 0, "CKB": 1}), (5, {"dut.notifier": 1})]),
    ("evs_div2_tg", [(0, {"CK": 1, "CKB": 0}), (2, {"CK": 0, "CKB": 1}), (5, {"dut.notifier": 1}),
                     (6, {"CK": 1, "CKB": 0}), (7, {"CK": 0, "CKB": 1})]),
])
def test_notifier_sets_the_state_unknown(tmp_path, cases, cell, steps):
    # Icarus runs no timing check, so the bench toggles the notifier as a failing check would.
    events = after(simulate(tmp_path, cases / f"{cell}.v", steps, 10), 4)
    assert events and all(level == "x" and 5 <= time <= 5 + PS for _, time, level in events)


# ---- written text ----------------------------------------------------------

def test_committed_models_are_what_the_writer_writes(tmp_path):
    assert verilog.main([str(LIBRARY), "--out", str(tmp_path)]) == 0
    for cell in LATCHES + DIVIDERS:
        assert (tmp_path / f"{cell}.v").read_text() == model(cell).read_text(), cell


def test_every_timing_check_has_the_notifier(cases):
    latch, divider = (cases / "evs_latch_tg.v").read_text(), (cases / "evs_div2_tg.v").read_text()
    assert "$setuphold(negedge CK, posedge D, 0.1110, -0.0390, notifier);" in latch
    assert "$setuphold(negedge CK, negedge D, 0.2110, -0.0490, notifier);" in latch
    assert "$width(posedge CK, 0.2300, 0, notifier);" in latch
    assert "$width(negedge CK, 0.3300, 0, notifier);" in latch
    assert "$period(negedge CK, 0.7500, notifier);" in divider
    for path in [*cases.glob("*.v"), *(ROOT / "verilog").glob("*.v")]:
        for line in re.findall(r"^\s*\$\w+\(.*$", path.read_text(), re.M):
            assert "notifier" in line, f"{path.name}: {line.strip()}"
        # Icarus 12 leaves the delayed copies of $setuphold undriven, so no model reads them
        assert "delayed" not in path.read_text(), path.name


def test_models_compile_without_other_warnings(cases):
    for path in [*cases.glob("*.v"), *(ROOT / "verilog").rglob("*.v")]:
        built = subprocess.run([tool("iverilog"), "-gspecify", "-Wall", "-o", "/dev/null", str(path)],
                               capture_output=True, text=True)
        assert built.returncode == 0, built.stderr
        others = [line for line in built.stderr.splitlines() if "Timing checks are not supported" not in line]
        assert others == [], f"{path.name}: {others}"


def test_period_is_the_min_period_attribute():
    timing = verilog.cell_timing(Library(CASES.read_text(), CASES.name), "evs_div2_tg")
    assert timing["periods"] == [("CK", pytest.approx(0.75))]


def test_minimum_period_group_is_refused():
    group = ('timing () {\n        related_pin : "CK";\n        timing_type : minimum_period;\n'
             '        rise_constraint (scalar) {\n          values ("0.750");\n        }\n      }\n')
    text = CASES.read_text().replace("min_period : 0.750;\n", group, 1)
    with pytest.raises(verilog.VerilogError, match="minimum_period timing group is not read"):
        verilog.cell_timing(Library(text, "period.lib"), "evs_div2_tg")


def test_scalar_table():
    library = Library(CASES.read_text(), CASES.name)
    (_, group), = library.powers("evs_div2_tg", "CK")
    table = library.table(group, "rise_power", "power")
    assert table.axes == {} and table.at() == 0.002 and verilog.middle(table) == 0.002
    with pytest.raises(LibraryError, match="not a single value"):
        library.table(group.replace('"0.002"', '"0.002, 0.003"'), "rise_power", "power")


def test_one_axis_middle():
    library = Library(CASES.read_text(), CASES.name)
    assert verilog.cell_timing(library, "evs_latch_tg")["widths"] == [("CK", "posedge", 0.23), ("CK", "negedge", 0.33)]


# ---- setup and hold --------------------------------------------------------

# setup_falling and hold_falling of verilog_checks.lib, and the same tables with the two names swapped
CHECKS_READ = {
    "setup_greater": [("D", "falling", "CK", 0.111, -0.039, "posedge"), ("D", "falling", "CK", 0.211, -0.049, "negedge")],
    "hold_greater":  [("D", "falling", "CK", -0.039, 0.111, "posedge"), ("D", "falling", "CK", -0.049, 0.211, "negedge")],
}


def swapped(text):
    return text.replace("setup_falling", "SWAP").replace("hold_falling", "setup_falling").replace("SWAP", "hold_falling")


@pytest.mark.parametrize("case", CHECKS_READ)
def test_each_check_keeps_its_setup_and_its_hold(case):
    text = CASES.read_text() if case == "setup_greater" else swapped(CASES.read_text())
    checks = verilog.cell_timing(Library(text, CASES.name), "evs_latch_tg")["checks"]
    assert sorted(checks) == sorted(CHECKS_READ[case])


@pytest.mark.parametrize("case", CHECKS_READ)
def test_setuphold_writes_the_hold_limit(case):
    text = CASES.read_text() if case == "setup_greater" else swapped(CASES.read_text())
    library = Library(text, CASES.name)
    timing = verilog.cell_timing(library, "evs_latch_tg")
    lines = [line.strip() for line in verilog.specify(verilog.cell_model(library, "evs_latch_tg"), timing)
             if "$setup" in line or "$hold" in line]
    assert sorted(lines) == sorted(f"$setuphold(negedge CK, {edge} D, {setup:.4f}, {hold:.4f}, notifier);"
                                   for *_, setup, hold, edge in CHECKS_READ[case])


@pytest.mark.parametrize("kept, lacking", [("setup_falling", "hold_falling"), ("hold_falling", "setup_falling")])
def test_check_without_its_partner_fails(kept, lacking):
    library = Library(without(CASES.read_text(), "timing", lacking), "lone.lib")
    with pytest.raises(verilog.VerilogError, match=f"{kept} on CK has no {lacking}"):
        verilog.cell_timing(library, "evs_latch_tg")


# ---- bad input -------------------------------------------------------------

def without(text, head, holding):
    """The text less the first 'head (...) { }' group that holds the given words."""
    for match in re.finditer(rf"\b{head}\s*\([^)]*\)\s*{{", text):
        depth, at = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if holding in text[match.start():at]:
            return text[:match.start()] + text[at:]
    raise AssertionError(f"no {head} group holds {holding}")


def refused(tmp_path, capsys, text, message):
    source = tmp_path / "bad.lib"
    source.write_text(text)
    out = tmp_path / "out"
    assert verilog.main([str(source), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert message in error and "nothing written" in error, error
    assert not out.exists()


BAD = {
    "missing_table": (lambda text: without(text, "cell_fall", "0.600"), "no cell_fall table"),
    "no_cell": (lambda text: "library (empty) {\n  delay_model : table_lookup;\n}\n", "holds no cell"),
    "cell_with_no_arcs": (lambda text: without(without(text, "timing", "combinational"), "timing", "rising_edge"),
                          "evs_latch_tg: Liberty gives it no delay arc"),
    "output_without_its_arc": (lambda text: without(text, "timing", "0.900"),
                               "evs_div2_tg QB: Liberty gives no falling_edge arc from CK"),
    "setup_without_hold": (lambda text: without(text, "timing", "hold_falling"),
                           "setup_falling on CK has no hold_falling"),
    "hold_without_setup": (lambda text: without(text, "timing", "setup_falling"),
                           "hold_falling on CK has no setup_falling"),
    "latch_without_setup_and_hold": (lambda text: without(without(text, "timing", "setup_falling"), "timing", "hold_falling"),
                                     "Liberty gives D no setup_falling and hold_falling on CK"),
    "width_without_table": (lambda text: without(without(text, "rise_constraint", "0.210"), "fall_constraint", "0.310"),
                            "min_pulse_width has no rise_constraint or fall_constraint table"),
    "unknown_state_group": (lambda text: text.replace("latch (IQ, IQN)", "statetable (D)"),
                            "no Verilog model is known"),
    "unclosed_group": (lambda text: text[:text.rindex("}")], "is not closed"),
    "garbled_values": (lambda text: text.replace("0.533", "0.5x3", 1), "is not a list of numbers"),
    "no_library": (lambda text: "", "holds 0 library groups"),
    "two_libraries": (lambda text: text + text.replace("library (verilog_checks)", "library (again)"),
                      "holds 2 library groups"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_liberty_fails_and_writes_nothing(tmp_path, capsys, case):
    change, message = BAD[case]
    refused(tmp_path, capsys, change(CASES.read_text()), message)


def test_unmodelled_timing_type_is_a_note(tmp_path, capsys):
    text = CASES.read_text().replace("timing_type : min_pulse_width;", "timing_type : non_seq_setup_rising;")
    source = tmp_path / "note.lib"
    source.write_text(text)
    assert verilog.main([str(source), "--out", str(tmp_path / "out")]) == 0
    assert "timing_type non_seq_setup_rising is not modelled" in capsys.readouterr().err
    assert "$width" not in (tmp_path / "out" / "evs_latch_tg.v").read_text()


def test_missing_iverilog_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        tool("iverilog")


# ---- combinational models --------------------------------------------------

COMBINATIONAL = ROOT / "tests" / "cases" / "verilog_combinational.lib"
CHECK = """      capacitance : 0.01;
      timing () {
        related_pin : "Y";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.050");
        }
        fall_constraint (scalar) {
          values ("0.050");
        }
      }
      timing () {
        related_pin : "Y";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.010");
        }
        fall_constraint (scalar) {
          values ("0.010");
        }
      }
"""


def test_inverter_model_follows_its_function_after_the_liberty_delays(tmp_path):
    assert verilog.main([str(COMBINATIONAL), "--out", str(tmp_path)]) == 0
    model = tmp_path / "evs_nokit_inv.v"
    assert "assign Y = !A;" in model.read_text() and "(A => Y) = (0.1000, 0.2000);" in model.read_text()
    events = after(simulate(tmp_path, model, [(0, {"A": 0}), (5, {"A": 1}), (10, {"A": 0})], 15), 1)
    # Y falls 0.2 ns after A rises and rises 0.1 ns after A falls
    same(events, [("Y", 5.2, "0"), ("Y", 10.1, "1")])


COMBINATIONAL_BAD = {
    "garbled_function": (lambda text: text.replace('"!A"', '"!A +* 2"'), "is not a Boolean expression"),
    "function_of_no_input": (lambda text: text.replace('"!A"', '"!B"'), "names B, which are no inputs"),
    "no_function": (lambda text: text.replace('function : "!A";\n', ""), "is not a Boolean expression"),
    "arc_from_elsewhere": (lambda text: text.replace('related_pin : "A";', 'related_pin : "B";'),
                           "has no combinational arc from B to Y"),
    "setup_in_place_of_the_arc": (lambda text: text.replace("timing_type : combinational;",
                                                            "timing_type : setup_rising;"),
                                  "no rise_constraint table"),
    "setup_beside_the_arc": (lambda text: text.replace("      capacitance : 0.01;\n", CHECK),
                             "a combinational model has no setup or hold of A"),
}


@pytest.mark.parametrize("case", COMBINATIONAL_BAD)
def test_bad_combinational_cell_fails(tmp_path, capsys, case):
    change, message = COMBINATIONAL_BAD[case]
    refused(tmp_path, capsys, change(COMBINATIONAL.read_text()), message)


# ---- the 32-tile shift track -----------------------------------------------

SHIFT_BITS = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 1, 1]


def test_shift_track_gives_each_bit_sixteen_cycles_later(tmp_path):
    steps = []
    for n, bit in enumerate(SHIFT_BITS):
        steps += [(10 * n, {"CK": 0, "CKB": 1, "D": bit}), (10 * n + 5, {"CK": 1, "CKB": 0})]
    end = 10 * len(SHIFT_BITS) + 5
    events = simulate(tmp_path, ROOT / "verilog" / "arrays" / "evs_latch_tg_x32.v", steps, end)

    # CK falls at 10 (n + 1) ns; after the sixteenth fall QN holds bit 0
    expected, last = [], None
    for n in range(16, len(SHIFT_BITS) + 1):
        level = str(SHIFT_BITS[n - 16])
        if level != last:
            expected.append(("QN", 10 * n, level))
            last = level
    same(events, expected)


# ---- clock gate and mux ----------------------------------------------------

GATING = ROOT / "tests" / "cases" / "verilog_gating.lib"
NEW    = ["evs_clkmux2", "evs_clkgate"]


@pytest.fixture(scope="module")
def gating(tmp_path_factory):
    out = tmp_path_factory.mktemp("gating")
    assert verilog.main([str(GATING), "--out", str(out)]) == 0
    return out


def gate_steps():
    # EN taken while CK is low, at 12 before the rise at 15; EN moving while CK is high changes nothing
    return [(0, {"CK": 0, "EN": 0}), (5, {"CK": 1}), (10, {"CK": 0}), (12, {"EN": 1}), (15, {"CK": 1}),
            (17, {"EN": 0}), (20, {"CK": 0}), (25, {"CK": 1}), (27, {"EN": 1}), (30, {"CK": 0})]


def gate_expected(library, cell):
    delay = arc(library, cell, "GCK", "CK")
    return [("GCK", 15 + delay["1"], "1"), ("GCK", 20 + delay["0"], "0")]


def mux_steps():
    return [(0, {"A0": 0, "A1": 1, "S": 0}), (5, {"A0": 1}), (10, {"S": 1}), (15, {"A1": 0}), (20, {"S": 0}),
            (25, {"A0": 0})]


def mux_expected(library, cell):
    a0, a1, s = (arc(library, cell, "X", pin) for pin in ("A0", "A1", "S"))
    return [("X", 5 + a0["0"], "0"), ("X", 15 + a1["1"], "1"), ("X", 20 + s["0"], "0"), ("X", 25 + a0["1"], "1")]


def test_gate_model_passes_the_clock_after_its_liberty_delays(tmp_path, gating):
    events = after(simulate(tmp_path, gating / "evs_nokit_gate.v", gate_steps(), 35), 1)
    same(events, gate_expected(Library(GATING.read_text(), GATING.name), "evs_nokit_gate"))
    assert [time for _, time, _ in events] == pytest.approx([15.131, 20.109], abs=PS)


def test_mux_model_follows_each_input_after_its_own_delay(tmp_path, gating):
    events = after(simulate(tmp_path, gating / "evs_nokit_mux.v", mux_steps(), 30), 1)
    same(events, mux_expected(Library(GATING.read_text(), GATING.name), "evs_nokit_mux"))
    assert [time for _, time, _ in events] == pytest.approx([5.084, 15.093, 20.110, 25.085], abs=PS)


@pytest.mark.parametrize("start", [{"CK": 0, "EN": 1}, {"CK": 0, "EN": 0}, {"EN": 1}], ids=["ck0_en1", "ck0_en0", "en_alone"])
def test_gate_with_the_clock_low_at_time_zero_moves_nothing(tmp_path, gating, start):
    assert after(simulate(tmp_path, gating / "evs_nokit_gate.v", [(0, start), (3, {"EN": 1 - start["EN"]})], 6), 0.5) == []


def test_gate_unknown_clock_passes_a_held_zero_and_unknowns_a_one(tmp_path, gating):
    # state 0: CK & 0 is 0 whatever CK is; state 1: an unknown CK gives an unknown GCK
    held = [(0, {"CK": 0, "EN": 0}), (2, {"CK": "x"}), (4, {"CK": 0})]
    assert after(simulate(tmp_path, gating / "evs_nokit_gate.v", held, 6), 1) == []
    passed = [(0, {"CK": 0, "EN": 1}), (2, {"CK": "x"}), (4, {"CK": 0})]
    assert [level for _, _, level in after(simulate(tmp_path, gating / "evs_nokit_gate.v", passed, 6), 1)] == ["x", "0"]


def test_gate_unknown_clock_with_a_differing_enable_makes_the_state_unknown(tmp_path, gating):
    steps = [(0, {"CK": 0, "EN": 1}), (2, {"CK": 1}), (3, {"EN": 0}), (4, {"CK": "x"}), (5, {"CK": 1})]
    assert [level for _, _, level in after(simulate(tmp_path, gating / "evs_nokit_gate.v", steps, 7), 3)] == ["x"]


def test_gate_notifier_sets_the_state_unknown(tmp_path, gating):
    steps = [(0, {"CK": 0, "EN": 1}), (2, {"CK": 1}), (5, {"dut.notifier": 1})]
    events = after(simulate(tmp_path, gating / "evs_nokit_gate.v", steps, 8), 4)
    assert events and all(level == "x" and 5 <= time <= 5 + PS for _, time, level in events)


def test_gate_specify_holds_every_check_on_the_rise_of_ck(gating):
    text = (gating / "evs_nokit_gate.v").read_text()
    assert "(CK => GCK) = (0.1310, 0.1090);" in text
    assert "$setuphold(posedge CK, posedge EN, 0.0850, -0.0700, notifier);" in text
    assert "$setuphold(posedge CK, negedge EN, 0.1590, -0.1510, notifier);" in text
    assert "$width(posedge CK, 0.1110, 0, notifier);" in text and "$width(negedge CK, 0.1540, 0, notifier);" in text
    assert "assign GCK = CK & state;" in text and "if (CK === 1'b0)" in text
    mux = (gating / "evs_nokit_mux.v").read_text()
    assert "(A0 => X) = (0.0850, 0.0840);" in mux and "(S => X) = (0.1120, 0.1100);" in mux


GATING_BAD = {
    "negedge_style": (lambda text: text.replace('"latch_posedge"', '"latch_negedge"'), "has no model here"),
    "no_enable_mark": (lambda text: text.replace("clock_gate_enable_pin : true;", ""), "marks one clock, enable and out"),
    "latch_open_high": (lambda text: text.replace('enable : "!CK";', 'enable : "CK";'), "enabled by !CK from EN"),
    "latch_from_ck": (lambda text: text.replace('data_in : "EN";', 'data_in : "CK";'), "enabled by !CK from EN"),
    "or_function": (lambda text: text.replace('"CK & IQ"', '"CK | IQ"'), "is not CK & IQ"),
    "setup_on_the_fall": (lambda text: text.replace("setup_rising", "setup_falling").replace("hold_rising", "hold_falling"),
                          "no setup or hold of EN on the falling edge of CK"),
    "setup_without_hold": (lambda text: without(text, "timing", "hold_rising"), "setup_rising on CK has no hold_rising"),
    "no_setup_and_hold": (lambda text: without(without(text, "timing", "hold_rising"), "timing", "setup_rising"),
                          "Liberty gives EN no setup_rising and hold_rising on CK"),
    "no_arc": (lambda text: without(text, "timing", "positive_unate"), "evs_nokit_gate: Liberty gives it no delay arc"),
    "arc_from_en": (lambda text: text.replace('related_pin : "CK";\n        timing_sense : positive_unate;',
                                              'related_pin : "EN";\n        timing_sense : positive_unate;'),
                    "has no combinational arc from EN to GCK"),
    "width_on_en": (lambda text: text.replace("clock_gate_enable_pin : true;", WIDTH_ON_EN),
                    "a pulse width or period is given on EN, and the model is clocked by CK"),
}
WIDTH_ON_EN = """clock_gate_enable_pin : true;
      timing () {
        related_pin : "EN";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.05, 0.06, 0.07");
        }
      }"""


@pytest.mark.parametrize("case", GATING_BAD)
def test_bad_clock_gate_fails_and_writes_nothing(tmp_path, capsys, case):
    change, message = GATING_BAD[case]
    source = tmp_path / "bad.lib"
    source.write_text(change(GATING.read_text()))
    out = tmp_path / "out"
    assert verilog.main([str(source), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert re.search(message, error) and "nothing written" in error, error
    assert not out.exists()


# The committed models of the two cells, against the committed Liberty

def test_committed_new_models_are_what_the_writer_writes(tmp_path):
    assert verilog.main([str(LIBRARY), "--out", str(tmp_path)]) == 0
    for cell in NEW:
        assert (tmp_path / f"{cell}.v").read_text() == model(cell).read_text(), cell


def test_committed_gate_passes_the_clock_at_its_liberty_delays(tmp_path, library):
    same(after(simulate(tmp_path, model("evs_clkgate"), gate_steps(), 35), 1), gate_expected(library, "evs_clkgate"))


def test_committed_mux_follows_each_input_at_its_liberty_delays(tmp_path, library):
    same(after(simulate(tmp_path, model("evs_clkmux2"), mux_steps(), 30), 1), mux_expected(library, "evs_clkmux2"))
