Cells
=====

The em12t cells are an inverter, a buffer, two-input AND, NAND and NOR
gates, an AND-OR-invert and an OR-AND-invert gate, a tie cell, two full
adders, a well tap and fillers of 1, 2, 4 and 8 sites. Each has a schematic in ``cells/<cell>.spice`` and a functional Verilog model in
``cells/<cell>.v``. ``em12t-char`` adds specify delays to that model in
``verilog/<cell>.v`` and writes the Liberty in ``lib/``
(doc/characterisation.rst). The schematics are netlists written apart from the layout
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

The NAND2, NOR2, AOI21 and OAI21 are single static stages, and the buffer
is two inverters. In the AOI21 the A1 and A2 nfets are in series and B1's
nfet beside them, with the pfets of A1 and A2 in parallel above B1's. The
OAI21 is its dual.

The tie cell gives HI through a pfet whose gate is held low by a
diode-connected nfet, and LO through an nfet whose gate is held high by a
diode-connected pfet. There is no cross-coupled pair, so the cell has one
state whichever way its nodes start.

The fillers carry the rails, the well and the implants of every logic
cell and nothing else.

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
em12t_buf_1       A VGND VNB VPB VPWR X        X = A
em12t_and2_1      A B VGND VNB VPB VPWR X      X = A & B
em12t_nand2_1     A B VGND VNB VPB VPWR Y      Y = ~(A & B)
em12t_nor2_1      A B VGND VNB VPB VPWR Y      Y = ~(A | B)
em12t_aoi21_1     A1 A2 B1 VGND VNB VPB VPWR   Y = ~((A1 & A2) | B1)
                  Y
em12t_oai21_1     A1 A2 B1 VGND VNB VPB VPWR   Y = ~((A1 | A2) & B1)
                  Y
em12t_tie_1       HI LO VGND VNB VPB VPWR      HI = 1, LO = 0
em12t_fatg_1      A B CIN COUT SUM VGND VNB    SUM = A ^ B ^ CIN,
                  VPB VPWR                     COUT = majority
em12t_fa_1        A B CIN COUT SUM VGND VNB    as em12t_fatg_1
                  VPB VPWR
em12t_tap_1       VGND VPWR                    none
em12t_fill_N      VGND VNB VPB VPWR            none
================  ===========================  ============

The tap cell has no devices. Its taps join VPB to VPWR and VNB to VGND, so it
carries only the two rail ports.

Sizing
------

The block is for hearing aids, so every cell is sized for the least energy
at the delay of the nearest sky130_fd_sc_hd cell. The sizing bench
(``scripts/size_cell.py``, settings in ``benches/sizing.toml``) simulates
our cell and the kit's cell side by side at tt, 25 C and 1.8 V:

* every input has its own kit inv_1 on its own 1.8 V supply. The switching
  input's inverter is fed from an ideal 40 ps ramp with a 2 ns period, and
  a still input's inverter from the rail that gives the input its state;
* each input switches in turn under every state of the others that toggles
  an output (one state for the inverter and the AND2, four for each input
  of an adder);
* every output drives a 10 fF capacitor;
* rise and fall are the output's edges, each timed between the 50 % points
  of input and output, and the mean is their average. The output slew is
  timed between 20 % and 80 % of the supply, as in the kit's Liberty;
* the input capacitance is the charge the input draws from its inverter on
  its rising edge, divided by 1.8 V;
* the energy per cycle of an input under one side state is 1.8 V times the
  charge drawn over one period from the cell's own supply (VPWR and VPB)
  and from the supply of every input's inverter, the still ones included.
  A pass input (A and CIN of the TG adder, and B into node ``h``) charges
  the outputs through the gates, so its inverter's supply pays for part of
  the outputs' swing (design review R18). The ideal ramp and rails that
  feed the inverters' gates are outside the boundary.

Each arc's delay and slew is given as the mean over the side states that
toggle its output and as the worst of them, and each input's energy as the
mean and the worst over its side states. A cell's energy is the sum
over its inputs of the mean, and its worst the sum of the worst.

The kit's cells and the driver are extracted from the kit's GDS by
``signoff extract`` (Magic) on every run, into ``build/sizing``, and are
never committed. Every deck carries the kit cell's stages as well, and the
bench fails if they differ between decks by more than 0.1 %.

