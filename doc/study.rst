Study at tt
===========

"A low-power transmission-gate-based 16-bit multiplier for digital hearing
aids" claims that transmission-gate tree adders roughly halve a Wallace
multiplier's dynamic energy (its Sections 5 and 6, Table 5: 3.1 against
6.0 uW/MHz). We test the claim on our own routed blocks after extraction.
Three 8x8 signed multipliers come from the same generator and the same
place and route flow, and differ only in their cells:

============ ==================== ===================== ========== =========================================
variant      tree adders          other cells           rows       netlist
============ ==================== ===================== ========== =========================================
TG-mult      em12t_fatg_1         em12t                 em12t      ``em12t-multgen --bits 8``
Wallace      em12t_fa_1           em12t                 em12t      ``em12t-multgen --bits 8 --tree-adder fa``
kit Wallace  sky130_fd_sc_hd fa_1 sky130_fd_sc_hd       unithd     ``em12t-multgen --bits 8 --kit``
============ ==================== ===================== ========== =========================================

All three have the same Baugh-Wooley partial products, the same Dadda tree
of 35 full adders and 14-bit ripple adder, and 153 cells (doc/block.rst).
This note covers the first point, tt_025C_1v80 at 1.8 V. The ss and 0.9 V
points, the activity figures, the delay cross-checks and the comparison
with the paper's trends come later, on compacted cells (design review R32).

Method
------

Extraction
~~~~~~~~~~

``make block``, ``make wallace-block`` and ``make kit-block`` place and
route each netlist at 70 % with ``flow/mult8.tcl`` and merge the cells' GDS
under the routed DEF. Magic then extracts each merged GDS with the kit's
magicrc and the same commands (``flow/extract_block.tcl``):

- ``extract all`` with Magic's default extract options. A trial extraction
  made before this study, and not repeated here, turned them off and
  enabled only capacitance and coupling. That dropped Magic's adjustments
  and gave 17.8 fF instead of 0.12 fF on one AND2 internal node.
- ``ext2spice hierarchy off`` and ``cthresh 0``, so the netlist is flat and
  keeps every area and coupling capacitance.
- No resistance. In a trial made before this study, and not repeated
  here, leaving contact resistance out moved a five-stage TG chain's delay
  by 7 % at 1.8 V, so settling times here may read a little short. Energy
  is not affected to first order.

Each merged cell carries its DEF name, so a node of the netlist reads
``instance/pin`` and maps back to the routed netlist. From one extraction
of the same routed block to the next, Magic writes the same capacitors in
another order, with other names and either node first, and that alone
moved the short run's supply energy by 0.02 %. ``study.py`` therefore
writes the block's capacitors sorted by their nodes, so that one routed
block gives one deck. Every figure below was taken before that change,
with Magic's order. The TG-mult has 1560
devices, the Wallace variant 1910 and the kit Wallace 1908.

Bench
~~~~~

``scripts/study.py`` wraps each extracted netlist as a subcircuit and
writes one ngspice deck per chunk of the sequence. Settings are in
``benches/study.toml``.

- Each operand bit is driven by a sky130_fd_sc_hd__inv_1 from an ideal
  50 ps ramp. Each product bit is loaded by the input of a
  sky130_fd_sc_hd__inv_1. Drivers and loads have supplies of their own
  (VDRV and VLOAD), and the block has its own VPWR (VBLK).
- The kit's combined model library at tt, 25 C, 1.8 V. ngspice uses KLU
  and a largest time step of 0.1 ns. On a 3-pair run of the TG-mult, KLU
  took 39 s of analysis against Sparse 1.3's 196 s and gave the same block
  charge.
- One random sequence of signed operand pairs (seed 20261220) serves every
  variant. It has 101 pairs. Pair 0 is the state the sequence starts from,
  and each later pair is one transition, held for one period.
- The 100 transitions are cut into 4 chunks of 25, a setting and never the
  core count. Each chunk is one single-threaded ngspice run in a folder of
  its own, and starts from the DC operating point of the previous chunk's
  last pair, so every pair is one simulated transition (R30). ``JOBS``
  chunks run at once.

Function and period
~~~~~~~~~~~~~~~~~~~

