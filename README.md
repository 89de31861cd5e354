# em12t

em12t is a standard-cell library for the SkyWater sky130A kit on our own
12-track template (4.08 um rows, 0.46 um sites), built for mult8, a low-power
8x8 signed multiplier after "A low-power transmission-gate-based 16-bit
multiplier for digital hearing aids". Every cell is generated from its
schematic, a netlist written apart from the layout: `em12t-cellgen` (C++17 with z3) places and routes
the devices, KLayout streams the layout to GDS, `em12t-char` (C++17) writes
the Liberty at tt_025C_1v80 and ss_100C_1v60 and the Verilog with specify
delays from the extracted cells, and the sign-off command `signoff` judges
the result. Timing is claimed at tt_025C_1v80 and ss_100C_1v60 only, and no
supply or temperature range is claimed. At 1.6 V the slow cells are slower
at lower temperature, so the ss_100C_1v60 Liberty does not bound them there.
`em12t-multgen` (C++17) writes mult8, the multiplier's
structural netlist, which Icarus Verilog checks over every operand pair, and
OpenROAD places and routes it on our rows at 70 % (doc/block.rst).

The cells are the inverter `em12t_inv_1`, the buffer `em12t_buf_1`, the
gates `em12t_and2_1`, `em12t_nand2_1`, `em12t_nor2_1`, `em12t_aoi21_1` and
`em12t_oai21_1`, the tie cell `em12t_tie_1`, the transmission-gate full adder
`em12t_fatg_1`, the mirror full adder `em12t_fa_1`, the tap and end cap
`em12t_tap_1` and the fillers `em12t_fill_1`, `_2`, `_4` and `_8`. What is
not built yet is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | builds the tools and every view under `build/`: plans, LEF and GDS |
| `make check` | the test command: builds the tools and cells, characterises them, builds the multiplier block, runs the unit tests (ctest) and `signoff run signoff/em12t.toml`, printing each stage's wall time |
| `make netlist` | writes the multiplier netlist `build/block/mult8/mult8.v` with `em12t-multgen --bits 8` |
| `make block` | draws and characterises the cells where they are out of date, then places and routes that netlist with OpenROAD (`flow/mult8.tcl`) and writes `build/block/mult8.odb`, `.def`, the routed netlist `mult8.v`, with KLayout `mult8.gds`, and with Magic its flat extraction `mult8_extracted.spice` (doc/block.rst) |
| `make kit-block` | the same tree in sky130_fd_sc_hd cells through the same flow on the kit's rows, with its Icarus check and its flat extraction; not part of CI |
| `make wallace-block` | the same tree with `em12t_fa_1` as its tree adders (`em12t-multgen --tree-adder fa`) through the same flow on our rows, with its Icarus check and its flat extraction; not part of CI |
| `make study JOBS=6` | the study at tt (doc/study.rst): the three blocks extracted and simulated in ngspice, JOBS runs at once; not part of CI |
| `scripts/study.py leakage --work DIR --jobs N` | the study's checked leakage of every variant, or of one extracted block with `--netlist`, at ngspice's default gmin and at 1e-15 S; not part of CI |
| `make char` | draws the cells where they are out of date, extracts them and writes `build/lib/em12t__CORNER.lib` and `build/verilog/CELL.v` (doc/characterisation.rst) |
| `make views` | copies the built LEF to `lef/`, the access table to `doc/access.rst`, the Liberty to `lib/`, the Verilog to `verilog/` and the multiplier netlist to `block/mult8/` after a change; CI never runs it, and signoff's `rebuilt` check compares the committed copies with a fresh build |
| `make scaling` | the placer's scaling bench on one core (doc/cellgen.rst); not part of CI |
| `make sizing JOBS=8` | the sizing bench's sweep of each sized cell against the kit's (doc/cells.rst; the run times are given there); not part of CI |
| `make confirm` | extracts the drawn cells and runs the sizing bench on them beside the kit's; not part of CI |
| `make compare` | characterises the nearest kit cells with `em12t-char` at tt and prints them beside ours (doc/characterisation.rst); not part of CI |

`make cells` and `make char` remake their files only when a schematic, the template, a
script they run or a tool they use is newer than them, so each target can be run alone on a
fresh clone and the stages of `make check` do not repeat one another.

`signoff` is a tool this project needs and does not ship: the machine's
sign-off command (`signoff help`). Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which CI prints on every run together
with `tests/misses`.

## Layout of the repository