The choices are each row's common width, on the 0.01 um grid from 0.42 um to
the template's limit (1.00 um N, 1.25 um P), and each device's finger count
(one or two). A size is admissible when every input's mean delay is no
greater than the kit cell's for the same input (R12), both taken as means
over the side states. Among the admissible sizes within 2 % of the least
mean energy, the one with the smaller worse mean edge is taken (R13).

The sweep runs on the schematics, with two estimates standing in for the
layout:

* junction areas and perimeters from the template, in Magic's convention: a
  chain end is 0.265 um long (the end gate's edge distance less half of
  difftap.3 and half a gate), and a junction between two gates is 0.28 um
  (the shared distance less a gate), split evenly between them. Magic's
  extraction of the compacted cells gives the same lengths. Each row is
  taken as one chain whose ends are the nets of odd terminal count, or the
  row's supply. The sweeps below ran before compaction, with 0.30 and
  0.31 um;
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
``candidates.txt``. Each folder gets a ``.spiceinit`` that sets
``num_threads=1``, because ngspice's own init file sets two OpenMP threads
whatever OMP_NUM_THREADS says. The sweeps of commit 49ab557 below ran before
this, each ngspice run on two threads.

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

After the bench was changed to drive every input from its own inverter and
to count every driver (design review R18), the sweep was run again at commit
49ab557 (``scripts/size_cell.py sweep CELL --jobs 6``, pinned to six cores).
It kept every size within the 2 % band of its least admissible energy, and
its tie-break would take other sizes:

* the inverter, 6 runs in 33 s: least admissible 55.33 fJ at 0.49/0.95 um.
  It would take 0.54/1.05 um for a worse edge of 76.88 ps, where the drawn
  0.53/1.05 um gives 77.00 ps at 56.30 fJ, 0.15 % less energy;
* the AND2, 73 runs in 970 s: every one of the 64 finger patterns is now
  drawable, 5 to 9 sites. Least admissible 135.39 fJ at 0.42/0.49 um with
  the output pfet in two fingers, and 135.45 fJ for one finger at
  0.42/0.70 um, the pattern drawn. It would take 0.42/0.56 um with the output
  pfet in two fingers, 6 sites against 5, at 138.06 fJ for a worse edge of
  165.7 ps, against 180.3 ps for one finger at 0.42/0.70 um;
* the mirror adder, 51 runs in 2594 s with the wiring of one trial layout:
  least admissible 355.65 fJ at 0.42/0.49 um, the size the first sweep
  found least too. It would take
  0.42/0.55 um at 362.48 fJ, where the drawn 0.42/0.54 um gives 361.38 fJ
  with a worse edge 2.8 ps slower (377.1 against 374.3 ps).

We keep the drawn sizes. Each stays admissible on the extracted cell, which
is the bar the work sets for a change, and the tie-break gives speed no bar
asks for at up to 2 % more energy, and for the AND2 one more site, which the
rule does not weigh.

The NAND2, NOR2, AOI21, OAI21 and buffer were swept on the same bench
(``scripts/size_cell.py sweep CELL --jobs 6`` on six cores, each ngspice run
on one thread). The NAND2, NOR2 and buffer were swept over all 16 finger
patterns, all drawable, and each chose one finger per device. The AOI21 and
OAI21 keep one finger per device: a sweep of the AOI21 over its 64 patterns
had run 78 of 175 coarse runs after 14 minutes and was stopped. Each row's
width was swept with the wiring of one trial layout.

==============  ====  ========  ===========  ====  ====  ============
Cell            Runs  Time (s)  Kit cell     N     P     Ratio
                                             (um)  (um)  (energy)
==============  ====  ========  ===========  ====  ====  ============
em12t_nand2_1   23    163       nand2_1      0.66  0.91  1.041
em12t_nor2_1    23    189       nor2_1       0.42  1.06  1.027
em12t_aoi21_1   19    418       a21oi_1      0.42  1.06  1.013
em12t_oai21_1   19    293       o21ai_1      0.42  1.06  1.014
em12t_buf_1     12    89        buf_1        0.43  0.76  1.042
==============  ====  ========  ===========  ====  ====  ============

The ratio is the sweep's prediction of the mean energy per cycle against
the kit cell's. The tie cell has no input for the bench to switch, so it
keeps every device at 0.42 um, and the fillers have no devices.

Results
-------

