Multiplier block
================

mult8 multiplies two signed 8-bit operands, P = A x B in two's complement.
It is a structural netlist of em12t cells, ``block/mult8/mult8.v``, written
by ``em12t-multgen --bits 8``. The same program writes the 16x16 block with
``--bits 16`` and the same tree in sky130_fd_sc_hd cells with ``--kit``.

===== ========= ======== =====================================
Port  Direction Width    Function
===== ========= ======== =====================================
A     input     8        multiplicand, two's complement
B     input     8        multiplier, two's complement
P     output    16       product, two's complement
===== ========= ======== =====================================

The block has no clock and no state. The netlist has no supply ports, and
the cells' VPWR, VGND, VPB and VNB are joined to the rails by the place and
route flow.

Structure
---------

- Every operand bit drives its eight partial-product gates through an
  em12t_buf_1.
- The partial products follow the modified Baugh-Wooley form. The 49 terms
  with no sign bit and the term A[7] B[7] are em12t_and2_1. The 14 terms
  with exactly one sign bit are em12t_nand2_1. Constant ones are added at
  columns 8 and 15.
- A Dadda tree reduces the columns to heights 6, 4, 3 and 2 in four stages.
  In each stage, columns are taken from the least significant end. A
  column whose height, with the carries it receives in that stage, is one
  above the target gets a half adder, and a taller one gets full adders.
  Each adder takes the oldest bits of its column.
- The tree's full adders are em12t_fatg_1. A half adder is SUM = AOI21(A,
  B, NOR2(A, B)) and COUT = AND2(A, B).
- The constant at column 8 is the first bit of that column, so the first
  full adder there in stage 1 takes it. With one input fixed at 1 the full
  adder becomes a plus-one half adder, SUM = OAI21(A, B, NAND2(A, B)) (the
  XNOR) and COUT = INV(NOR2(A, B)) (the OR).
- The final adder is a ripple chain of em12t_fa_1 over columns 1 to 14,
  with its carry-in from LO of an em12t_tie_1. P[0] is A[0] B[0].
- The constant at column 15 inverts the carry out of column 14, which
  gives P[15] through an em12t_inv_1. The carry out of the product is
  dropped.

So every row cell of the library but the tap and the fillers has a working
role in the block. The unit test ``Multgen.EveryCellWorks`` checks that
each kind appears, that every input is driven, and that every output is
read, except the tie cell's HI.

Cell counts
-----------

The table is the output of ``em12t-multgen --bits 8 --counts``. A column
per tree stage gives its target height. A half adder counts one NOR2, one
AOI21 and one AND2, and the plus-one half adder one NAND2, one OAI21, one
NOR2 and one INV.

============= ======== =========== =========== =========== =========== ============ =====
cell          operands stage 1 (6) stage 2 (4) stage 3 (3) stage 4 (2) ripple adder total
============= ======== =========== =========== =========== =========== ============ =====
em12t_and2_1        50           2           2           1           1            0    56
em12t_nand2_1       14           1           0           0           0            0    15
em12t_nor2_1         0           3           2           1           1            0     7
em12t_aoi21_1        0           2           2           1           1            0     6
em12t_oai21_1        0           1           0           0           0            0     1
em12t_inv_1          0           1           0           0           0            1     2
em12t_buf_1         16           0           0           0           0            0    16
em12t_tie_1          0           0           0           0           0            1     1
em12t_fatg_1         0           3          12           9          11            0    35
em12t_fa_1           0           0           0           0           0           14    14
all cells           80          13          18          12          14           16   153
============= ======== =========== =========== =========== =========== ============ =====

The tree has 6 half adders, 35 full adders and the plus-one half adder.
An unsigned 8x8 Dadda tree has 7 half adders and 35 full adders. The
constant at column 8 adds one bit, which costs one more full adder and
saves one half adder.

The kit Wallace tree is the same netlist with ``--kit``, with one
sky130_fd_sc_hd cell in place of each em12t cell. fa_1 stands for both of
our adders, so it has 49 instances, and every other count is the same. The
cell areas below are the widths in ``lef/`` and in the kit's LEF times the
row heights (4.08 um for em12t and 2.72 um for sky130_fd_sc_hd). They leave
out taps, fillers and routing.

