<!--
  ----------------------------------------------------------------------------
  README.md: evslice, pitch-matched slices for IHP SG13G2
  ----------------------------------------------------------------------------
-->

# evslice

## 1. Design

evslice draws pitch-matched full-custom slices for IHP SG13G2 in Python on
`klayout.db`. Every slice is a registered PCell of the `evslice` library and
a row cell on the kit's `CoreSite` (3.78 um high, widths in 0.48 um pitches),
so slices abut the kit's own cells. Each slice carries its own ntap1 and
ptap1 strips. The latches keep Metal3 free for the clock spines and hops
that the array PCells draw; the dividers carry their own clock segments and
loop on Metal3 tracks that end short of their sides. Every instance of a slice is identical down to the last
via, so delay spread measured on silicon is device spread, not routing.

The cells built so far are listed below with the kit cell each is compared
with. The area was measured by the `lvs` check of
`signoff run signoff/evslice.toml` on 2026-12-19, that of
`evs_clkbuf_taper` by the same check in the clean-clone CI run of
2026-12-20, and those of `evs_clkmux2` and `evs_clkgate` by the same check
on the two cells alone on 2026-12-20.

| cell | circuit | pins | area (um2) | kit cell | kit area (um2) |
|---|---|---|---|---|---|
| `evs_latch_tg` | T-gate static latch, transparent while CK is high | D, CK, CKB, QN | 18.14 | `sg13g2_dlhq_1` | 30.84 |
| `evs_latch_c2mos` | tristate (C2MOS) static latch, transparent while CK is high | D, CK, CKB, Q | 16.33 | `sg13g2_dlhq_1` | 30.84 |
| `evs_latch_dynamic` | T-gate and inverter dynamic latch, transparent while CK is high; it stores its state on a floating node and loses it when CK rests low for microseconds at ss with D moved against it, while its model holds the state for any time, so it is to be clocked without pause (its longest rest is not characterised) | D, CK, CKB, QN | 12.70 | `sg13g2_dlhq_1` | 30.84 |
| `evs_div2_tg` | divide-by-2 of two `evs_latch_tg`, Q toggles after CK falls | CK, CKB, Q, QB | 47.17 | `sg13g2_dfrbp_1` | 52.62 |
| `evs_div2_c2mos` | the same wrapper around `evs_latch_c2mos` | CK, CKB, Q, QB | 43.55 | `sg13g2_dfrbp_1` | 52.62 |
| `evs_div2_dynamic` | the same wrapper around `evs_latch_dynamic` | CK, CKB, Q, QB | 36.29 | `sg13g2_dfrbp_1` | 52.62 |
| `evs_clkbuf_taper` | three inverting stages, each three times the last, Y = !A, for one clock track (`doc/clkbuf_taper.rst`) | A, Y | 58.06 | `sg13g2_inv_8`, `sg13g2_buf_8` | 18.14, 23.59 |
| `evs_clkmux2` | 2:1 T-gate clock mux, S inverted inside, output inverter, X = !(S ? A1 : A0) | A0, A1, S, X | 18.14 | `sg13g2_mux2_1` | 18.14 |
| `evs_clkgate` | latch-based clock gate, latch open while CK is low, GCK = CK & EN held | CK, EN, GCK | 25.40 | `sg13g2_lgcp_1`, `sg13g2_dlhq_1` | 27.22, 30.84 |

Each latch also has a two-tile array, `evs_latch_tg_x2`, `evs_latch_c2mos_x2`
and `evs_latch_dynamic_x2`, drawn by the array PCell `evs_array` with the
0.20 um Metal3 clock spine and the hops over abutted tiles. The arrays are
listed in the sign-off configuration as cells with `row = false`, so its
DRC and LVS judge abutted tiles. `evs_latch_tg_x32` is 32 tiles of
`evs_latch_tg` whose odd tiles take CK and CKB from the other spine track,
one clock track of the T-gate shift register and the tapered buffer's load.

Every delay, constraint and `min_period` in the Liberty of the latches and
dividers, and every model, assumes that CK and CKB switch at the same
instant. CK and CKB are to be made through the same stages from
complementary sources, as the routed block does with one mux and one taper
for each phase, and not by an inverter from CK. A skew between them delays
the output edge that the later phase gates and lengthens the least period,
and neither STA nor the models show it.

Every cell has Liberty at tt and ss in `lib/`, from the project's own
ngspice runs on the netlists that `signoff extract` writes
(`doc/characterisation.rst`): setup at 10% push-out, pulse widths, each
divider's least clock period, clock-pin power and leakage whose levels are
checked. The cells are characterised and checked at these two corners alone
(tt: 1.20 V, 25 C; ss: 1.08 V, 125 C). No supply above 1.2 V, no
temperature below 25 C and no fast corner is covered. `evs_div2_dynamic`
fails to divide with clock slews at its `max_transition` with fast devices
at 125 C, or with a 1.32 V supply at 125 C, and with slow devices at -40 C
the T-gate and dynamic dividers are slower than at the ss corner
(`doc/characterisation.rst`, section 1, names the runs). Each cell has a
Verilog model whose `specify` delays and timing checks come from that
Liberty (`doc/verilog.rst`), and a LEF abstract with the kit's antenna
entries. `doc/kit_comparison.md` sets delay, setup, hold, energy and
leakage against the kit's cells. Device sizes and their reasons
are in `doc/sizing.rst`, bench figures and the routed block in
`doc/results.rst`, and the findings of the plan's review with what covers
each in `doc/design_review.rst`.

