Cells
=====

The em12t cells so far are an inverter, a two-input AND, two full adders
and a well tap. Each has a schematic in ``cells/<cell>.spice`` and a functional Verilog model in
``cells/<cell>.v``. The schematics are netlists written apart from the layout
and are never derived from it. Every device is a ``sky130_fd_pr__nfet_01v8`` or a
``sky130_fd_pr__pfet_01v8`` with L = 0.15 um, and each device is one line
with ``w`` and ``l``, and ``nf`` where it is folded into fingers.

The AND2 is a NAND2 (series nfets, parallel pfets) followed by an inverter.
The nfet gated by A sits next to ``nand_out`` and the nfet gated by B next to
VGND, with ``stack`` between them.

em12t_fatg_1 is the 18-transistor transmission-gate adder of the multiplier's
tree, every device 0.42/0.15 um. An inverter makes ``a_b``. A transmission
gate passes B to node ``h`` while A is low, and a pair fed from A and
``a_b`` and gated by B drives ``h`` while A is high, so ``h`` is A xor B.
Inverters make ``h_b`` and ``cin_b``. SUM is a transmission-gate
multiplexer that takes ``cin_b`` when ``h`` is high and CIN when it is low,
and COUT one that takes CIN when ``h`` is high and A when it is low. SUM and
COUT are not restored, so A and CIN drive the outputs through the gates.

em12t_fa_1 is the 28-transistor mirror adder of the final ripple adder: the
24-transistor mirror core makes ``carry_b`` and ``sum_b``, and two
inverters restore COUT and SUM. ``carry_b`` gates the sum half, so the
carry path is the shorter one.

Ports
-----

The port order is the LEF's, which lists pins by name: inputs and outputs
of the adders first, then VGND VNB VPB VPWR (outputs named after V come
last, as X and Y). In the Verilog models the four supply ports exist only
when ``USE_POWER_PINS`` is defined.

================  ===========================  ============
Cell              Ports, in order              Function
================  ===========================  ============
em12t_inv_1       A VGND VNB VPB VPWR Y        Y = ~A
em12t_and2_1      A B VGND VNB VPB VPWR X      X = A & B
em12t_fatg_1      A B CIN COUT SUM VGND VNB    SUM = A ^ B ^ CIN,
                  VPB VPWR                     COUT = majority
em12t_fa_1        A B CIN COUT SUM VGND VNB    as em12t_fatg_1
                  VPB VPWR
em12t_tap_1       VGND VPWR                    none
================  ===========================  ============

The tap cell has no devices. Its taps join VPB to VPWR and VNB to VGND, so it
carries only the two rail ports.

Sizing
------

The block is for hearing aids, so every cell is sized for the least energy
at the delay of the nearest sky130_fd_sc_hd cell. The sizing bench
(``scripts/size_cell.py``, settings in ``benches/sizing.toml``) simulates
our cell and the kit's cell side by side at tt, 25 C and 1.8 V:

* each input switches in turn, driven by the kit's inv_1 from an ideal
  40 ps ramp with a 2 ns period, while the other inputs sit at the first
  states that sensitise it (B high for the AND2's A, and the reverse);
* the output drives a 10 fF capacitor;
* rise and fall are the output's edges, each timed between the 50 % points
  of input and output, and the mean is their average;
* the input capacitance is the charge the input draws from the driver on
  its rising edge, divided by 1.8 V;
* the energy per cycle of an input is 1.8 V times the charge drawn from the
  cell's own supply (VPWR and VPB) over one period plus the charge its
  input draws from the driver. The cell's energy is the sum over its inputs.

The kit's cells and the driver are extracted from the kit's GDS by
``signoff extract`` (Magic) on every run, into ``build/sizing``, and are
never committed. Every deck carries the kit cell's stages as well, and the
bench fails if they differ between decks by more than 0.1 %.

The choices are each row's common width, on the 0.01 um grid from 0.42 um to
the template's limit (1.00 um N, 1.25 um P), and each device's finger count
(one or two). A size is admissible when every input's mean delay is no
greater than the kit cell's for the same input (R12). Among the admissible
sizes within 2 % of the least energy, the one with the smaller worse edge is
taken (R13).

The sweep runs on the schematics, with two estimates standing in for the
layout:

* junction areas and perimeters from the template, in Magic's convention: a
  chain end is 0.30 um long (half a gate pitch less half a gate, plus half a
  licon and its end enclosure), and a junction between two gates is 0.31 um,
  split evenly between them. Each row is taken as one chain whose ends are
  the nets of odd terminal count, or the row's supply;
* the wire capacitance of a trial layout. For each finger pattern the bench
  writes a schematic at 0.55/0.70 um, draws it with ``em12t-cellgen``,
  extracts it with ``signoff extract`` and carries its coupling capacitors
  over to every candidate of that pattern. A pattern the generator cannot
  draw is left out of the sweep.

A coarse grid (N 0.42, 0.55, 0.70, 0.85, 1.00 and P 0.42, 0.55, 0.70, 0.85,
1.00, 1.25, for every drawable pattern) gives a first pick, and a 13 by 13
box of 0.01 um steps around it, moved inside the limits, the final one. The
number of ngspice runs is fixed by the number of drawable patterns, and each
run holds up to 60 stages on one thread.

Only the confirmation counts. The chosen size goes into the schematic,
``make cells`` draws it, ``signoff extract`` writes its netlist, and the
bench runs that netlist beside the kit cell.

The wire capacitance matters. A first version of the bench, run before
this commit without it, chose 0.42/0.88 um for the inverter and 0.42/0.48
um for the AND2. Both missed the kit's delay once extracted (86.8 against
81.2 ps, and 177.3 and 188.5 against 165.2 and 175.4 ps), because our nets
carry about twice the kit's wire capacitance (0.78 against 0.32 fF on the
inverter's A at 0.42/0.88 um). A second version carried one layout's
wiring to every finger pattern, and that misleads too: the inverter's
two-finger pull-up looked cheapest with the one-finger layout's wiring and
drew 51.60 fJ once extracted, about 4 % above the size finally chosen.

