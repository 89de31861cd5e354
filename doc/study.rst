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

- ``extract all`` with Magic's default extract options. On a trial run,
  turning them off and enabling only capacitance and coupling dropped
  Magic's adjustments and gave 17.8 fF instead of 0.12 fF on one AND2
  internal node.
- ``ext2spice hierarchy off`` and ``cthresh 0``, so the netlist is flat and
  keeps every area and coupling capacitance.
- No resistance. Contact resistance left out moved a five-stage TG chain's
  delay by 7 % at 1.8 V on a trial run, so settling times here are a little
  short, and energies are not affected to first order.

Each merged cell carries its DEF name, so a node of the netlist reads
``instance/pin`` and maps back to the routed netlist. The TG-mult has 1560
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
- The kit's combined model library at tt, 25 C, 1.8 V. ngspice uses KLU,
  which factors the block's matrix about ten times faster than Sparse 1.3
  with the same charges, and a largest time step of 0.1 ns.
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
point.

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
                             fixed-seed operand pairs (seed 20261221), drivers and loads apart
settling time                the worst and the mean over the 100 transitions, as defined above
core area, cells             the box of the rows of the routed DEF, and the cells but taps and fillers
ngspice run time             the wall time of the variant's 4 chunk runs, added up, each on one core
============================ ==========================================================================

Checks on the energy figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The node charge check compares the supply energy with a second figure from
the same run's node voltages. Each node's capacitance is every extracted
capacitor on it, counted whole, with the gate capacitance (BSIM4's cgg) of
every device it drives and the junction capacitance (capbd, capbs) of every
device it is a drain or source of, at the first pair's operating point. The
product nets add the load inverters' gates. Each node then contributes VDD
times its capacitance times every rise of its voltage, partial swings and
glitches included. The operand nets and the rails are left out, as the
drivers charge them. CI runs it on 8 transitions of the extracted TG-mult
at an 8 ns period (``tests/test_study_run.py``), and it must agree with
the supply energy within a factor of 1.5, so a factor of 2, a swapped
sign or the wrong supply fails it.

The zero-delay hand figure counts the same capacitance, times VDD squared,
once for each rise of a net between settled states in a zero-delay Icarus
run of the same pairs. A node inside a cell rises as often as the cell's
outputs, on average. It leaves out glitches and short-circuit current, so
it sits below the supply energy by their share. ``make study`` gives it for
every variant over the whole sequence.

@@CHECKS@@

Results at tt
-------------

@@RESULTS@@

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
