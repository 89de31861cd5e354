Design review
=============

The table keeps the faults found in the plan before any design work, each
shown with a failing case worked from the statement of work, the kit's rule
decks, tech files and LEFs, and a few small ngspice decks. It gives how the
plan was changed and what now covers each case. R10 comes from a second
reading of the plan and the specification, after the first cells were
drawn. R11 to R13 come from a trial run of the extracted cells against the
kit's, which found the first sizing method spending energy on speed the
block does not need. R14 to R17 come from a review of the two-stage placer, which
replaced one z3 Optimize over integer columns after it exhausted its rlimit
on the carry half of the mirror adder. R19, R20 and R26 come from a routing
trial of an 8x8 Dadda tree in our cells and a review of the access count
that followed it, R18 and R24 from a second simulation of the adders with
every input on its own driver. R21 and R23 come from the same routing trial
and joined the table with the routed block, and R27 from the first run of
the block's flow. R22 and R25, the other rows of that trial and review, and
R28 to R34, from an area probe and a review of the study, the compaction
and the later blocks, joined the table with the study. A row whose test
belongs to a later part of the work names that part.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A diffusion break with one empty gate column leaves facing contacts
       0.46 apart and the diffusions 0.21 apart, under difftap.3 (0.27). The
       TG adder has odd-degree nets in both rows, so it needs breaks.
     - blocks
     - A break costs two empty gate columns in the z3 model. The lower bounds
       become 13 sites for the TG adder and 18 for the mirror adder.
     - Unit tests ``Placer.UnrelatedDevicesBreakByTwoColumns`` (gates three
       columns apart) and ``Placer.UnrelatedDevicesOneColumnApartAreRejected``;
       ``Cells.EveryPairKeepsTheKitSpacing`` on every generated cell, the
       built adders included; signoff's drc and abutment on em12t_fatg_1
       (15 sites) and em12t_fa_1 (18 sites).
   * - R2
     - With both poly contacts of a NAND2 on one track, 0.27 poly heads are
       0.19 apart (poly.2 0.21). A 0.33 li1 pad leaves a wire one track away
       0.09 off (li.3 0.17). Two mcons on neighbouring tracks are 0.17 apart
       (ct.2 0.19).
     - blocks
     - Poly contacts of neighbouring columns alternate between tracks 4 and 6.
       li1 spacing is taken from pad extents in the router. The mcons of a
       met1 jumper keep ct.2 from every other mcon, and their landings keep
       met1 spacing.
     - Unit tests ``Placer.ThreeAdjacentContactsOnOneTrackAreRejected`` and
       ``Placer.StaggeredContactsAreAccepted`` (tracks 4, 6, 4),
       ``Placer.CutColumnBarsBothNeighbours``,
       ``Cells.CutColumnDrawsTwoGatesWithTheirOwnContacts``,
       ``Routing.JumperIsStraightAndAtLeastTwoStepsLong`` and
       ``Routing.JumperKeepsMetOneSpacingToForeignMetal``; signoff's drc on
       em12t_and2_1 and on the adders, whose 22 jumpers put 44 mcons inside
       the cells. On em12t_nand2_1 and em12t_aoi21_1 (and the other new
       gates): signoff's drc and abutment, and the unit tests over every
       logic cell (``Cells.EveryPairKeepsTheKitSpacing`` among them), whose
       list now holds NAND2, NOR2, AOI21, OAI21 and BUF.
   * - R3
     - psdm from 2.04 puts a poly licon 0.085 from psdm and another inside it.
       licon.9 needs 0.11, and neither kit deck codes it.
     - wrong result
     - The implant edge is at 2.41, 0.115 above the highest poly licon.
       rules/em12t_extra.drc checks licon.9, run as the bench own_drc and
       bound by the locked row own_drc.
     - The rule's tests at 0.105 (fails), 0.110 (passes), an overlap (fails)
       and a missing psdm layer (fails); ``Template.ImplantEdgeClearsTheBand``;
       the own_drc bench on every cell and on the routed block in CI.
   * - R4
     - With nwell ending at the cell sides, a one-site tap at a row end keeps
       0.145 of nwell around its ntap; difftap.10 needs 0.18.
     - blocks
     - nwell runs 0.19 past the left and right sides of every cell.
     - signoff's drc (each cell between taps), abutment (rows with the tap
       cell) and routed check (the block with taps every 14 um and a tap at
       each row end) in CI.
   * - R5
     - Generators wrote the committed views in place, so the rebuilt check
       compared each file with itself.
     - wrong result
     - Generators write only under build/. ``make views``, run after a change
       and never by CI, copies them, and [[rebuilt]] pairs the committed views with the built ones.
     - signoff's rebuilt items in CI for ``lef/*.lef``, ``doc/access.rst``,
       ``lib/*.lib``, ``verilog/*.v`` and ``block/mult8/mult8.v``.
   * - R6
     - The plan's bench figures did not match the locked rows, so those rows
       would never get a figure.
     - blocks
     - The bench table follows the locked names.
     - own_drc prints ``own_drc.markers`` and access ``access.min_points``.
       The mult8 bench prints ``mult8.pairs`` and
       ``mult8.netlist_mismatches``, which signoff's spec check binds in CI.
       ``mult8.routed_mismatches`` and the mult8_route bench come with the
       routed block and stand in signoff/pending until then.
   * - R7
     - The characterisation budget assumed eight cores. On two cores CI would
       take 40 to 54 minutes against the 60-minute limit.
     - costly
     - Step and stop time per transient from its slew and load, the kit cells'
       characterisation moved out of CI, and the budget measured on a clean
       clone pinned to two cores.
     - The timed two-core run of .ci/run, stage by stage, for each part; its
       char stage (``em12t-char`` on the four drawn cells at both corners)
       is given in the README. The kit cells are characterised only by
       ``make compare``, outside CI.
   * - R8
     - Cutting node H of the TG adder leaves gates undriven, and a singular
       matrix in ngspice would count as a crash, not a catch.
     - wrong result
     - A fault counts only when report.json shows the named check failing on
       an item. A shunt option for every simulation is the remedy if floating
       gates stop ngspice.
     - The fault fatg_xor_cut_lvs (``tests/faults/fatg_xor_cut.py`` cuts the
       li1 of ``h`` between the XOR's drains and the gates it drives), which
       report.json shows failing lvs on the item em12t_fatg_1 (14 nets in
       the layout, 13 in the schematic), and fatg_xor_cut_sim, the same cut,
       which report.json shows failing logic on a vector (COUT at 1.2 V where
       the model says 0). ngspice ran with the gates floating, so no shunt
       was needed.
   * - R9
     - OpenSTA's longest path on the TG multiplier uses NLDM arcs and gives
       about 4 RC against an Elmore estimate near 10 RC for four chained
       transmission gates.
     - wrong result
     - The worst delay is compared with OpenSTA on the CMOS Wallace variant
       and with an Elmore estimate on the TG multiplier, within a factor 1.5.
     - The study's cross-check table, with the study part.
   * - R10
     - The access rule tested a landing only against the rails and the met1
       obstructions. A net strapped on met1 is a pin's PORT, not an
       obstruction, so a landing of another pin on that track would short and
       still count. An input in the band could then pass pin_access with 2
       usable points.
     - wrong result
     - A landing is tested against every met1 of the cell that is not on the
       pin's own net.
     - Unit tests ``Access.ForeignStrapAcrossThePinBlocksItsTrack``,
       ``Access.StrapOfThePinsOwnNetBlocksNothing`` and
       ``Access.ForeignMetalAtSpacingPassesAndJustInsideFails`` on the
       router's count; ``tests/test_access.py`` (ctest access_count) on
       scripts/access.py, with a foreign PORT strap and an OBS strap across a
       pin, the pin's own met1, and foreign met1 at 0.14 um and 5 nm closer;
       the router's count equal to the script's on every built cell; the
       fault access_block caught by spec:pin_access.
   * - R11
     - stack_b and out_down of em12t_and2_1 at 0.42 and 0.72 share VGND. Their
       poly edges are 0.31 apart, while the wider device needs 0.25 of
       diffusion past its gate (poly.7) kept 0.075 from the narrower gate's
       poly on field (poly.4), 0.325 in all. The kit draws such steps at
       0.54.
     - blocks
     - Devices that share a diffusion keep one width. A schematic states a
       stronger device as its total width and finger count (``w=1.10
       nf=2``), and the generator folds it into fingers of the row's width,
       each a gate column on the shared diffusion.
     - Unit tests ``Netlist.FoldGivesFingersOfTheRowWidthInNetlistOrder``,
       ``Netlist.WidthOffTheRowsFingersFails``,
       ``Netlist.WrongFingerCountFails``,
       ``Cells.TwoFingerStageAddsOneColumnOnOneDiffusion`` and
       ``Placer.UnequalWidthsBreakTheChain``; signoff's drc and lvs on every
       cell. ``Cells.And2TwoFingerOutputAddsOneColumn`` is a listed miss: the
       folded AND2 takes 6 columns, not 4.
   * - R12
     - An AOI21 sized with only A1 switching takes the off B1 nfet to 0.42,
       and its B1 fall becomes 71.6 ps against the kit a21oi_1's 53.0 ps.
     - wrong result
     - Every input's mean delay is held to the kit cell's for the same
       input, and the energy is summed over the inputs switching in turn.
     - The sizing bench's tests ``delay_just_over_is_rejected`` and
       ``delay_just_under_is_admitted``; the per-input tables of
       doc/cells.rst from ``make confirm``. The AOI21 comes with the
       remaining cells part.
   * - R13
     - The five cheapest admissible inverter sizes lie within 0.9% of each
       other while their rise and fall split moves from 69.6/71.7 to
       77.5/65.8 ps, so after extraction the pick would follow layout noise.
     - low
     - Sizes within 2% of the least energy count as equal, and the one with
       the smaller worse edge is taken.
     - The sizing bench's tests ``inside_band_smaller_worse_edge`` and
       ``outside_band_less_energy``, each with the two sizes in both orders.
   * - R14
     - The first placer probe put a cut column (the A-gated pfet over the
       H-gated nfet) beside a contacted neighbour at 11 columns. Their poly
       heads on one track are 0.19 apart (poly.2, 0.21).
     - low
     - With a cut column's contacts barring both neighbours, the TG adder
       needs 13 gate columns (15 sites). 11 and 12 are unsat, and cut poly
       never pays on this template.
     - Unit tests ``Placer.TgAdderNeedsThirteenColumnsWithTwelveUnsat`` and
       ``Placer.CutColumnBarsBothNeighbours``; the scaling table in
       doc/cellgen.rst.
   * - R15
     - Below the mirror adder's width the unsat proof needs an rlimit of
       5.5e7 and answers unknown at 5e7, each column nearer the optimum
       costing about five times more.
     - blocks
     - The width search starts at the Euler-path bound of each row (16 for
       the mirror adder), where it is sat at once. An unknown answer is an
       error, and the search has its own rlimit in tech/em12t.toml.
     - Unit tests ``Placer.EulerBoundOfEachCircuit``,
       ``Placer.MirrorAdderAtItsBound`` and
       ``Placer.RlimitJustTooSmallFails`` (the least passing rlimit found by
       bisection, one less fails); tests/cellgen_failure.sh (nothing
       written).
   * - R16
     - After a routing failure the old loop excluded one column vector and
       widened. At 7 columns the carry half came back as the same order with
       one empty column, while 160 other TG adder placements at 13 columns
       were never tried.
     - blocks
     - A placement rejected by the track stage or the router is excluded
       with its mirror image and the width stage asked again at the same
       width, up to ``placements_per_width`` times. The cell widens only when
       that width is unsat.
     - Unit tests ``Placer.RejectedPlacementIsReplacedAtTheSameWidth``,
       ``Placer.TrackStageRejectionsWidenOnlyWhenTheWidthIsExhausted`` (six
       rejections at 6 columns before 7 is tried) and
       ``Placer.RetryLimitFailsWithAReason``.
   * - R17
     - At the least width z3 returned whichever placement it met first. On
       the TG adder that was crossing density 7 of a range 4 to 9, and on the
       carry half the worst of six (5 against 3).
     - wrong result
     - At the least width the crossing density and then the total span are
       driven down with pseudo-Boolean bounds until the next bound is unsat,
       and ties go to the least column vector, then unflipped devices and
       contacts on track 4.
     - Unit tests ``Placer.CarryHalfGetsTheLeastDensity`` (against all six
       placements walked apart from the optimiser) and
       ``Placer.TwoRunsGiveTheSamePlacement``; ``Cells.TwoRunsGiveTheSameLef``.
       The mirror adder's span and tie-break are not proven within the
       objective rlimit. em12t_fa_1 is drawn from the best placement found
       (span 111), and the row stands in signoff/pending.
   * - R18
     - The sizing bench drove the switching input from a kit inv_1 and held
       the other inputs with ideal sources. em12t_fatg_1's pass inputs (A
       and CIN, and B into node ``h``) charge its outputs through the gates,
       so a still input's source supplied energy the bench never counted. It
       reported the TG adder at 0.574 times fa_1. With every input on its
       own kit inv_1 the bench puts it at 1.028 times, and at the old
       bench's side states the mean delays of A to SUM, B to COUT and B to
       SUM are 12 %, 13 % and 15 % longer (``make confirm`` at commit
       49ab557).
     - wrong figure
     - Every input of our cell and of the kit's is driven by its own
       extracted kit inv_1 on its own supply, a still input's inverter from
       the rail that sets its state. Each input switches under every state
       of the others that toggles an output. Energy per cycle is the supply
       times the charge drawn from the cell's supply and from every driver's
       supply. Each arc reports the mean over the side states and the worst,
       and admissibility and the 2 % band use the means.
     - ``tests/test_sizing.py`` cases ``tg_adder_edges_against_second_simulation``,
       ``tg_adder_slews_against_second_simulation`` and
       ``tg_adder_energy_against_second_simulation`` against
       ``tests/cases/sizing_second_tg.sp``, a deck written apart from the
       bench, and ``tg_adder_charge_against_hand``; the deck cases
       ``still_input_*`` and ``every_input_on_its_own_driver_supply``, the
       reader case ``reader_still_driver_counted``, and the side-state cases
       ``side_states_full_adder`` and ``arc_mean_over_toggling_states_*``.
       The selection cases ``mean_of_rise_and_fall*`` and
       ``two_outputs_ranked_by_slower_output_*`` catch two faults a random
       draw in the selection left alive: the mean taken as a third of the
       sum, and the worse edge taken from the faster output.
   * - R19
     - The mcon landings at the ends of em12t_fatg_1's met1 bars along a
       half column were 0.23 wide and 0.29 tall, centred on a track (y 0.705
       to 0.995). A 0.14 wire on the tracks at 0.51 and 1.19 passes 0.125
       from them (m1.2 0.14). In the routing trial 24 of 51 and 28 of 53
       detailed-route violations after iterations 1 and 2 were against these
       landings.
     - routing
     - Every landing is laid along the track, 0.29 by 0.23, whichever way
       its bar runs, so every met1 shape keeps 0.14 from a wire on any track
       it does not cover. The TG adder was placed and routed again and
       stays at 15 sites.
     - ctest ``met1_tracks`` (``scripts/met1_tracks.py``) on every built
       LEF: each met1 shape of a pin or of the OBS spoils only the tracks it
       covers, and the rails only tracks 0 and 11. Its cases put a pad
       0.14 (passes) and 0.135 (fails) from the wires on both sides of its
       track, lay one landing across the track, widen a rail by 5 nm and
       read a garbled LEF. Unit test
       ``Routing.UprightJumperLandsAlongTheTracks``.
   * - R20
     - fa_1's A and B are met1 straps on the tracks at y 1.19 and 1.53 with
       no li1, under a dozen met2 tracks, and the access count gave them
       zero.
     - unfair comparison
     - A crossing also counts when a via1 with the kit's met1 enclosure
       (0.32 along the track by 0.26 across, via.4a and via.5a) lies on the
       pin's met1, or joins it along an edge or more and keeps 0.14 from the
       met1 of every other net. fa_1's A and B now count 6 and 7.
     - ``tests/test_access.py`` cases: a strap on track 3 and a pad beside
       it (``em12t_access_strap``), whose counts the test works out from the
       geometry in its comments, a strap 0.12 off
       track 8 and one midway between tracks 7 and 8, and a foreign post at
       0.14 and 5 nm closer to a via1 landing. Unit test
       ``Access.ViaLandingKeepsSpacingOnBothSides``.
   * - R21
     - ``initialize_floorplan -utilization 70`` snapped the core of a
       152-cell Dadda tree in our cells inward to whole rows and sites, and
       the cells filled 78.6 % of it. Gaps left unfilled gave 83 nwell.2a
       and nwell.1 markers.
     - missed figure
     - flow/mult8.tcl gives the core in whole rows and sites (R23) and fills
       every gap with the em12t_fill cells.
     - The mult8_utilisation row and signoff's routed check, whose DRC finds
       no marker on the filled block, in CI.
   * - R22
     - A four-stage chain of TG adders settled in 3.1 to 3.8 ns against 0.8
       to 0.9 ns for mirror adders, and COUT moved to 1.62 V between two
       zeros. An energy figure from a block whose products settle after the
       sample point, or glitch through it, would look good and mean nothing.
     - missing check
     - Every product of the extracted block's run is sampled at the end of
       its period and compared with the exact signed product, with kit
       drivers and loads. A product still wrong there is a mismatch, reported
       as late with its settling time.
     - The study's mismatch count for every variant (doc/study.rst);
       ``tests/test_study_run.py``, 8 pairs of the extracted, routed TG-mult
       at tt in CI with every product right; ``tests/test_study.py`` case
       ``sample_point`` (right 0.1 ns before the sample point passes, 0.1 ns
       after is late). ss comes with the study's later points.
   * - R23
     - OpenROAD snaps the core's corner to the site and row grid counted
       from the die origin, and taps every 14 um add about 4 % to what the
       utilisation row counts, so a core sized for the cells alone still
       lands near 78.5 %.
     - missed figure
     - The core's corner lies 18 sites and 2 rows from the die origin. On a
       row count near the square, the flow widens the core one site at a
       time, placing the taps each time, while cells and taps fill at least
       70.0 %, and fails if the core it gets differs from the one it asked
       for. The fillers are CLASS CORE SPACER and leave the count.
     - The mult8_utilisation row; ``tests/test_block.py`` cases
       ``hand_count`` (a DEF written for the test, 80.000 %),
       ``routed_hand_count`` (the routed block counted apart from the
       bench's script) and ``one_site_wider``; the fault mult8_core_wider,
       the routed DEF one site wider per row, caught by
       spec:mult8_utilisation.
   * - R24
     - em12t-char books internal energy from the cell's own supply under an
       ideal ramp, the boundary on which the TG adder read 0.57 times fa_1,
       while the sizing bench after R18 reads 1.028 times. A cell
       table that took the Liberty's figure would flatter the TG adder.
     - misleading figure
     - Energy per cell is compared only on the sizing bench's boundary. The
       Liberty's internal energy is documented as supply-only and is not
       used to compare cells.
     - doc/cells.rst, whose energy tables name the bench run that made them
       and state the Liberty's boundary apart, and doc/characterisation.rst,
       whose comparison with the kit takes its energy column from the sizing
       bench and says so. The study's cell table comes with the study, which
       names the bench behind each figure.
   * - R25
     - The TG-mult's longest path was near 7 ns at tt on the trial, and the
       kit's fa_1 tables are 2.0 to 3.2 times slower at ss_100C_1v60, so a
       period taken from tt fails every ss product, and a period per variant
       changes the leakage booked per multiply.
     - false failure
     - One period per point for all variants, set as R34 gives it. Dynamic
       energy and leakage power are reported apart, and late products with
       their settling time.
     - At tt, the study's probe and mismatch count (doc/study.rst) and
       ``tests/test_study.py`` case ``period``. ss comes with the study's
       later points, on the compacted cells.
   * - R26
     - Every signal pin of em12t_fatg_1, and B and CIN of em12t_fa_1, carry
       met1 in their ports, so counting via1 on met1-only pins would give
       the kit's pins a route that ours are denied.
     - unfair comparison
     - Both routes are counted on our cells and the kit's alike, each
       crossing once. doc/access.rst gives the mcon count, the via1 count
       and their union per pin, the generator grows pins for the most
       points of the union, and pin_access binds the least union.
     - ``tests/test_access.py`` case ``hand_counts`` (pin Y of
       ``em12t_access_pins``, mcon 3, via1 2, union 3) and
       ``router_counts``, which holds the generator's three counts to the
       script's on every built cell; unit test
       ``Access.CrossingReachedBothWaysCountsOnce``; signoff's access bench.
   * - R27
     - On the first routed block the kit's KLayout deck found 35 ct.2
       markers and Magic 70 mcon.2. The router had dropped mcons on the li1
       of em12t_fatg_1's pins 0.06 from the cell's own jumper mcons. Our
       LEFs carried no mcon, so the router could not see them, and the
       access count and the generator counted those points.
     - blocks
     - Every mcon is in the LEF, a pin's under its PORT and an inner net's
       under OBS. The generator's count, its growth of pins and the access
       count take an mcon point only where it keeps 0.19 along x or y from
       every mcon of the cell or lies on one. The two adders' li1 grew
       again on that count with their placements unchanged, and the least
       union is still 4 points.
     - signoff's routed check on the block in CI; ``tests/test_access.py``
       cases ``mcon_at_ct2``, ``mcon_5nm_closer`` and ``mcon_shared``, and
       ``router_counts``, which holds the generator's counts to the
       script's.
   * - R28
     - em12t_nand2_1 is 4 sites against the kit nand2_1's 3: its gates sit
       on the 0.46 um site grid and its diffusion ends 0.315 um from the
       edge. NOR2, BUF, the tie, AOI21 and OAI21 lose a site the same way,
       and mult8's core is 1.547 times the kit tree's.
     - area
     - Gates at 0.43 um, end gates 0.475 um from the edge, breaks at 0.95 um
       and 0.48 um beside a cut column, and a width stage that minimises the
       compacted width.
     - The width table of doc/cells.rst and ``Cells.WidthsAgainstTheKit``,
       the distance cases ``Cells.SharedContactDistanceHeld``,
       ``EdgeDistanceHeld``, ``DiffusionBreakDistanceHeld`` and
       ``CutColumnDistanceHeld`` with ``Template.GatePlacementUnderItsRulesIsRefused``,
       signoff's drc and abutment on every compacted cell, and the block's
       core ratio in doc/block.rst. The width stage still counts columns.
   * - R29
     - Many column vectors compact to one layout, so excluding a failed
       layout by its column vector offers it again, and an empty column
       added to widen a cell is compacted away. A 3-site BUF has no
       li1-only route.
     - blocks
     - Exclusion by compacted form, a kept 0.46 um spare column for
       widening, and a width claimed only when every pin of the routed cell
       keeps 3 access points.
     - ``Placer.TwoColumnVectorsCompactToOneLayout``,
       ``FailedCompactedLayoutIsNeverOfferedAgain`` and
       ``WidenedBufferKeepsItsSpareColumn``, and the access check on every
       compacted cell. The AOI21 is widened this way (doc/cells.rst).
   * - R30
     - 100 pairs in C chunks, each started from a DC operating point of its
       own first pair, simulate 100 - C transitions but divide by 100, so
       energy reads 2 % low at 2 chunks and 8 % at 8 and moves with the core
       count.
     - misleading figure
     - A chunk starts from the operating point of the previous chunk's last
       pair, the chunk count is a setting (``benches/study.toml``), and
       energy is divided by the simulated transitions, which the Icarus run
       of the hand figure counts the same way.
     - ``tests/test_study.py`` cases ``chunks_agree`` (one sequence of 6
       pairs in 1 and in 3 chunks, the same transitions and energies within
       1 %), ``summarise`` (energy over the transitions of two chunks against a hand
       calculation), ``deck_start`` and ``chunk_bounds``.
   * - R31
     - The TG-mult's worst path is buf, AND2, four TG adders, eight mirror
       adders and INV, so its delay exceeds an Elmore estimate of the TG
       chain alone by 1.46 to 1.63 at tt.
     - wrong result
     - The Elmore estimate of the TG chain is compared with that chain's
       own end node in the same run.
     - The study's delay cross-check, a later part (signoff/pending
       ``brief:study:energy_delay``).
   * - R32
     - ngspice's time follows the simulated time, so 100 pairs of the three
       variants at 0.9 V would take about 18 CPU hours, and the study would
       run again after compaction changes every cell.
     - costly
     - The study at tt first, then compaction, then ss and 0.9 V on the
       compacted cells, with 32 pairs at 0.9 V and the first runs counted.
     - The tt run times in doc/study.rst; ss and 0.9 V are a later part.
   * - R33
     - Compacted P diffusions end 0.135 um from the edge, so hvtp drawn over
       each diffusion is 0.27 um apart at every abutment and break, under
       hvtp.2's 0.38.
     - low
     - hvtp as a band across the whole cell width over the P row, taps and
       fillers included.
     - The hvt flavour, a later part (signoff/pending ``brief:cells:hvt``).
   * - R34
     - On a probe at tt 0.9 V the TG-mult settled in 78 ns and the kit tree
       in 167 ns, so a period of 1.5 times the TG-mult's settling makes
       about half of the kit's products late.
     - false failure
     - The period at each point is the longest settling time of any product
       bit seen on a first short run of every variant, times 1.5, rounded up
       to whole ns.
     - ``make study``'s probe of all three variants and the mismatch count
       of every variant at tt (doc/study.rst); ``tests/test_study.py`` case
       ``period`` (4.0 ns gives 6 ns, 4.001 ns gives 7 ns, either order of
       two probes). 0.9 V is a later part.