``make confirm`` at commit 68450cd, on the compacted cells, printed these
figures for every extracted cell, each beside the extracted kit cell in the
same deck, on the boundary given under Sizing: every input on its own kit
inv_1, and the charge of the cell's supply and of every inverter's supply.
It took 4 min 13 s on two cores. Delays and slews are in ps, capacitances in
fF and energies per cycle in fJ. Mean is the mean over the side states that
toggle the output, of the mean of rise and fall, and Worst the longest edge
under any of them.

=============  =====  ======  =====  =====  =====  ========  =====  =====  =========  =====
Cell           Input  Output  Rise   Fall   Mean   Kit mean  Ratio  Worst  Kit worst  Ratio
=============  =====  ======  =====  =====  =====  ========  =====  =====  =========  =====
em12t_inv_1    A      Y       75.4   75.4   75.4   81.2      0.929  75.4   101.8      0.741
em12t_and2_1   A      X       168.8  125.6  147.2  165.2     0.891  168.8  169.3      0.997
em12t_and2_1   B      X       174.2  134.5  154.4  176.0     0.877  174.2  178.1      0.978
em12t_nand2_1  A      Y       87.3   89.4   88.4   97.3      0.909  89.4   106.1      0.843
em12t_nand2_1  B      Y       93.6   92.7   93.2   103.1     0.904  93.6   113.7      0.823
em12t_nor2_1   A      Y       154.6  98.2   126.4  140.6     0.899  154.6  214.4      0.721
em12t_nor2_1   B      Y       143.4  90.3   116.8  132.9     0.879  143.4  202.7      0.707
em12t_aoi21_1  A1     Y       161.5  156.0  158.7  162.0     0.980  161.5  223.9      0.721
em12t_aoi21_1  A2     Y       167.4  156.2  161.8  171.0     0.946  167.4  239.0      0.700
em12t_aoi21_1  B1     Y       135.0  90.4   112.7  127.7     0.883  153.4  223.3      0.687
em12t_oai21_1  A1     Y       169.1  156.4  162.8  173.0     0.941  169.1  242.6      0.697
em12t_oai21_1  A2     Y       159.1  143.1  151.1  166.2     0.909  159.1  233.8      0.680
em12t_oai21_1  B1     Y       75.6   130.7  103.1  113.7     0.907  150.1  143.8      1.044
em12t_buf_1    A      X       140.5  121.3  130.9  139.8     0.936  140.5  159.4      0.881
em12t_fatg_1   A      SUM     463.4  373.3  418.3  446.6     0.937  595.9  639.0      0.933
em12t_fatg_1   A      COUT    272.7  201.7  237.2  375.9     0.631  410.7  504.6      0.814
em12t_fatg_1   B      SUM     409.2  316.3  362.7  427.1     0.849  541.7  608.5      0.890
em12t_fatg_1   B      COUT    373.0  310.7  341.9  344.3     0.993  387.3  474.7      0.816
em12t_fatg_1   CIN    SUM     218.9  132.6  175.8  417.2     0.421  324.4  575.2      0.564
em12t_fatg_1   CIN    COUT    99.9   89.8   94.8   330.5     0.287  100.0  441.3      0.227
em12t_fa_1     A      SUM     391.6  378.5  385.0  446.6     0.862  521.3  639.0      0.816
em12t_fa_1     A      COUT    288.2  354.2  321.2  375.9     0.854  367.3  504.6      0.728
em12t_fa_1     B      SUM     396.0  382.6  389.3  427.1     0.911  523.3  608.5      0.860
em12t_fa_1     B      COUT    285.3  361.6  323.5  344.3     0.940  365.4  474.7      0.770
em12t_fa_1     CIN    SUM     378.9  381.5  380.2  417.2     0.911  480.0  575.2      0.834
em12t_fa_1     CIN    COUT    275.6  331.0  303.3  330.5     0.918  337.0  441.3      0.764
=============  =====  ======  =====  =====  =====  ========  =====  =====  =========  =====

