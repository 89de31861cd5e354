Characterisation
================

``em12t-char`` (``src/char``, settings in ``benches/char.toml``) writes
the Liberty of every drawn cell at tt_025C_1v80 and ss_100C_1v60 and a
Verilog model with specify delays. It simulates the netlist that
``signoff extract`` writes (``build/extracted/CELL.spice``), the same one
that signoff's logic and arcs checks simulate, with the kit's combined
models.

Timing is claimed at tt_025C_1v80 and ss_100C_1v60 only, and no supply or
temperature range is claimed. At 1.6 V the slow cells are slower at lower
temperature, so the ss_100C_1v60 Liberty does not bound them there.

One ngspice process serves one cell at one corner. Its deck loads the
models once and runs every table point from a ``.control`` block, changing
the input source and the loads with ``alter``. Processes run as many at once
as ``--jobs`` (by default the number of cores), each on one thread. ngspice's
own init file sets two OpenMP threads whatever OMP_NUM_THREADS says, so each
run folder gets a ``.spiceinit`` with ``set num_threads=1``. With two threads
per run and as many runs as cores, runs spun in libgomp for minutes.

Method
------

* Every input switches under every state of the other inputs that toggles
  an output. An arc with one such state gets one timing group. An arc with
  several (SUM from every input, and COUT from every input of the adders)
  gets one group per state with its ``when`` and ``sdf_cond``, and the
  sense of that state.
* Tables are 7 input slews (10 ps to 1.5 ns, 20 % to 80 %) by 7 loads
  (0.5 fF to 155 fF), close to the kit's fa_1 grid. The input is a straight
  ramp of 0 % to 100 % in slew / 0.6. Delays are timed at 50 %, slews from
  20 % to 80 %, each from the last crossing in its window, so a glitch
  before the final edge is not timed. While one output is timed, every
  other output carries the same load.
* Each edge is a transient of its own that starts from the operating point
  before it. A run of the rising and the falling edge in one transient
  left SUM of the TG adder at 1.34 V of 1.6 V, 10 ns after the rising edge at
  ss with 155 fF, and gave a fall 17 % faster than from rest.
* A transient lasts the ramp plus 1 ns plus 60 kohm times the load. Its
  largest step is the least of 20 ps, a 400th of that time and half the ramp
  (at least 2 ps). The input's corners are breakpoints.
* Internal energy per edge is the charge drawn from VPWR and VPB over the
  transient, times the supply, less the mean leakage over the same time and
  less the load's CV2 when the output rises. An edge that switches two outputs
  gives each half. This is the convention that signoff's arcs check
  simulates: the cell's own supply under an ideal ramp. It leaves out what a
  pass input delivers through the gates, so cells are compared on the sizing
  bench's boundary instead (doc/cells.rst, design review R24).
* Pin capacitance is the input charge over the swing at 53 ps and 0.5 fF,
  the greatest over the side states, for the rising and the falling edge;
  ``capacitance`` is the greater of the two. The TG adder's A and CIN drive
  the outputs through the gates, so theirs grows with the load, which NLDM
  cannot hold. The TG adder's tables hold for an ideal source on the pin.
  A cell that drives A, B or CIN also charges the outputs through the
  gates, so STA of a path through these inputs is not bounded by the
  Liberty. With a buffer driving the input it is optimistic at the larger
  loads.
* Leakage is the supply current at each input state from an operating
  point. ``cell_leakage_power`` is the worst state.
* The Verilog model is the functional model of ``cells/CELL.v`` with a
  specify block of the tt tables at 122 ps and 8.8 fF (index 3 of each),
  one path per timing group, with ``if`` for the conditional ones.
  ``timescale`` is 1 ns.

A failed ngspice run, a measure missing from its output or a line that
cannot be read stops the program with the cell, the corner and the reason.
It writes nothing then, and removes the library's files and the cells'
Verilog from an earlier run before it starts.

``make char`` runs ``signoff extract`` and ``em12t-char`` on the built
cells; ``make views`` copies ``build/lib`` to ``lib/`` and ``build/verilog``
to ``verilog/``, and signoff's ``rebuilt`` check holds the committed copies
to a fresh build in CI.

Checks
------

signoff's logic, liberty and arcs checks run in CI at both corners on every
drawn cell. The run of ``signoff run signoff/em12t.toml --only
liberty,arcs,logic`` at commit dae45fc passed all 25 logic items, 53
liberty items and 466 arcs items on the first four cells, and the run of
``.ci/run`` on a clean clone of commit 42346ab all 53, 117 and 650 on the
ten cells with logic. The largest arc error per cell, read from the
``report.json`` of the second run (delay and slew against ngspice, signed
table minus ngspice; the first four cells gave the same figures in both):

