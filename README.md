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
ptap1 strips, and Metal3 is kept free for the clock spines and hops that the
array PCells draw. Every instance of a slice is identical down to the last
via, so delay spread measured on silicon is device spread, not routing.

The cells built so far are listed below with the kit cell each is compared
with. The area was measured by the `lvs` check of
`signoff run signoff/evslice.toml` on 2026-12-19.

| cell | circuit | pins | area (um2) | kit cell | kit area (um2) |
|---|---|---|---|---|---|
| `evs_latch_tg` | T-gate static latch, transparent while CK is high | D, CK, CKB, QN | 18.14 | `sg13g2_dlhq_1` | 30.84 |
| `evs_latch_c2mos` | tristate (C2MOS) static latch, transparent while CK is high | D, CK, CKB, Q | 16.33 | `sg13g2_dlhq_1` | 30.84 |
| `evs_latch_dynamic` | T-gate and inverter dynamic latch, transparent while CK is high | D, CK, CKB, QN | 12.70 | `sg13g2_dlhq_1` | 30.84 |

Each latch also has a two-tile array, `evs_latch_tg_x2`, `evs_latch_c2mos_x2`
and `evs_latch_dynamic_x2`, drawn by the array PCell `evs_array` with the
0.20 um Metal3 clock spine and the hops over abutted tiles. The arrays are
listed in the sign-off configuration as cells with `row = false`, so its
DRC and LVS judge abutted tiles.

Device sizes and their reasons are in `doc/sizing.rst`, and the findings of
the plan's review with what covers each are in `doc/design_review.rst`.

## 2. Set-up

On a machine with the tools of section 3, two commands build every view and
sign off, and run the tests:

    make signoff
    make test

Both make a Python environment in `build/venv` from `requirements.txt`
first. `.ci/run` runs both, prints `signoff/pending` and the wall time and
core-minutes of each stage.

## 3. Tools

The project needs the tools below. They are used where the machine has them
and none is copied into the repository.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic and the locked limits |
| IHP SG13G2 under `PDK_ROOT` | layer table, design rules, device models, kit cells |
| Magic, Netgen, KLayout, ngspice | run by `signoff` |
| Python 3.11 with `klayout` and `pytest` | drawing, LEF writer, tests (`requirements.txt`) |
| GNU Make | the targets below |

## 4. Sign-off

`signoff run signoff/evslice.toml` judges the library, and its last line is
the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which lists every figure
not met yet and every cell, row and fault of the specification not built
yet, each with its reason. No release is cut while that list holds a row.
`signoff/evslice.limits.toml` and the locked rows of `signoff/pending` are
copies of the specification's lock and are not edited here.

## 5. Make targets

The Makefile's targets are listed below.

| target | does |
|---|---|
| `gds` | draws every slice into `build/gds/CELL.gds` |
| `lef` | writes `build/lef/CELL.lef` from each drawn slice and its CDL |
| `views` | builds every generated view under `build/` |
| `update-views` | copies the built views over the committed ones in `lef/` |
| `extract` | `signoff extract`, the extracted netlists in `build/extracted/` |
| `signoff` | builds the views and runs `signoff run` whole |
| `test` | the pytest suite in `tests/` |

## 6. Folders

The repository is laid out as below.

| folder | contents |
|---|---|
| `evslice/` | template, layers, rules, device generator, slices, array PCell, PCell library, LEF writer |
| `cells/` | CDL schematics, written apart from the layouts |
| `lef/`, `verilog/` | committed views |
| `signoff/` | `evslice.toml`, the locked limits, `pending` |
| `tests/` | pytest, `tests/faults/` for the planted faults' patches |
| `doc/` | device sizes and the design review |