Every mean delay is under the kit cell's, so every size stays admissible and
no cell was swept again. Under its one side state the AND2's rise from A is
0.5 ps under the kit's slower edge, and the OAI21's fall from B1 is slowest
when only one of A1 and A2 is high (150.1 ps against the kit's 143.8 ps);
the rule holds the mean. The TG adder's B to COUT mean is the closest to
its bar (0.993).

The output slews (20 % to 80 %), mean over the side states:

=============  =====  ======  =====  =====  ========  ========
Cell           Input  Output  Rise   Fall   Kit rise  Kit fall
=============  =====  ======  =====  =====  ========  ========
em12t_inv_1    A      Y       90.2   66.4   120.5     52.7
em12t_and2_1   A      X       126.7  80.0   125.5     64.3
em12t_and2_1   B      X       126.7  80.3   125.5     65.3
em12t_nand2_1  A      Y       105.5  86.8   124.3     87.9
em12t_nand2_1  B      Y       112.5  86.3   132.5     87.7
em12t_nor2_1   A      Y       186.1  89.2   250.2     57.5
em12t_nor2_1   B      Y       186.1  81.9   250.2     54.1
em12t_aoi21_1  A1     Y       188.2  156.9  250.8     96.6
em12t_aoi21_1  A2     Y       195.9  156.8  267.9     96.5
em12t_aoi21_1  B1     Y       174.0  84.1   234.4     55.9
em12t_oai21_1  A1     Y       199.4  151.8  273.4     93.4
em12t_oai21_1  A2     Y       199.4  138.8  273.4     87.3
em12t_oai21_1  B1     Y       94.6   133.0  180.5     83.2
em12t_buf_1    A      X       120.0  77.6   148.8     66.1
em12t_fatg_1   A      SUM     393.4  174.6  128.4     103.5
em12t_fatg_1   A      COUT    462.8  135.8  128.1     116.3
em12t_fatg_1   B      SUM     395.1  172.2  128.5     103.2
em12t_fatg_1   B      COUT    340.0  168.0  128.8     118.1
em12t_fatg_1   CIN    SUM     404.2  133.3  128.2     102.6
em12t_fatg_1   CIN    COUT    343.1  123.7  128.7     117.9
em12t_fa_1     A      SUM     185.2  117.2  128.4     103.5
em12t_fa_1     A      COUT    182.9  129.2  128.1     116.3
em12t_fa_1     B      SUM     185.3  117.5  128.5     103.2
em12t_fa_1     B      COUT    182.3  126.5  128.8     118.1
em12t_fa_1     CIN    SUM     185.4  117.6  128.2     102.6
em12t_fa_1     CIN    COUT    183.5  130.6  128.7     117.9
=============  =====  ======  =====  =====  ========  ========

The TG adder's outputs are not restored, so they rise two to four times as
slowly as fa_1's and carry that slew to the next stage.

Input capacitance (mean over the side states) and energy per cycle, mean
and worst; the rows marked all sum the inputs:

=============  =====  ======  =====  =======  ======  ======  =====  ======  ======  =====
Cell           Input  States  Cin    Kit Cin  Mean    Kit     Ratio  Worst   Kit     Ratio
=============  =====  ======  =====  =======  ======  ======  =====  ======  ======  =====
em12t_inv_1    A      1       2.84   2.42     55.25   53.30   1.037  55.25   53.30   1.037
em12t_inv_1    all                            55.25   53.30   1.037  55.25   53.30   1.037
em12t_and2_1   A      1       2.46   1.63     65.88   64.27   1.025  65.88   64.27   1.025
em12t_and2_1   B      1       2.60   1.62     68.50   66.04   1.037  68.50   66.04   1.037
em12t_and2_1   all                            134.39  130.31  1.031  134.39  130.31  1.031
em12t_nand2_1  A      1       2.92   2.48     56.55   55.07   1.027  56.55   55.07   1.027
em12t_nand2_1  B      1       2.86   2.43     58.78   57.25   1.027  58.78   57.25   1.027
em12t_nand2_1  all                            115.33  112.32  1.027  115.33  112.32  1.027
em12t_nor2_1   A      1       2.79   2.44     59.14   57.60   1.027  59.14   57.60   1.027
em12t_nor2_1   B      1       2.78   2.50     55.59   54.95   1.012  55.59   54.95   1.012
em12t_nor2_1   all                            114.72  112.54  1.019  114.72  112.54  1.019
em12t_aoi21_1  A1     1       2.89   2.60     61.69   60.00   1.028  61.69   60.00   1.028
em12t_aoi21_1  A2     1       2.54   2.36     61.88   61.47   1.007  61.88   61.47   1.007
em12t_aoi21_1  B1     3       2.71   2.57     56.29   56.19   1.002  57.61   58.19   0.990
em12t_aoi21_1  all                            179.86  177.66  1.012  181.18  179.66  1.008
em12t_oai21_1  A1     1       2.64   2.36     61.63   61.13   1.008  61.63   61.13   1.008
em12t_oai21_1  A2     1       2.88   2.72     59.05   59.75   0.988  59.05   59.75   0.988
em12t_oai21_1  B1     3       2.72   2.21     56.89   54.63   1.041  59.67   56.98   1.047
em12t_oai21_1  all                            177.57  175.51  1.012  180.35  177.86  1.014
em12t_buf_1    A      1       2.60   2.23     66.02   64.18   1.029  66.02   64.18   1.029
em12t_buf_1    all                            66.02   64.18   1.029  66.02   64.18   1.029
em12t_fatg_1   A      4       15.15  7.37     147.24  120.33  1.224  153.19  151.51  1.011
em12t_fatg_1   B      4       7.31   6.38     120.74  116.19  1.039  140.54  147.76  0.951
em12t_fatg_1   CIN    4       16.64  4.88     87.75   111.12  0.790  106.99  141.51  0.756
em12t_fatg_1   all                            355.73  347.64  1.023  400.71  440.78  0.909
em12t_fa_1     A      4       8.05   7.37     126.67  120.33  1.053  160.39  151.51  1.059
em12t_fa_1     B      4       8.41   6.38     127.84  116.19  1.100  161.17  147.76  1.091
em12t_fa_1     CIN    4       6.77   4.88     121.92  111.12  1.097  152.19  141.51  1.076
em12t_fa_1     all                            376.44  347.64  1.083  473.76  440.78  1.075
=============  =====  ======  =====  =======  ======  ======  =====  ======  ======  =====

Against the same bench before compaction (commit 49ab557 for the inverter,
the AND2 and the adders, a2d4053 for the others), every ratio but the
mirror adder's fell or held: the inverter from 1.048 to 1.037, the AND2
from 1.047 to 1.031, the NAND2 from 1.036 to 1.027, the buffer from 1.044
to 1.029, the NOR2 from 1.024 to 1.019 and the TG adder from 1.028 to
1.023. The AOI21, now with a spare column, rose from 1.006 to 1.012, and
the OAI21, with its inputs' access reserved in li1, from 1.009 to 1.012.
The mirror adder rose from 1.057 to 1.083 (367.34 to 376.44 fJ). Its
extracted wiring is about the same, 16.51 fF before and 16.30 fF after in
all and 12.61 and 12.78 fF on its signal nets, and the cause of the rise
was not examined.

The TG adder draws 1.023 times fa_1's mean energy and the mirror adder
1.083 times. The TG adder's pass inputs A and CIN draw 2.1 and 3.4 times the
kit's input charge, since they swing COUT and SUM through the gates, and A
alone costs 1.224 times fa_1's A. Its worst state per input is cheaper than
fa_1's, 0.909 times in all.

The Liberty's internal energy, when characterisation writes it, is drawn
from the cell's own supply under an ideal input ramp. That is another
boundary, on which the TG adder leaves out what its pass inputs deliver,
so it is never used to compare cells here (design review R24).

The extra energy is wire capacitance. Before compaction our inputs carried
0.71 to 0.91 fF of it against the kit's 0.32 to 0.46 fF. The 4.08 um row
puts more poly over field between the rows, and the router grows every pin
in li1 for the most access points.

Area
----

``make cells`` printed these widths on the compacted cells, and the kit's
come from its LEF. The kit's cells are 2.72 um high, ours 4.08 um. Before
compaction (commit cce3586) the NAND2, NOR2, buffer and tie took 4 sites,
the AOI21, OAI21 and AND2 5, the TG adder 15 and the mirror adder 18.

==============  =====  ==========  ===========  ==============  ==========  ===========
Cell            Sites  Width (um)  Area (um2)   Kit cell        Width (um)  Area (um2)
==============  =====  ==========  ===========  ==============  ==========  ===========
em12t_inv_1     3      1.38        5.63         inv_1           1.38        3.75
em12t_and2_1    4      1.84        7.51         and2_1          2.30        6.26
em12t_nand2_1   3      1.38        5.63         nand2_1         1.38        3.75
em12t_nor2_1    3      1.38        5.63         nor2_1          1.38        3.75
em12t_aoi21_1   5      2.30        9.38         a21oi_1         1.84        5.00
em12t_oai21_1   4      1.84        7.51         o21ai_1         1.84        5.00
em12t_buf_1     3      1.38        5.63         buf_1           1.38        3.75
em12t_tie_1     3      1.38        5.63         conb_1          1.38        3.75
em12t_fatg_1    14     6.44        26.28        fa_1            7.36        20.02
em12t_fa_1      16     7.36        30.03        fa_1            7.36        20.02
em12t_tap_1     1      0.46        1.88         tapvpwrvgnd_1   0.46        1.25
em12t_fill_1    1      0.46        1.88         fill_1          0.46        1.25
em12t_fill_2    2      0.92        3.75         fill_2          0.92        2.50
em12t_fill_4    4      1.84        7.51         fill_4          1.84        5.00
em12t_fill_8    8      3.68        15.01        fill_8          3.68        10.01
==============  =====  ==========  ===========  ==============  ==========  ===========

Every cell but the AOI21 is as wide as its kit cell or narrower. The widths
follow from the gate placement distances (doc/template.rst): two gates and
their edges take 1.38 um, three 1.81 um, and the TG adder's 13 gates with
no break 6.11 um. The mirror adder's 16 columns hold 14 gate columns and a
break in both rows, 0.95 um once compacted, and come to 7.06 um, 16 sites.

The AOI21 stays one site wider than a21oi_1. Its output must cross the
band between the N and P rows. No li1 runs between two gates 0.43 um apart
through the band, and a li1 wire beside the end gate's pad at the edge
needs 0.51 um from that gate's centre to the side, where 4 sites leave
0.505 um. The output therefore crosses in met1, and on both of its 4-site
layouts the met1 bar took the met2 track beside an input, which was left
with 0 or 2 access points at every jumper cost, with its access reserved
too. The generator then kept a spare column at the right edge, 5 sites
(design review R29). The OAI21 routes its output at 4 sites with its
inputs' access reserved. ``Cells.WidthsAgainstTheKit`` lists the AOI21 as
a miss in ``tests/misses``.

The TG adder still takes 13 gate columns, as R14 found, and the mirror
adder 16, its Euler bound and R1's lower bound. The width stage counts
columns, so these are the compacted widths of the least column counts,
not the least compacted widths.

Tie cell power-up
-----------------

``benches/tie_powerup.sp`` is signoff's ``tie_powerup`` bench: VPWR ramps
from 0 V to the supply in 1 us with 10 fF on HI and LO, and from the moment
VPWR passes 1.0 V the deck takes the largest gap of HI below VPWR and of LO
above VGND, as shares of VPWR. The spec rows ``tie_hi_gap`` and
``tie_lo_gap`` in ``signoff/em12t.toml`` hold both to 10 % at tt and ss. In
the signoff run of ``.ci/run`` on a clean clone of commit ab9cad7, HI's gap
was 4.76 % at tt and 0.37 % at ss, and LO's 0.0097 % at tt and 0.0021 % at
ss. HI turns on close to VPWR = 1.0 V, so the gap is steep in threshold,
and under mismatch at tt it exceeds 10 % on some samples.

``tests/test_tie_powerup.py`` (ctest ``tie_powerup_bench``) runs the deck
on stand-ins: dividers at 0.85 and 0.15 of VPWR must read 15.0 % on both
gaps, and HI held 0.5 V under VPWR must read 50 %, its gap at VPWR = 1.0 V
(55.6 % if the count began at 0.9 V). The extracted tie must stay under
10 %, and a netlist without the cell must fail.

Metal 1 in the cells
--------------------

The router joins a net with a met1 jumper only where li1 alone cannot
route the cell (doc/cellgen.rst). On the compacted cells of commit 68450cd
the inverter, the tie and the 5-site AOI21 need none. The NAND2, NOR2,
OAI21 and buffer each carry their output over the band on one jumper, and
the AND2 carries X on one. The AND2's B sits between two gates whose pads
leave it no li1 path to a met2 track, so B takes two pin landings, each an
mcon under a met1 landing 0.37 um along its track (m1.6), which a via1 on
either met2 track beside it reaches. The TG adder has 14 jumpers: A, B,
CIN, ``cin_b`` and ``h_b`` 2 each and COUT, SUM, ``a_b`` and ``h`` 1 each,
and routes at a jumper cost of 40. The mirror adder has 8: ``carry_b`` 3,
and B, CIN, COUT, SUM and ``sum_b`` 1 each, at a cost of 10. Each jumper or
landing on a pin's net, with its mcons, is in the pin's PORT and the others
are OBS, so the block's router sees them. The least union over every cell
is 3 points (doc/access.rst).

Checks of the bench
-------------------

``tests/test_sizing.py`` (ctest ``sizing_bench``) checks the selection with
made-up figures, among them a mean of 75 ps from a rise of 80 ps and a fall
of 70 ps, and a two-output size ranked by its slower output's worse edge
with the outputs and the candidates in both orders. It checks the mean and
worst over side states in both orders, the side states of a full adder, the
deck's still inputs (an input held high has its inverter fed from 0 V) and
one supply per inverter. The reader is given missing, garbled, doubled and
wrong-signed ngspice output, a missing driver charge and a missing slew,
and a deck that does not run. It draws one trial layout and one too narrow
to hold a contact. On the extracted inverter it compares two figures with
a hand calculation, within a factor of 1.5:

* the energy of A against 1.8 V squared times the load, the extracted wire
  capacitance of A and Y, the gate area of A at 8.32 fF/um2 (toxe
  4.148 nm) and the wire capacitance of the driving inverter's output. The
  bench gave 55.86 fJ and the hand calculation 44.30 fJ;
* the input capacitance against the gate area and the wire capacitance of
  A: 2.92 against 2.68 fF.

``tests/cases/sizing_second.sp``, written apart from the bench, times the
kit's inv_1 driving 10 fF with ``meas when`` on a pwl ramp and must agree
with the bench's kit edges within 5 %. Its 101.8/60.7 ps edges differ by a
third, so a swapped edge cannot pass.
``tests/cases/sizing_second_adder.sp`` does the same for the two outputs:
the kit fa_1 driven on A with B low and CIN high, whose COUT follows A and
whose SUM inverts it. Its four edges (COUT 254.0/505.1 ps, SUM
639.6/466.9 ps) must agree with the bench's at that side state within 5 %,
so a swapped output or edge cannot pass either. That deck holds B and CIN
with ideal sources, and on the run of commit 49ab557 its edges were within
1.4 ps of the bench's.

``tests/cases/sizing_second_tg.sp`` simulates the extracted TG adder at the
same side state with each of A, B and CIN on its own kit inv_1 and supply.
It times crossings with ``meas when`` and takes the energy as the integral
of the four supplies' power over one period. Its delays and slews must
agree with the bench's within 5 % or 2 ps and its energy within 5 %. On the
run of commit 49ab557 they agreed to 0.1 ps and 0.01 fJ (COUT
132.2/328.1 ps, SUM 376.0/455.1 ps, slews 587.2/153.5 and 335.6/192.8 ps,
151.23 fJ). The bench's charge at that point, 84.0 fC, is compared with a
hand count of 67.4 fC: 1.8 V times the two 10 fF loads, the extracted wire
capacitance on the nets that switch (A, ``a_b``, ``h``, ``h_b``, COUT and
SUM, and the output of A's inverter) and the gate capacitance of the
devices they drive. Junctions and short-circuit current are left out, so
the count is low; it must lie within a factor of 1.5, which a factor of 2
in either figure breaks.

Caveats
-------

* The kit's cells use ``pfet_01v8_hvt``, ours ``pfet_01v8``. The energy per
  cycle holds no leakage, which the hvt devices cut.
* The trial layouts are drawn at 0.55/0.70 um. The wire capacitance of the
  chosen size differs a little from its pattern's.
* When the AND2 was first swept, folding its output stage cost 6 columns
  rather than 4, and 34 of its 64 finger patterns could not be drawn in
  li1. With met1 jumpers all 64 are drawable
  (``Cells.And2TwoFingerOutputAddsOneColumn`` passes, with a jumper on X).
  The sweep at commit 49ab557 found them within the band but did not
  change the size (see Sizes).
* Pin growth costs energy. In a probe on a copy of commit f4aff9f with
  ``growPins`` left out (not committed), every pin still had its 3 access
  points, the inverter's A wire capacitance fell from 0.71 to 0.51 fF, and
  ``make confirm`` gave 48.01 fJ for the inverter (1.018 times inv_1) and
  120.92 fJ for the AND2 (1.022 times and2_1) at the same sizes, with
  every delay shorter. The plan asks the router for the most access points,
  so the rule stands until the plan weighs the two.
* Sizing runs at tt only. Both corners are characterised
  (doc/characterisation.rst).