=============  ============  =======  ========  =====================================
Cell           Corner        Error    Table     Item
                                      less
                                      ngspice
=============  ============  =======  ========  =====================================
em12t_inv_1    tt_025C_1v80  -0.32 %  -0.2 ps   slew A to Y, rise
em12t_inv_1    ss_100C_1v60  -0.42 %  -0.2 ps   slew A to Y, rise
em12t_and2_1   tt_025C_1v80  -0.21 %  -1.4 ps   slew B to X, rise
em12t_and2_1   ss_100C_1v60  -0.44 %  -10.0 ps  slew B to X, rise (2266 ps)
em12t_nand2_1  tt_025C_1v80  +0.34 %  +0.1 ps   slew B to Y, fall
em12t_nand2_1  ss_100C_1v60  -0.28 %  -2.0 ps   slew A to Y, fall
em12t_nor2_1   tt_025C_1v80  -0.29 %  -1.2 ps   slew B to Y, fall
em12t_nor2_1   ss_100C_1v60  -0.50 %  -0.8 ps   slew A to Y, rise
em12t_aoi21_1  tt_025C_1v80  -0.42 %  -0.5 ps   slew B1 to Y, rise, when !A1&!A2
em12t_aoi21_1  ss_100C_1v60  -0.38 %  -0.5 ps   slew B1 to Y, rise, when !A1&!A2
em12t_oai21_1  tt_025C_1v80  -0.42 %  -6.0 ps   slew B1 to Y, fall, when A1&A2
em12t_oai21_1  ss_100C_1v60  -0.44 %  -0.8 ps   slew B1 to Y, fall, when A1&A2
em12t_buf_1    tt_025C_1v80  -0.17 %  -0.9 ps   delay A to X, rise
em12t_buf_1    ss_100C_1v60  -0.54 %  -0.4 ps   slew A to X, fall
em12t_fatg_1   tt_025C_1v80  +0.64 %  +7.0 ps   delay CIN to COUT, rise, when A&!B
em12t_fatg_1   ss_100C_1v60  +0.56 %  +10.0 ps  delay CIN to COUT, rise, when A&!B
em12t_fa_1     tt_025C_1v80  -0.52 %  -0.5 ps   slew B to COUT, rise, when A&!CIN
em12t_fa_1     ss_100C_1v60  -0.63 %  -0.4 ps   slew A to SUM, rise, when B&!CIN
=============  ============  =======  ========  =====================================

The arcs check allows 5 % or 2 ps. The tie cell has no arc, and its logic
items hold HI and LO at their rails at both corners.

The planted fault ``fatg_xor_cut_sim`` cuts the li1 of node ``h`` in the
built TG adder (the damage script of ``fatg_xor_cut_lvs``). signoff's logic
check on the damaged layout's netlist fails it on a vector: COUT at 1.2 V
after 1.87 ns where the model says 0, going from A=0 B=0 CIN=0 to A=1. No
shunt was needed; ngspice ran with the gates of ``h`` floating.

``tests/unit/test_char.cpp`` holds the function parser, the side states and
senses of the adder's non-unate SUM, the reader on a failed, garbled,
doubled and missing measure, the deck's measure names, the worst leakage in
both orders, the earliest crossing a table accepts (just before and just
after it), and the Liberty and Verilog writers on a made-up adder. Three
cases hold the internal energy per edge to the convention above, with
measures written for the test and expected values worked out beforehand:
an inverter, a buffer and the adder with A switching both outputs. In each,
the two edges draw different supply charges, the leakage states differ,
and the output rises on one edge and falls on the other. Leakage added
instead of taken off, a charge of the wrong sign, both edges written to one
table, or the load's CV2 taken off the falling output each fails them.
``tests/test_char.py`` (ctest ``char_checks``) runs the program on a missing
netlist, a models file that does not exist, garbled settings and a window
too short for the output to cross, each of which must fail with its reason
and leave no library or model, a stale one included. It also compares one
table point with a hand calculation: the inverter's fall at 10 ps and 60 fF,
261.1 ps in the table against 241.3 ps from 0.69 R C, with R the nfet's 0.75 Vdd / Idsat (5.77 kohm from 234 uA in a DC operating point) and C the load and the extracted wire capacitance on Y (60.6 fF), within a factor of 1.5.