============= ===== ================ ======================== ===== ================
em12t cell    count area (um2)       kit cell                 count area (um2)
============= ===== ================ ======================== ===== ================
and2_1           56 420.4            and2_1                      56 350.3
nand2_1          15 84.5             nand2_1                     15 56.3
nor2_1            7 39.4             nor2_1                       7 26.3
aoi21_1           6 56.3             a21oi_1                      6 30.0
oai21_1           1 7.5              o21ai_1                      1 5.0
inv_1             2 11.3             inv_1                        2 7.5
buf_1            16 90.1             buf_1                       16 60.1
tie_1             1 5.6              conb_1                       1 3.8
fatg_1           35 919.6            fa_1                        49 980.9
fa_1             14 420.4
all             153 2055.1           all                        153 1520.2
============= ===== ================ ======================== ===== ================

Our cells take 1.35 times the kit's area in this block. Our rows are 1.5
times as high as the kit's, and every cell but the AOI21 is as wide as its
kit cell or narrower (doc/cells.rst).

For N = 16 the same program gives 561 cells: 240 AND2, 31 NAND2, 15 NOR2,
14 AOI21, 1 OAI21, 2 INV, 32 BUF, 1 tie, 195 TG adders in six stages
(heights 13, 9, 6, 4, 3 and 2) and 30 mirror adders. The unit tests
``Multgen.HeightsAfterEachStage8`` and ``Multgen.HeightsAfterEachStage16``
compare the column heights after every stage with tables worked out
column by column from the stage heights, written into the tests, and ``Multgen.CellCounts8`` and ``Multgen.CellCounts16``
the number of each cell kind. ``Multgen.StageHeadingsNameTheirOwnHeight``
reads every stage heading of the 8-bit and 16-bit netlists and expects the
height of that stage.

Function check
--------------

``tests/mult8_tb.v`` drives every one of the 65536 operand pairs, waits
50 ns after each, and compares P with ``$signed(A) * $signed(B)`` using
``!==``, so an X or Z on any bit counts as a mismatch. It prints the number
of pairs and of mismatches. ``scripts/mult8_check.py`` compiles it with
Icarus Verilog and the netlist, runs it and reads that line. Any other line
from the simulator, a missing line, a compile error or a failed run fails
the check.

The cell models are the committed ``verilog/<cell>.v`` views. Icarus
leaves their specify delays out unless told otherwise, so the check is of
function only. In the bench, the cells are the ones that signoff's netlist
of the bench names, and a cell used by the multiplier that it does not
name fails the check.