Running the bench
-----------------

From the repository root, with ``PDK_ROOT`` set::

   make sizing JOBS=8     # the sweep of each cell, printing the chosen schematic lines
   make confirm           # signoff extract, then the bench on each extracted cell

Each run empties and writes ``build/sizing/CELL/MODE``, one folder per
worker, with ``result.json`` and, for a sweep, every candidate in
``candidates.txt``.

Sizes
-----

``make sizing JOBS=8`` at commit f4aff9f chose these sizes, one finger
each, and ``make confirm`` at the same commit confirmed them. The sweep ran
6 ngspice runs and 4 trial layouts for the inverter (23 s) and 38 runs and
64 trial layouts, 30 of them drawable, for the AND2 (234 s), 4 min 21 s in
all on eight cores. Its predictions for the chosen sizes were within 0.9 %
of the confirmed delays and energies.

=============  ===========  =====  ========  ========  ========  ====  ======  ======
Cell           Device       Type   Drain     Gate      Source    Body  W (um)  L (um)
=============  ===========  =====  ========  ========  ========  ====  ======  ======
em12t_inv_1    pull_down    nfet   Y         A         VGND      VNB   0.53    0.15
em12t_inv_1    pull_up      pfet   Y         A         VPWR      VPB   1.05    0.15
em12t_and2_1   stack_a      nfet   nand_out  A         stack     VNB   0.42    0.15
em12t_and2_1   stack_b      nfet   stack     B         VGND      VNB   0.42    0.15
em12t_and2_1   pull_up_a    pfet   nand_out  A         VPWR      VPB   0.73    0.15
em12t_and2_1   pull_up_b    pfet   nand_out  B         VPWR      VPB   0.73    0.15
em12t_and2_1   out_down     nfet   X         nand_out  VGND      VNB   0.42    0.15
em12t_and2_1   out_up       pfet   X         nand_out  VPWR      VPB   0.73    0.15
=============  ===========  =====  ========  ========  ========  ====  ======  ======

The AND2's N row sits at the narrowest width, and its P row is set by the
delay: at 0.42 um the rise from A is 227 ps and the mean 188 ps against the
kit's 165 ps. The least admissible energy was 121.6 fJ at 0.42/0.64 um, and
0.42/0.73 um is taken within the 2 % band for a worse edge 9.8 ps faster.

The mirror adder keeps one finger per device, since its 2 ** 28 finger
patterns are out of reach, so only the two row widths are swept, with the
wiring of one trial layout at 0.55/0.70 um (18 sites). With two outputs,
each input switches under the first states of the others that toggle both
(B low and CIN high for A), and both edges of both outputs are held to the
kit fa_1's. ``scripts/size_cell.py sweep em12t_fa_1 --jobs 6`` at commit
97ff437 ran 11 ngspice runs in 518 s and chose 0.42/0.54 um, every nfet at
0.42 um and every pfet at 0.54 um. The least admissible energy was 427.6 fJ
at 0.42/0.49 um, and 0.42/0.54 um is taken within the 2 % band for a worse
edge of 501 ps against 529 ps. The TG adder is not swept, since the plan
fixes every device at 0.42/0.15 um.

Results
-------

``make confirm`` at commit f4aff9f printed these figures for the extracted
cells, each beside the extracted kit cell in the same deck. Delays are in ps,
capacitances in fF and energies per cycle in fJ.

