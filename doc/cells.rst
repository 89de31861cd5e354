Cells
=====

The first em12t cells are an inverter, a two-input AND and a well tap. Each
has a schematic in ``cells/<cell>.spice`` and a functional Verilog model in
``cells/<cell>.v``. The schematics are netlists written apart from the layout
and are never derived from it. Every device is a ``sky130_fd_pr__nfet_01v8`` or a
``sky130_fd_pr__pfet_01v8`` with L = 0.15 um, and each device is one line
with ``w`` and ``l`` only.

The AND2 is a NAND2 (series nfets, parallel pfets) followed by an inverter.
The nfet gated by A sits next to ``nand_out`` and the nfet gated by B next to
VGND, with ``stack`` between them.

Ports
-----

The port order follows the sky130_fd_sc_hd cells: inputs, then VGND VNB VPB
VPWR, then outputs. In the Verilog models the four supply ports exist only
when ``USE_POWER_PINS`` is defined.

================  ===========================  ============
Cell              Ports, in order              Function
================  ===========================  ============
em12t_inv_1       A VGND VNB VPB VPWR Y        Y = ~A
em12t_and2_1      A B VGND VNB VPB VPWR X      X = A & B
em12t_tap_1       VGND VPWR                    none
================  ===========================  ============

The tap cell has no devices. Its taps join VPB to VPWR and VNB to VGND, so it
carries only the two rail ports.

Sizing
------

The template limits the widths. An N diffusion may be at most 1.00 um wide
and a P diffusion at most 1.25 um, every W must be at least 0.42 um and a
multiple of 0.01 um, and devices sharing a diffusion row in a cell use one W.
The generator does not fold devices yet, so every W stays inside these
limits.

We size in a fanout-of-4 bench at tt, 25 C and 1.8 V:

* the cell under test drives four copies of itself;
* its input comes from a fifth copy, which also drives three side loads, so
  the input ramp is that of a stage at fanout 4 (an ideal 50 ps pulse drives
  this stage);
* delays are taken between the 50 % points (0.9 V) of input and output.

Wp is held at the P limit of 1.25 um and Wn is swept over the 0.01 um grid
from 0.42 to 1.00 um, which is 59 transient runs. The inverter bench and the
AND2 benches share one netlist, so every run measures all of them.

For the inverter the fall delay drops as Wn grows while the rise delay hardly
moves, so the two cross once. The bench interpolates the crossing linearly
between grid points, reports the P/N ratio there and rounds Wn to 0.01 um.
It fails if there is no crossing in the range or if rise and fall at the
rounded Wn differ by more than 2 % of their mean.

For the AND2 all three nfets share one Wn and all three pfets share one Wp.
Equal rise and fall cannot be reached with that constraint. A rising X passes
through the two-nfet stack and the output pfet, while a falling X passes
through one NAND pfet and the output nfet, and across the whole range the
rise stays 14 to 28 ps slower than the fall. We therefore keep Wp at 1.25 um
and take the Wn that gives the fastest slower edge. Rise and fall are each the
worse of A switching (B high) and B switching (A high), and B switching sets
both. The minimum is flat, within 0.1 ps of the best value from 0.69 to
0.76 um.

Running the bench
-----------------

From the repository root, with ``PDK_ROOT`` set (ngspice expands it in the
``.lib`` line)::

   OMP_NUM_THREADS=1 ngspice -b benches/size_inverter.sp

The run takes about 2.5 minutes. It prints one ``sweep:`` line per grid point
(Wn, then inverter rise and fall, then AND2 rise and fall, in ps), the results
as ``name = number`` lines and finally ``bench passed`` with exit status 0 or
``bench failed`` with exit status 1.

Results
-------

The command above printed these results.

===================  ==========  =================================
Name                 Value       Meaning
===================  ==========  =================================
inv_wn_crossing      0.494737    Wn (um) at equal rise and fall
inv_ratio            2.5266      Wp / Wn at the crossing
inv_wn               0.49        inverter Wn (um)
inv_wp               1.25        inverter Wp (um)
inv_rise_ps          71.9518     inverter rise delay (ps)
inv_fall_ps          72.0552     inverter fall delay (ps)
and2_wn              0.72        AND2 Wn (um)
and2_wp              1.25        AND2 Wp (um)
and2_rise_ps         108.542     AND2 rise delay (ps)
and2_fall_ps         85.6815     AND2 fall delay (ps)
===================  ==========  =================================

Devices
-------

=============  ===========  =====  ========  ========  ========  ====  ======  ======
Cell           Device       Type   Drain     Gate      Source    Body  W (um)  L (um)
=============  ===========  =====  ========  ========  ========  ====  ======  ======
em12t_inv_1    pull_down    nfet   Y         A         VGND      VNB   0.49    0.15
em12t_inv_1    pull_up      pfet   Y         A         VPWR      VPB   1.25    0.15
em12t_and2_1   stack_a      nfet   nand_out  A         stack     VNB   0.72    0.15
em12t_and2_1   stack_b      nfet   stack     B         VGND      VNB   0.72    0.15
em12t_and2_1   pull_up_a    pfet   nand_out  A         VPWR      VPB   1.25    0.15
em12t_and2_1   pull_up_b    pfet   nand_out  B         VPWR      VPB   1.25    0.15
em12t_and2_1   out_down     nfet   X         nand_out  VGND      VNB   0.72    0.15
em12t_and2_1   out_up       pfet   X         nand_out  VPWR      VPB   1.25    0.15
=============  ===========  =====  ========  ========  ========  ====  ======  ======

Caveats
-------

* The schematics give no source and drain areas, and the kit's device
  subcircuits default them to zero, so the bench sees no junction
  capacitance. Delays from extracted netlists will be longer.
* The nfet model changes bin at W = 0.55 um, which shows as a small step in
  the sweep between 0.55 and 0.56 um. Neither chosen Wn is at that edge.

Cross-check
-----------

``benches/check_inverter.sp`` simulates the committed inverter schematic a
second way: an ideal 60 ps ramp into four copies of itself. The unit test
``inverter_sizing_second_simulation`` runs it and requires rise and fall
within 15 % of each other and each within a factor 1.5 of the sizing bench's
72 ps. It printed a rise of 57.2 ps and a fall of 53.7 ps.

Widths
------

``make cells`` (em12t-cellgen) printed these widths. The kit's cells are
sky130_fd_sc_hd at 2.72 um height, ours are 4.08 um high.

==============  =======  ==========  ========================  ==========
Cell            Sites    Width (um)  Kit cell                  Width (um)
==============  =======  ==========  ========================  ==========
em12t_inv_1     3        1.38        inv_1                     1.38
em12t_and2_1    5        2.30        and2_1                    2.30
em12t_tap_1     1        0.46        tapvpwrvgnd_1             0.46
==============  =======  ==========  ========================  ==========