Every product is sampled at the end of its period, at VDD/2, and compared
with the exact signed product (R22). A product still wrong there is a
mismatch and is reported as late, with its settling time. The settling
time runs from the midpoint of the ideal ramp, so it includes the kit
driver, to the last VDD/2 crossing of any product bit before the sample
point. For a late product it runs to the first time point after the sample
point, within one more period, at which the product reads right.

The period is the same for all variants (R25, R34). ``study.py probe`` runs
the first 8 transitions of the sequence on every variant at a period of
20 ns, and takes the longest settling time of any product bit, times 1.5,
rounded up to whole nanoseconds. These first runs are part of
``make study`` and of its run time.

Figures and their boundaries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============================ ==========================================================================
figure                       what it counts
============================ ==========================================================================
dynamic energy per multiply  VBLK's charge over the 100 periods times VDD, less the leakage power times
                             the 100 periods, over the 100 transitions. It holds every cell of the block
                             and the charge the block puts on the load inverters' gates. The operand
                             nets and the block's input buffers' gates are charged by the drivers from
                             VDRV, and the loads' own switching by VLOAD, so neither is in it.
uW/MHz                       the same figure, 1 fJ per multiply being 0.001 uW/MHz
drivers' energy              VDRV's charge over the same periods times VDD, over the transitions, the
                             drivers' leakage included
leakage power                VBLK's current times VDD at a DC operating point, the mean over 16
                             fixed-seed operand pairs (seed 20261221), drivers and loads apart, at
                             ngspice's default gmin of 1e-12 S across each junction, each state
                             solved twice (below)
leakage at low gmin          the same at a gmin of 1e-15 S
gmin share                   the leakage power less the leakage at low gmin: the current ngspice's
                             own junction conductance carries, not the devices
settling time                the worst and the mean over the 100 transitions, as defined above
core area, cells             the box of the rows of the routed DEF, and the cells but taps and fillers
ngspice run time             the wall time of the variant's 4 chunk runs, added up, each on one core
============================ ==========================================================================

Leakage solves
~~~~~~~~~~~~~~

``study.py`` writes one leakage deck per variant, gmin and solve, and runs
them ``JOBS`` at once. Each deck holds the 16 states in turn and takes the
block's supply current at each DC operating point.

- The first solve uses KLU and the check solve Sparse 1.3, at the same
  Newton tolerances. A state whose two currents differ by more than 1 % of
  the smaller fails the run, and so does a state that either solve leaves
  without a current. The error names the state and no result is written.
- ngspice's last resort for an operating point, a transient from the
  supplies (``optran``), is turned off. It ends with no Newton test, and on
  a trial at a gmin of 1e-15 S it printed 93 uA for state 0 of the
  TG-mult, whose checked current there is 19.9 nA. An operating point that
  Newton, gmin stepping and source stepping all miss is therefore an error
  of the run, never a figure.
- At the default gmin the tolerances are reltol 1e-6, vntol 1 nV and abstol
  1e-15 A, so Newton's last step at a node is under 1.8 uV at VDD and 1 nV
  at ground. The widest devices of the three blocks conduct 0.30 mS
  (pfet_01v8, W 1.06 um), 0.24 mS (the kit's pfet_01v8_hvt, W 1.00 um) and
  0.73 mS (nfet_01v8, W 0.66 um) with 1 mV across the channel, so a node's
  error can carry at most 0.54 nA through a pull-up and 0.7 pA through a
  pull-down. That is 2.7 % of the TG-mult's least state current (19.8 nA),
  2.4 % of the Wallace variant's (22.7 nA) and 30 % of the kit's (1.46 nA,
  0.43 nA through its pull-up). The kit's block found no operating point at
  state 0 with reltol 1e-7 and vntol 10 nV, so its bound cannot be brought
  lower this way, and its figure rests on the agreement of the two solves
  as well.
- At a gmin of 1e-15 S the kit's block found no operating point with reltol
  1e-6 on a trial of state 10, with either solver, so that point takes
  reltol 1e-5 and vntol 0.1 uV. Its bound is ten times looser, 5.4 nA
  through a pull-up, so the figures at low gmin rest on the two solves'
  agreement, which the results below give.

On commit fa7ed2f the deck took every state with KLU at ngspice's default
tolerances (reltol 1e-3, vntol 1 uV) and no check. State 10, (92, -33),
read 638.85 nW where the checked solves give 45.06 nW, and the TG-mult's
mean read 79.20 nW instead of 42.09 nW. At that state Newton stopped with
the internal node ``and_a0_b1/a_63_47#`` of the AND2 that forms a0·b1 at
1.79834 V instead of 1.80000 V. The 1.7 mV error lies inside reltol times
1.8 V, so the test passed, while the AND2's on pull-up (pfet_01v8, W
0.73 um) drove 330 nA into a node that nothing drains.