=============  =====  =====  =====  =====  ========  ======  =====  ========  ======  ======  ======
Cell           Input  Rise   Fall   Mean   Kit mean  Ratio   Cin    Kit Cin   Energy  Kit     Ratio
=============  =====  =====  =====  =====  ========  ======  =====  ========  ======  ======  ======
em12t_inv_1    A      76.3   76.3   76.3   81.2      0.940   2.92   2.42      49.65   47.15   1.053
em12t_and2_1   A      170.4  127.4  148.9  165.2     0.901   2.28   1.63      60.31   58.27   1.035
em12t_and2_1   B      177.0  137.8  157.4  175.4     0.897   2.68   1.62      63.89   60.00   1.065
=============  =====  =====  =====  =====  ========  ======  =====  ========  ======  ======  ======

Every mean delay is under the kit cell's. Summed over the inputs, the
inverter draws 1.053 times the energy of inv_1 and the AND2 124.20 fJ
against 118.28 fJ, 1.050 times and2_1. The kit's rise and fall at the
same point are 101.8/60.7 ps (inv_1), 169.3/161.1 ps (and2_1 from A) and
172.6/178.2 ps (and2_1 from B).

``scripts/size_cell.py confirm`` on the extracted adders at commit dd95fe8,
after both were drawn again with every met1 landing along its track (design
review R19), gave these delays against the kit fa_1 in the same deck (ps).
At commit 97ff437, on the layouts before that change, every delay was
within 8.1 ps of these and every energy within 0.8 %.

=============  =====  ======  =====  =====  =====  ========  ======
Cell           Input  Output  Rise   Fall   Mean   Kit mean  Ratio
=============  =====  ======  =====  =====  =====  ========  ======
em12t_fa_1     A      COUT    290.4  384.3  337.4  379.6     0.889
em12t_fa_1     A      SUM     514.2  385.2  449.7  553.3     0.813
em12t_fa_1     B      COUT    290.4  372.4  331.4  357.9     0.926
em12t_fa_1     B      SUM     505.1  381.5  443.3  545.5     0.813
em12t_fa_1     CIN    COUT    280.6  330.6  305.6  339.1     0.901
em12t_fa_1     CIN    SUM     452.3  372.1  412.2  526.8     0.782
em12t_fatg_1   A      COUT    131.2  312.1  221.6  379.6     0.584
em12t_fatg_1   A      SUM     292.8  449.9  371.4  553.2     0.671
em12t_fatg_1   B      COUT    300.9  258.6  279.7  357.9     0.782
em12t_fatg_1   B      SUM     256.9  260.8  258.9  545.5     0.475
em12t_fatg_1   CIN    COUT    107.0  89.2   98.1   339.1     0.289
em12t_fatg_1   CIN    SUM     322.5  180.1  251.3  526.8     0.477
=============  =====  ======  =====  =====  =====  ========  ======

and these input capacitances (fF) and energies per cycle (fJ):

=============  =====  =====  ========  ======  ======  ======
Cell           Input  Cin    Kit Cin   Energy  Kit     Ratio
=============  =====  =====  ========  ======  ======  ======
em12t_fa_1     A      8.91   7.59      152.04  144.87  1.049
em12t_fa_1     B      8.51   6.45      149.91  141.16  1.062
em12t_fa_1     CIN    6.58   4.72      140.14  135.87  1.031
em12t_fatg_1   A      19.38  7.59      89.60   144.87  0.619
em12t_fatg_1   B      10.77  6.45      52.11   141.16  0.369
em12t_fatg_1   CIN    16.97  4.72      100.45  135.87  0.739
=============  =====  =====  ========  ======  ======  ======

Summed over the inputs, the mirror adder draws 442.08 fJ against fa_1's
421.90 fJ (1.048 times) and the TG adder 242.16 fJ (0.574 times). These
energies count the cell's own supply and the switching input's driver, while
the still inputs sit on ideal sources whose charge is not counted. The TG
adder's pass inputs (A and CIN) charge its outputs through the gates from
those sources, so its figure leaves that energy out (design review R18) and
is not comparable with one that counts every driver. The sweep had predicted
1.031 for the mirror adder; the trial layout's wiring at 0.55/0.70 um
differs from the drawn cell's. The TG adder's input capacitance of A and CIN
holds the output load that they drive through the gates, which is why it is
two to four times the kit's, and why it cannot be read as a gate load (see
the plan's characterisation notes).

The extra energy is wire capacitance. In the extracted netlists our inputs
carry 0.71 to 0.91 fF of it against the kit's 0.32 to 0.46 fF, and the
AND2's inner node 1.26 fF against 0.82 fF. The 4.08 um row puts more poly over field between the
rows, and the router grows every pin in li1 for the most access points
(A of the inverter reaches 9 points).

Area
----