A second hand calculation holds the inverter's internal energy at 10 ps and
0.5 fF, on the Liberty's boundary: the charge from VPWR and VPB under an
ideal ramp on A, with the load's CV2 taken off the rise. When Y rises and A
falls, the supply charges Y's capacitance to VGND and VNB, twice the
capacitance between A and Y, and A's capacitance to VPWR and VPB. When Y
falls, it charges Y's capacitance to VPWR and VPB and takes back A's. Wire
capacitance comes from the extracted netlist. The devices' gate and
junction capacitances are ngspice's BSIM4 values at the two DC operating
points, averaged. Short-circuit current is left out. The table's rise must
lie within a factor of 1.5 of the hand figure, and its fall within a
quarter of the hand rise of the hand fall, so a factor of 2 or the two
edges swapped fails. On the Liberty built from the code of commit 7f16b8f
the case printed a rise of 8.00 fJ against a hand figure of 8.11 fJ
(2.503 fF) and a fall of -0.94 fJ against -0.34 fJ (-0.104 fF). The fall
is negative because the input's rise returns charge to VPWR through the
pfet's gate.

Run time
--------

``em12t-char --jobs 2`` on the four drawn cells at both corners, pinned to
two cores (``taskset -c 0,1``), took 5 min 12 s and 8 min 48 s of CPU time,
with the jobs in corner order. The mirror adder's two runs take about
2.5 min each, so the program now starts the jobs largest first, by side
states times devices. One run of each adder holds 12 side states and
1,176 transients, the inverter's 98.
In the run of ``.ci/run`` on a clean clone of commit 1e4c2bb, pinned to two
cores, the char stage (``signoff extract`` and ``em12t-char`` with the jobs
largest first) took 241 s. With the six cells of commit 42346ab added (the tie has
no arc and characterises in one operating point), the same stage took
286 s.

Beside the kit
--------------

The comparison below is of the cells before compaction. ``make compare``
characterises the kit's inv_1, and2_1 and fa_1 from their extracted
layouts with the same program and settings at tt, and
``scripts/compare_cells.py`` reads both libraries at one point: an input
slew of 53 ps and a load of 8.8 fF. Delay is the worst timing group's mean
of rise and fall, slew the worst of its rise and fall, capacitance the
largest input pin's, and leakage the mean over the input states.

``make compare`` at commit dae45fc printed these figures. Input
capacitance (Cin) is in fF and leakage in nW:

============  ========  =====  ====  =====  =======  ======  =====
Cell          Kit cell  Cin    Kit   Ratio  Leakage  Kit     Ratio
============  ========  =====  ====  =====  =======  ======  =====
em12t_inv_1   inv_1     2.92   2.42  1.206  0.260    0.0047  55.3
em12t_and2_1  and2_1    2.68   1.63  1.647  0.361    0.0127  28.5
em12t_fatg_1  fa_1      15.37  7.59  2.025  0.085    0.037   2.29
em12t_fa_1    fa_1      8.97   7.59  1.182  0.274    0.037   7.42
============  ========  =====  ====  =====  =======  ======  =====

and these delays and slews in ps, with the energy per cycle in fJ:

============  =====  =====  =====  =====  =====  =====  ======  ======  =====
Cell          Delay  Kit    Ratio  Slew   Kit    Ratio  Energy  Kit     Ratio
============  =====  =====  =====  =====  =====  =====  ======  ======  =====
em12t_inv_1   74.8   81.8   0.914  80.9   107.3  0.754  55.86   53.30   1.048
em12t_and2_1  155.0  177.5  0.873  115.5  113.0  1.023  136.48  130.31  1.047
em12t_fatg_1  367.9  539.5  0.682  407.0  118.6  3.433  357.41  347.64  1.028
em12t_fa_1    431.9  539.5  0.801  160.8  118.6  1.356  367.34  347.64  1.057
============  =====  =====  =====  =====  =====  =====  ======  ======  =====

The energy column is not from the Liberty. It is the sizing bench's energy
per cycle summed over the inputs, from ``make confirm`` at commit 49ab557
(doc/cells.rst): the charge from the cell's own supply and from every
input's kit inv_1 on its own 1.8 V supply, with every output on 10 fF. The Liberty's internal energy counts the cell's own supply
only and is not used to compare cells (design review R24).

The areas of the committed cells beside the kit's are in doc/cells.rst.
The kit's pull-ups are hvt where ours are pfet_01v8, and before compaction
our leakage was 28 to 55 times the kit's for the inverter and the AND2, 7.4
times for the mirror adder and 2.3 times for the TG adder. Every cell was then faster than its kit cell at this point.
The TG adder's outputs are not restored, which gave it 3.4 times fa_1's
slew, and its pass inputs twice fa_1's input capacitance.