The mult8 bench in ``signoff/em12t.toml`` runs the check on
``block/mult8/mult8.v`` and on the netlist OpenROAD writes after routing.
It prints ``mult8.pairs`` (the fewer of the two runs' pairs),
``mult8.netlist_mismatches`` and ``mult8.routed_mismatches``, which the
specification binds to at least 65536 pairs and no mismatch. signoff's
rebuilt check compares the committed netlist with the one ``make netlist``
writes.

The check's own tests are in ``tests/test_mult8.py``:

- A copy of the netlist with P[0] tied low (``tests/faults/mult8_p0_low.py``)
  gives exactly 16384 mismatches. P[0] is A[0] B[0], which is high in a
  quarter of the pairs. With P[0] left undriven every pair mismatches.
- A copy with A1 and B1 of the first AOI21 half adder exchanged
  (``tests/faults/mult8_ha_swap.py``) gives mismatches.
- A missing netlist, model or cell, a garbled netlist and simulator output
  with no pair count, two counts or an unknown line fail. So does an
  iverilog that exits 0 and writes no program, and the message names
  iverilog rather than the vvp run that would follow.
- The generator's netlists for 2 to 7 bits pass over every pair, the kit
  netlist passes over every pair with the kit's Verilog models, and the
  16-bit netlist passes on 65536 pairs drawn by ``$random`` with seed
  20261220.

Both damage scripts are also signoff faults (mult8_p0_low and
mult8_ha_swap), each of which must fail the mult8_netlist_mismatches row.

Run times
---------

These runs were pinned to two cores (``taskset -c 2,3``) on commit 97ba4e4,
beside a CI run on two other cores, two runs each for the 8-bit netlists:

============================================ ========== ========================
check                                        wall time  result
============================================ ========== ========================
mult8, every pair, em12t views               1.0-1.4 s  65536 pairs, 0 mismatches
mult8, every pair, kit netlist and models    2.4-2.5 s  65536 pairs, 0 mismatches
mult16, seeded sample, em12t views           16.9 s     65536 pairs, 0 mismatches
============================================ ========== ========================

In the CI run of 97ba4e4 on two cores, ``tests/test_mult8.py`` took 25 s
of the test stage, and signoff's spec check ran the mult8 bench at both
corners within its 54 s.

Place and route
---------------

``make block`` places and routes the generated netlist with OpenROAD
(``flow/mult8.tcl`` with the settings of ``flow/em12t.tcl``) on the cells
``make cells`` has just drawn, and ``scripts/block_gds.py`` (KLayout) puts
the cells' own GDS under the routed DEF, with the kit's layer map. Each
placed cell keeps its DEF name as GDS property 61, which Magic reads as the
instance's name. Magic then extracts the merged GDS flat
(``flow/extract_block.tcl``, doc/study.rst), so CI's short study run
(``tests/test_study_run.py``) simulates the routed block. The
flow runs on two threads with OpenROAD's default seeds. Two runs of it on
the tree of commit 8682d25 gave the same DEF and routed netlist.

- The kit's technology LEF, our site and cell LEFs and the tt Liberty are
  read. The tracks come from the template: ``scripts/tracks.py`` writes the
  li1, met1 and met2 tracks from ``tech/em12t.toml`` (met2 pitch 0.46 at
  0.23 across, met1 pitch 0.34 at 0.17 up), and met3 to met5 keep the
  technology LEF's.
- The core's lower-left corner lies 18 sites and 2 rows (8.28 um and
  8.16 um) from the die origin, so that nothing snaps. The row count is the
  nearest to a square core for the cells at 70 %. The core starts as wide
  as the cells alone would fill at 70 %, and the flow widens it one site at
  a time, running tapcell each time, while the cells and the taps still
  fill at least 70.0 %. It fails if OpenROAD's core differs from the one it
  asked for.
- em12t_tap_1 goes at each row end and every 14 um in between (tapcell
  with a distance of 14).
- Pins are placed on met2 and met3. The power grid has met1 rails on the
  rows (0.48 um), met4 straps (1.6 um at a 27.14 um pitch) and met5 straps
  (1.6 um at a 27.2 um pitch) with the VPWR and VGND pins.
- Global and detailed placement, mirroring, then the em12t_fill cells in
  every gap. The fillers are CLASS CORE SPACER and leave the utilisation.
- Global routing and detailed routing on met1 to met4, at most 64
  iterations. A violation left at the end fails the flow.
- ``mult8.odb``, ``mult8.def`` and the routed netlist ``mult8.v`` (taps and
  fillers left out) are written under temporary names and renamed last, so
  a failed run leaves no database.

The same flow routes the kit Wallace tree, ``em12t-multgen --bits 8 --kit``,
on the kit's rows with ``flow/kit.tcl``: sky130_fd_sc_hd cells,
unithd sites, tapvpwrvgnd_1 as the tap and end cap, the kit's fill cells,
every track from the technology LEF and a margin of 3 rows (8.16 um).
``make kit-block`` runs it with the merge, the Icarus check of both of
its netlists and the extraction. ``make wallace-block`` routes the study's
Wallace variant, ``em12t-multgen --bits 8 --tree-adder fa``, on our rows
with ``flow/em12t.tcl`` the same way. Neither is part of CI.

.. image:: mult8.png
   :width: 400

The picture is the routed mult8 of commit 68450cd from its GDS, drawn by
``scripts/block_picture.py`` (KLayout) with the kit's layer colours.

Results
~~~~~~~

The figures for both blocks are from ``make study JOBS=6`` at commit
68450cd, on the compacted cells, pinned to six cores (``taskset -c 0-5``)
while ``make confirm`` ran on the other two; its ``make block`` and
``make kit-block`` stages place and route each block on two threads. The
before column is mult8 at commit cce3586, before compaction, from
``make block JOBS=2`` in a clean clone pinned to two cores; its kit tree
from ``make kit-block`` in the same clone gave the same figures as the kit
column below, but 12 s of search and repair.