Checks on the energy figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The node charge check compares the supply energy with a second figure from
the same run's node voltages. Each node's capacitance is every extracted
capacitor on it, counted whole, with the gate capacitance (BSIM4's cgg) of
every device it drives and the junction capacitance (capbd, capbs) of every
device it is a drain or source of, at the first pair's operating point. The
product nets add the load inverters' gates, and the operand nets the
junctions of the drivers' outputs. Each node then contributes VDD times its
capacitance times every rise of its voltage, partial swings and glitches
included. The block's nodes, without the rails and the operand nets, are
set against VBLK's energy, and the operand nets against VDRV's. CI runs it on 8
transitions of the extracted TG-mult at an 8 ns period
(``tests/test_study_run.py``), and each pair must agree within a factor of
1.5, so a factor of 2, a swapped sign or the wrong supply fails it.

The zero-delay hand figure counts the same capacitance, times VDD squared,
once for each rise of a net between settled states in a zero-delay Icarus
run of the same pairs. A node inside a cell rises as often as the cell's
outputs, on average. It leaves out glitches and short-circuit current, so
it sits below the supply energy by their share. ``make study`` gives it for
every variant over the whole sequence.

``python3 tests/test_study_run.py`` gave these for the 8 transitions. The
block rows come from commit 238119f, and the drivers' row from commit
e8e20e7, which added the drivers' check and gave the same block rows:

================================== =========== ============== =======
figure per transition              supply (fJ) second (fJ)    ratio
================================== =========== ============== =======
block, VBLK, leakage included      3397        3197 (nodes)   1.06
block, zero-delay hand figure      3397        2197           1.55
drivers, VDRV                      181         202 (operands) 0.90
================================== =========== ============== =======

The zero-delay ratio of 1.55 lies outside 1.5. That case stays in the test
as a listed miss (``tests/misses``), since the ratio measures the glitches
and short-circuit current the hand figure leaves out. On the first 3 of
those pairs, the product bits crossed VDD/2 upwards 25 times in ngspice
where the settled products rose 12 times.

Two more figures are checked on the toy block of ``tests/test_study.py``,
whose product bits are its operand bits through two inverters, each with
its own load:

- Leakage. The leakage deck's current at the last pair's DC operating point
  against the block's mean current over the last 1.5 ns of a 6 ns period
  of the chunk deck, run with the gear method because the trapezoidal
  method leaves the supply current ringing from step to step. On commit
  e8e20e7 both read 3.437 nA. The bound is a factor of 1.5.
- gmin share. The toy block's leakage at a gmin of 1e-15 S against the
  default 1e-12 S. Each of its 32 inverters has exactly one junction with
  VDD across it whatever its input, so the difference should be 32 times
  the gmin difference times VDD squared, 103.58 pW. The leakage solves give
  103.57 pW (commit 10ee9a9), and the bound is a factor of 1.5.
- Settling. The reader's settling time of each of 3 pairs against
  ngspice's own measure of the last VDD/2 crossing of every product bit in
  the same deck, within 1 ps.

Results at tt
-------------

The figures come from ``make study JOBS=6`` on commit fa7ed2f, run on
cores 2 to 7 (``taskset``) while a CI run used cores 0 and 1. It took
1626 s in all, the place and route, merge and extraction of the three
blocks included. The probe's worst settling times over 8 transitions were
4.70, 4.68 and 5.23 ns, so the period is 8 ns for all three.

================================= ========= ========= ============
figure                            TG-mult   Wallace   kit Wallace
================================= ========= ========= ============
transitions                       100       100       100
mismatches                        0         0         0
dynamic energy per multiply (fJ)  3565      3642      3331
dynamic energy (uW/MHz)           3.565     3.642     3.331
drivers' energy (fJ)              173       194       102
leakage power (nW)                42.1      47.1      2.83
worst settling time (ns)          5.87      4.78      6.22
mean settling time (ns)           3.95      3.19      3.60
core area (um2)                   3521      3801      2276
cells                             153       153       153
extracted devices                 1560      1910      1908
routed wire (um)                  4955      4839      3559
zero-delay hand figure (fJ)       2225      2367      2019
dynamic energy over hand figure   1.60      1.54      1.65
ngspice, 4 chunks (s)             989       1154      1235
ngspice, probe (s)                215       266       290
================================= ========= ========= ============

The routed wire is OpenROAD's total after detailed routing, from the flow
logs of the same run. The leakage decks took 125, 153 and 191 s.

The TG-mult's leakage in the table is the checked solves' figure on the
same extraction of commit fa7ed2f (``study.py leakage --netlist`` at commit
10ee9a9). The run itself read 79.2 nW, a mis-solve of one state described
under Leakage solves. Its dynamic energy takes leakage power times the
sequence off the supply charge, so the corrected leakage adds 0.3 fJ to the
TG-mult's 3565 fJ, which the table does not include.

======================= ============== ====================== ============== ============
ratio                   TG over        the paper's TG-mult    TG over kit    Wallace over
                        Wallace        over Wallace                          kit
======================= ============== ====================== ============== ============
dynamic energy          0.98           0.52 (Table 5)         1.07           1.09
worst settling time     1.23           2.45 (Table 5)         0.94           0.77
core area               0.93           0.95 (Table 5)         1.55           1.67
leakage power           0.89           0.59 (Fig. 6)          14.9           16.6
======================= ============== ====================== ============== ============

At tt and 1.8 V the TG-mult does not halve the Wallace tree's energy. It
uses 0.98 times the energy of our Wallace variant and 1.07 times that of
the kit's. The figures point to these reasons:

- Capacitance. The two em12t blocks differ only in their 35 tree adders.
  At settled activity the TG-mult switches 0.94 times our Wallace's
  capacitance (2225 against 2367 fJ): 2118 fF on the nets between cells
  against 2281 fF, and 1063 fF inside the cells against 1111 fF. On the
  sizing bench's boundary the TG adder reads 1.028 times em12t_fa_1 (R24),
  so the cell itself saves nothing.
- Glitches. The supply energy is 1.60 times the zero-delay figure for the
  TG-mult, 1.54 for our Wallace and 1.65 for the kit's. At 1.8 V the TG
  adders filter no more of the spurious activity than the mirror adders on
  this measure. The paper's filtering rests on transmission gates of a few
  hundred kilohms at 0.75 V (its Section 7), and the 0.9 V point will show
  whether it appears at the lower supply.
- Area and wire. Our cells are wider than the kit's (R28), so the em12t
  cores are 1.55 and 1.67 times the kit's and their routed wire 1.39 and
  1.36 times as long. The kit's zero-delay figure is 0.91 times the
  TG-mult's.
- Leakage. The kit's cells have pfet_01v8_hvt pull-ups where ours have
  pfet_01v8 (the hvt flavour is not built yet). We expect that to account
  for most of the factors of 15 and 17. The leakage is not broken down by
  device here. The TG-mult leaks 0.89 times our Wallace, against the
  paper's 0.59. Three quarters of the kit's 2.83 nW is ngspice's own gmin
  across the junctions (below), so the factors against the kit mostly
  measure that conductance.

The worst settling time of the TG-mult is 1.23 times our Wallace's, far
from the paper's 2.45 at 0.75 V. Every product of every variant was right
at the 8 ns sample point. The longest settling time of the whole sequence,
6.22 ns (kit), is 1.19 times the probe's and leaves the period 1.29 times
it.

After fa7ed2f, a late product's settling time became the first time point
after the sample point at which it reads right (commit 238119f). No
product was late in this run, so no figure above depends on it.

Results on the compacted cells
------------------------------

``make study JOBS=6`` on commit 68450cd, after the cells were compacted,
ran on cores 0 to 5 while ``make confirm`` and then a CI run used cores 6
and 7. It took 2056 s in all, the three blocks included. The probe's worst
settling times over 8 transitions were 4.39, 5.20 and 5.23 ns, so the
period stayed 8 ns. The kit tree's netlist, flow and cells did not change,
and its figures came out as in the table above. The boundaries are those
of the first run.

================================= ========= ========= ============
figure                            TG-mult   Wallace   kit Wallace
================================= ========= ========= ============
transitions                       100       100       100
mismatches                        0         0         0
dynamic energy per multiply (fJ)  3504      3612      3331
dynamic energy (uW/MHz)           3.504     3.612     3.331
drivers' energy (fJ)              169       166       102
leakage power (nW)                42.1      47.1      2.83
worst settling time (ns)          5.65      5.20      6.22
mean settling time (ns)           3.84      3.17      3.60
core area (um2)                   3074      3284      2276
routed wire (um)                  4498      4365      3559
zero-delay hand figure (fJ)       2186      2341      2019
dynamic energy over hand figure   1.60      1.54      1.65
ngspice, 4 chunks (s)             1409      1930      2059
================================= ========= ========= ============

Compaction took the TG-mult's energy from 3565 to 3504 fJ (0.983 times)
and its worst settling time from 5.87 to 5.65 ns, and the Wallace
variant's energy from 3642 to 3612 fJ. The TG-mult is now 0.97 times our
Wallace's energy and 1.05 times the kit's, and its core 1.35 times the
kit's where it was 1.55. The ngspice times are longer than the first run's because
the other two cores were busy throughout.

The short run of ``tests/test_study_run.py`` on the same commit gives a
zero-delay ratio of 1.54 over its 8 transitions, against 1.55 before, and
``tests/misses`` lists it at that value.

Checked leakage
---------------

``python3 scripts/study.py leakage --work build/leakage --jobs 6`` on
commit 10ee9a9 solved the 16 states of the three blocks that ``make
block``, ``make wallace-block`` and ``make kit-block`` built there, at both
gmins and with both solvers, on cores 0 to 5. The same command with
``--netlist`` and ``--jobs 2`` on cores 6 and 7 solved the TG-mult of commit
fa7ed2f, built in a worktree of that commit.

================================== ========== ========= ========= ============
figure                             TG-mult    TG-mult   Wallace   kit Wallace
                                   fa7ed2f
================================== ========== ========= ========= ============
leakage power (nW)                 42.09      42.09     47.08     2.83
leakage at low gmin (nW)           39.24      39.24     44.95     0.71
gmin share (nW)                    2.85       2.85      2.14      2.13
gmin share of the leakage          6.8 %      6.8 %     4.5 %     75.1 %
least state (nW)                   35.70      35.70     40.81     2.62
largest gap between two solves     0.002 %    0.002 %   0.02 %    0.73 %
ngspice, 4 decks (s)               808        927       789       901
================================== ========== ========= ========= ============

- The TG-mult's 16 states read the same on both commits to within
  0.001 nW, so compaction did not change its leakage. The 79.2 nW of the
  first run came from the mis-solve alone.
- The Wallace variant's 47.1 nW and the kit's 2.83 nW stand. The TG-mult
  leaks 0.89 times our Wallace and 14.9 times the kit's block.
- ngspice's gmin carries 2.1 to 2.8 nW of each block's leakage, three
  quarters of the kit's figure. Without it the TG-mult leaks 56 times the kit's block and our
  Wallace 64 times, and these are the ratios that the hvt flavour's
  leakage must be set against.
- The largest gap between the two solves, 0.73 %, is the kit's at low
  gmin, where the tolerances are looser. At the default gmin the kit's
  solves agreed within 0.19 % on a trial with the same tolerances.

Not built yet
-------------

- The ss_100C_1v60 and tt 0.9 V points, with periods of their own.
- Activity: alpha_F and alpha_S of every adder output against the
  zero-delay run, and the distribution of glitch excursions.
- Delay: the worst delay against OpenSTA's longest path on the Wallace
  variant, and the Elmore estimate of the TG-mult's longest
  transmission-gate chain against that chain's own end node (R31), and the
  energy against OpenSTA's power from the same activity.
- EDP and the comparison with the paper's Table 6.
- The cell table on the sizing bench's boundary (R24) and the kit cells'
  characterisation beside it.

signoff/pending keeps the row ``brief:study:energy_delay`` for them.