## 2. Set-up

On a machine with the tools of section 3, two commands build every view and
sign off, and run the tests:

    make signoff
    make test

Both make a Python environment in `build/venv` from `requirements.txt`
first. `.ci/run` runs the same steps stage by stage, then prints
`signoff/pending` and the wall time and core-minutes of each stage.

## 3. Tools

The project needs the tools below. They are used where the machine has them
and none is copied into the repository.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, faults and the locked limits |
| IHP SG13G2 under `PDK_ROOT` | layer table, design rules, device models, kit cells, the KLayout antenna deck |
| Magic, Netgen, KLayout, ngspice | run by `signoff` and the characteriser |
| Icarus Verilog (`iverilog`, `vvp`) | the tests of the Verilog models; `.ci/run` installs it where it is missing |
| OpenROAD flow scripts (`FLOW_HOME`) | the routed block |
| Python 3.11 with `klayout`, `matplotlib` and `pytest` | drawing, views, benches, tests (`requirements.txt`) |
| GNU Make | the targets below |

## 4. Sign-off

`signoff run signoff/evslice.toml` judges the library, and its last line is
the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which lists every figure
not met yet and every cell, row and fault of the specification not built
yet, each with its reason. No release is cut while that list holds a row.
`signoff/evslice.limits.toml` is a copy of the specification's lock and is
never edited. `signoff/pending` started as the locked list; a row leaves it
when it is met, and misses found here are added under `miss:`.

## 5. Make targets

The Makefile's targets are listed below.

| target | does |
|---|---|
| `gds` | draws every slice into `build/gds/CELL.gds` |
| `lef` | writes `build/lef/CELL.lef` from each drawn slice and its CDL |
| `extract` | `signoff extract`, the extracted netlists in `build/extracted/` |
| `char` | characterises every cell at both corners into `build/char/` |
| `lib` | writes `build/lib/evslice_tt.lib` and `evslice_ss.lib`, and prints the ledger of the characteriser's ngspice runs by cell, corner and stage |
| `verilog` | writes `build/verilog/CELL.v` from the committed tt Liberty |
| `compare` | writes `build/doc/kit_comparison.md` from the committed Liberty |
| `block` | places and routes `block/evs_block.v` with the OpenROAD flow scripts into `build/block/` |
| `block-timing` | times the routed block at tt and ss into `build/block/timing.txt`, and fails on an unclocked pin, an unconstrained endpoint, an untimed cell, a slew past its `max_transition`, a divider clocked faster than its `min_period` or a CK to CKB skew past 23 ps that `signoff/pending` does not list; the 23 ps bounds the loss of highest frequency (finding R18) and does not make the Liberty's delays hold at that skew |
| `block-antenna` | runs the kit's KLayout antenna deck on the routed block's GDS into `build/block/antenna.txt`, and fails on a violation whose net `signoff/pending` does not list |
| `taper-sweep` | runs the taper bench at tt and ss and the taper sweep of `benches/taper_sweep.py` into `build/taper/` |
| `clkmux` | runs the clock mux bench (`benches/clkmux.py`) at tt and ss through `signoff sim` into `build/clkmux_CORNER/`, since no specification row reads its figures |
| `glitch` | runs the clock gate's glitch check (`evslice/glitch.py`) on the extracted `evs_clkgate` at tt and ss into `build/glitch/`, and fails on a short or stray GCK pulse that `signoff/pending` does not list |
| `views` | builds every generated view under `build/` |
| `update-views` | copies the built views over the committed ones |
| `signoff` | builds the views and the block, and runs `signoff run` whole |
| `test` | the pytest suite in `tests/` |

## 6. Folders

The repository is laid out as below.

| folder | contents |
|---|---|
| `evslice/` | template, layers, rules, device generator, array PCell, PCell library, LEF, Liberty and Verilog writers, characteriser, divider judge, clock-wave judge, clock gate glitch check, off-grid check, kit comparison, block timing reader, antenna deck runner, run ledger, Liberty comparison |
| `evslice/cells/` | one module per cell: its pins with direction and role, function, kind, the kit cell compared and its drawing; the build, characteriser, writers, comparison, benches and block read it |
| `cells/` | CDL schematics, written apart from the layouts |
| `benches/` | the specification's benches: `inverter_vtc.sp`, `div_fmax.py`, `taper.py`, the clock mux's `clkmux.py`; the taper sweep `taper_sweep.py` |
| `block/` | the routed block's netlist, constraints, flow settings, the hook that keeps the flow off our cells, and the timing script |
| `lef/`, `lib/`, `verilog/` | committed generated views; `verilog/arrays/` holds the models of the two-tile arrays, written apart |
| `signoff/` | `evslice.toml`, the locked limits, `pending` |
| `tests/` | pytest, `tests/cases/` for inputs made here, `tests/faults/` for the planted faults' patches, `tests/mutants/` for deliberate bugs in the project's own checks, which `tests/test_mutants.py` applies to a copy and expects the named tests to catch |
| `doc/` | device sizes, characterisation, Verilog models, kit comparison, results, design review, the tapered buffer's datasheet |