=========================================== ==================== ==================== ====================
figure                                      mult8 (em12t)        kit Wallace tree     mult8 before
=========================================== ==================== ==================== ====================
rows x sites                                13 x 126             17 x 107             14 x 134
core (um)                                   57.96 x 53.04        49.22 x 46.24        61.64 x 57.12
core area (um2)                             3074.2               2275.9               3520.9
core over the kit tree's                    1.351                1                    1.547
die (um)                                    74.52 x 69.36        65.78 x 62.56        78.20 x 73.44
cells, 153 instances (um2)                  2055.1               1520.2               2353.5
taps: end caps and row taps                 26 and 30            34 and 28            28 and 32
utilisation, cells and taps over the core   70.27 %              70.20 %              70.04 %
fillers                                     153                  160                  176
wire length, met1 (um)                      895                  1479                 1646
wire length, met2 (um)                      2344                 1937                 2654
wire length, met3 (um)                      1158                 98                   643
wire length, met4 (um)                      99                   44                   10
wire length, all (um)                       4498                 3559                 4955
vias, li1 to met1                           221                  449                  532
vias, met1 to met2                          595                  552                  580
vias, met2 to met3                          233                  31                   161
vias, met3 to met4                          6                    6                    4
violations after each routing iteration     114, 58, 54, 2, 0    21, 24, 10, 0        403, 304, 326, 37,
                                                                                      6, 4, 1, 1, 0
detailed routing, search and repair (s)     24                   16                   64
detailed routing, whole command (s)         71                   48                   125
DRC markers                                 0                    0                    0
LVS                                         1560 devices match   not run              1560 devices match
=========================================== ==================== ==================== ====================

The times are OpenROAD's elapsed times at whole seconds: search and
repair from its line after detailed routing completes, and the whole
command from that and the pin access, guide, track assignment and
preparation lines before it.

- mult8's DRC and LVS are signoff's routed check, run on the tree of
  commit 68450cd, which runs the kit's KLayout deck and Magic's rules on
  the GDS and compares Magic's extraction with the routed database. Its 1560 devices are what the cell counts give:
  6 in each AND2, 4 in each NAND2, NOR2, BUF and tie, 6 in each AOI21 and
  OAI21, 2 in each INV, 18 in each TG adder and 28 in each mirror adder. The kit Wallace tree's DRC is the kit's KLayout
  deck (``sky130A_mr.drc`` with ``feol``, ``beol`` and ``offgrid``) run on
  its own with ``klayout -b`` on its GDS at commit 8682d25, which found no
  marker; the kit tree's netlist, flow and cells have not changed since.
  No LVS was run on the kit block.
- mult8.routed_mismatches is 0 on 65536 pairs in the mult8 bench. The kit
  block's routed netlist gave 0 on 65536 pairs too, with the kit's models.
- mult8_route.utilisation_pct, from ``scripts/utilisation.py`` on the DEF
  and the LEF sizes, is 70.269 % (ctest ``block_flow`` on the tree of
  commit 68450cd). The test ``routed_hand_count`` counts it apart from the
  script (2160.197 um2 of cells and taps over 3074.198 um2), and the same
  cells in a core one site wider per row fill 69.715 %.
  The script refuses rows that do not fill the box around them, such as
  two rows that start at different x, and the test ``utilisation_failures``
  holds it to that with the upper row of a small DEF one site to the left.
- own_drc runs its licon.9 deck on the block's GDS as well as on each cell.

Our core is now 1.35 times the kit's, down from 1.55 before compaction,
and our wire 1.26 times the kit's, down from 1.39. Detailed routing starts
from 114 violations after its first iteration, against 403 before, and
needs five iterations where it needed nine. More of our wire is on met3
than before (1158 um against 643 um) and far less on met1 (895 um against
1646 um): the narrower cells leave fewer free met1 tracks between their
pins, but we have not looked into it further. Both blocks end with no
violation.

The flow's failures are tested in ``tests/test_block.py``: a missing LEF,
a core target of 100 %, which global placement refuses, and a netlist cell
with no LEF each end with a message naming the step and leave no database.