| folder | contents |
|---|---|
| `tech/` | the template: every dimension with the kit rule it comes from |
| `cells/` | schematics and functional Verilog |
| `src/cellgen/` | the placer, router and writers of `em12t-cellgen` |
| `src/char/` | `em12t-char`: decks, the ngspice output reader and the Liberty and Verilog writers |
| `src/multgen/` | `em12t-multgen`: the Baugh-Wooley partial products, the Dadda schedule and the netlist writer |
| `block/mult8/` | the committed multiplier netlist, made by `make views` |
| `flow/` | the OpenROAD place and route script, the settings of our rows and the kit's, and the Magic script that extracts a routed block |
| `scripts/` | GDS streaming, the own rule bench, the sizing bench, the pin access count, the met1 track check, the multiplier's Icarus check, the block's tracks, GDS merge, utilisation count and picture, the reader of the cells a bench's netlist names, and the study: its commands (`study.py`), settings and sequence, decks, runs, reader, figures, hand checks and leakage solves (`study_*.py`, one file each) |
| `rules/` | KLayout rules the kit's decks do not code (licon.9) |
| `benches/` | the sizing bench's settings and deck head, the characterisation settings, the tie cell's power-up deck and the study's settings |
| `lef/` | committed abstracts, made by `make views` |
| `lib/`, `verilog/` | committed Liberty and Verilog with specify delays, written by `em12t-char` and copied by `make views` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the template, the cells, characterisation, the multiplier block, the study and the design review |
| `tests/` | unit tests, the multiplier's testbench `mult8_tb.v` and the study's tests (`test_study.py` on its own code, `test_study_run.py` on 8 pairs of the extracted TG-mult); inputs we wrote are in `tests/cases/`, damage scripts of the planted faults in `tests/faults/`, mutants of a review draw with `tests/mutants/run.sh`, which applies one to a copy of the tree and runs its cases (not part of CI), and `tests/misses` lists the cases that fail without failing CI |

## Packages

CI (`.ci/run`) installs with apt-get: cmake, g++, make, rsync, libz3-dev,
libtomlplusplus-dev, nlohmann-json3-dev, libgtest-dev and libboost-dev
(Boost.Polygon merges rectangles for the LEF). It expects the machine's
openroad, magic, netgen, klayout, ngspice, iverilog and signoff, a Python
with the `klayout` module in `$PYTHON_EXE`, and the kit under `$PDK_ROOT`.

## CI time

One run of `.ci/run` pinned to two cores (`taskset -c 6,7`) with an empty
HOME, on a clean clone of commit 1cfa930, took 878 s. A reduced run of the
study (2 pairs, 2 leakage states) used five of the other cores for the
first 8 minutes.

| stage | wall time |
|---|---|
| packages (apt-get, already installed) | 3 s |
| tools (cmake build) | 77 s |
| cells (generation, GDS and the access table) | 68 s |
| char (signoff extract and em12t-char on ten cells at two corners) | 263 s |
| block (the multiplier netlist, OpenROAD, the GDS merge and Magic's extraction) | 72 s |
| unit tests (ctest, 130 tests) | 253 s |
| signoff run | 142 s |

The study's short run took 139 s of the test stage and the study's own code
tests 80 s. On commit 94c0db9, with the compacted cells, the same run took
1923 s while `make study JOBS=6` used the other six cores (tools 133 s,
cells 148 s, char 661 s, block 168 s, tests 572 s, signoff 234 s).

On commit 94c0db9 the study's short run of 8 pairs of the extracted TG-mult
took 230 s of the test stage. On commit 5a0309f, before compaction, the same run beside two
other busy cores took 1290 s (char 374 s, tests 381 s), and on commit
8682d25, before the study, 811 s.

On commit 97ba4e4, before place and route, the same run took 720 s, with
0 s for the block stage and 99 s for signoff. On commit 42346ab, before
the multiplier, it took 636 s.

The char stage runs each mirror adder's corner in about 2.5 min on one
core, so it is the longest. On commit 1e4c2bb, with four characterised
cells, the same run took 578 s, and on commit dac6fd5, before
characterisation, 327 s. The sizing bench's test runs the bench on the
extracted inverter and TG adder and three decks written apart from the
bench.

The two adders take most of the cells stage. In separate runs on one core,
beside the run of commit 2329865 on two other cores, em12t_fatg_1 took 16 and 20 s and
em12t_fa_1 50 and 55 s. A run of commit dd95fe8 the same way took 280 s,
with 83 s for the cells stage, so stage times move by up to a third between
runs on this machine. The unit test that draws both adders again and
compares their LEFs took 78 s of the test stage. The sizing sweep (`make sizing`) and the kit cells' characterisation
(`make compare`) are not part of CI.