``make cells`` printed these widths. The kit's cells are 2.72 um high, ours
4.08 um.

==============  =====  ==========  ===========  ==============  ==========  ===========
Cell            Sites  Width (um)  Area (um2)   Kit cell        Width (um)  Area (um2)
==============  =====  ==========  ===========  ==============  ==========  ===========
em12t_inv_1     3      1.38        5.63         inv_1           1.38        3.75
em12t_and2_1    5      2.30        9.38         and2_1          2.30        6.26
em12t_fatg_1    15     6.90        28.15        fa_1            9.20        25.02
em12t_fa_1      18     8.28        33.78        fa_1            9.20        25.02
em12t_tap_1     1      0.46        1.88         tapvpwrvgnd_1   0.46        1.25
==============  =====  ==========  ===========  ==============  ==========  ===========

The TG adder takes 13 gate columns, 15 sites. Design review R1 gave 13
sites as the lower bound, and R14 found that 11 and 12 columns cannot hold
it under the break and contact rules; the width stage proves 12 columns
unsat, so 15 sites is the least on this template. The mirror adder takes 16
columns, 18 sites, its Euler bound and R1's lower bound.

Metal 1 in the cells
--------------------

The router joins a net with a met1 jumper only where li1 alone cannot
route the cell (doc/cellgen.rst). The inverter and the AND2 need none. The
TG adder has 17 jumpers, two mcons each: B 3, A 2, CIN 2, COUT 2, a_b 2,
cin_b 2, h_b 2, SUM 1 and h 1. Its 13 columns hold nine signal nets, most
of which cross both transmission-gate multiplexers, and li1 keeps one net
per half column on a track. Since every landing lies along its track
(design review R19), the first placement at 13 columns left COUT or SUM
with two access points or fewer at every jumper cost, and the second routed
at the cheapest (10 li1 steps). The mirror adder has 5: carry_b 2, B 1,
CIN 1 and p_any 1. Each jumper on a pin's net is in the pin's PORT and the
others are OBS, so the block's router sees them. Several pins of the TG
adder are reached mostly through their jumpers, by via1 (SUM has no mcon
point and 4 via1 points), and the least union over every cell is 4 points
(doc/access.rst).

Checks of the bench
-------------------

``tests/test_sizing.py`` (ctest ``sizing_bench``) checks the selection with
made-up figures, the reader with missing, garbled, doubled and
wrong-signed ngspice output, and a deck that does not run. It draws one
trial layout and one too narrow to hold a contact. On the extracted
inverter it compares two figures with a hand calculation, within a factor
of 1.5:

* the energy of A against 1.8 V squared times the load, the extracted wire
  capacitance of A and Y and the gate area of A at 8.32 fF/um2 (toxe
  4.148 nm). The bench gave 49.65 fJ and the hand calculation 43.0 fJ;
* the input capacitance against the gate area and the wire capacitance of
  A: 2.92 against 2.68 fF.

``tests/cases/sizing_second.sp``, written apart from the bench, times the
kit's inv_1 driving 10 fF with ``meas when`` on a pwl ramp and must agree
with the bench's kit edges within 5 %. Its 101.8/60.7 ps edges differ by a
third, so a swapped edge cannot pass.
``tests/cases/sizing_second_adder.sp`` does the same for the two outputs:
the kit fa_1 driven on A with B low and CIN high, whose COUT follows A and
whose SUM inverts it. Its four edges (COUT 254.0/505.1 ps, SUM
639.6/466.9 ps) must agree with the bench's within 5 %, so a swapped output
or edge cannot pass either.

Caveats
-------

* The kit's cells use ``pfet_01v8_hvt``, ours ``pfet_01v8``. The energy per
  cycle holds no leakage, which the hvt devices cut.
* The trial layouts are drawn at 0.55/0.70 um. The wire capacitance of the
  chosen size differs a little from its pattern's.
* When the AND2 was swept, folding its output stage cost 6 columns rather
  than 4, and 34 of its 64 finger patterns could not be drawn in li1. With
  met1 jumpers the folded output stage now takes 4 columns
  (``Cells.And2TwoFingerOutputAddsOneColumn`` passes, with a jumper on X),
  but the AND2 has not been swept again, so its one-finger size stands as
  chosen.
* Pin growth costs energy. In a probe on a copy of commit f4aff9f with
  ``growPins`` left out (not committed), every pin still had its 3 access
  points, the inverter's A wire capacitance fell from 0.71 to 0.51 fF, and
  ``make confirm`` gave 48.01 fJ for the inverter (1.018 times inv_1) and
  120.92 fJ for the AND2 (1.022 times and2_1) at the same sizes, with
  every delay shorter. The plan asks the router for the most access points,
  so the rule stands until the plan weighs the two.
* Sizing runs at tt only. The ss corner comes with characterisation.
