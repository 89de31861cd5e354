Cell generator placement
========================

``em12t-cellgen`` places a cell in two z3 stages. The width stage chooses
each device's gate column, its orientation and the band track of each poly
contact. The track stage then chooses a horizontal trunk for every signal
net with the placement fixed. The router and the drawer take the result
from there.

Fingers
-------

A schematic states a folded device by its total width and finger count
(``w=1.10 nf=2``), the form netgen reads as one device (the kit's setup
adds widths of parallel devices and ignores nf). Before placement each row
gets one width, the least finger width over its devices, and every device
is split into that many fingers of it, named ``NAME.f1``, ``NAME.f2`` in
netlist order. A width that is not a whole number of the row's width, or an
nf other than that number, is an error. The placer then treats each finger
as a device of its own, and its flips let neighbouring fingers share the
junction between them (R11).

Note that ngspice does not read ``w=0.84 nf=2`` as two 0.42 um devices: at
tt the drain current is 9% lower. The sizing bench therefore writes one
device per finger, and the extracted netlist has one per finger too.

Width stage
-----------

The width stage is a ``z3::solver`` on z3's SAT core (logic ``QF_FD``) over
Booleans only. Each device has one Boolean per gate column and one flip, and
each column one Boolean for its contact track (4 or 6). The row rules are
clauses:

* every device takes one column, and a row holds at most one device per
  column;
* neighbours in a row share a diffusion, so their facing nets must be equal
  and their widths too (R11);
* a break between diffusions leaves at least two empty columns (R1);
* a P and an N device with different gates in one column cut the poly, and
  a cut column's two contacts fill the band, so both neighbouring columns
  stay empty (R2, R14);
* occupied columns with only empty columns between them put their contacts
  on different band tracks, since compaction sets them 0.43 um apart (R2);
* column 1 is occupied, devices with the same gate, width and diffusion
  nets keep their netlist order, and device 0 stays in the left half, which
  the least column vector of every mirror pair satisfies.

The first width tried is the Euler-path bound. Each row's devices are split
by width, each width's diffusion graph into connected components, and a
component with *k* nets of odd degree needs max(1, *k*/2) chains. The row
then needs its devices plus two columns for every chain beyond the first,
and the bound is the larger row. The search checks one width after another
upward from there, so a width above the bound is proven least by the unsat
answer one column below it. An unknown answer stops the tool with an error
(R15).

At the least width the stage minimises two objectives in order (R17). The
crossing density is the most signal nets whose span crosses one cut, a cut
being the diffusion between two gate columns. A net crosses when it has
terminals on both sides of that half column. The total span is the sum over
signal nets of the distance in half columns between their outermost
terminals. Supply nets are left out of both. Each objective is driven down
with a pseudo-Boolean bound, assumed through a guard literal, until the next
bound is unsat. Ties then go to the least column vector in netlist order,
then to unflipped devices and to contacts on track 4, one guarded check at a
time, so the pick never depends on the order in which z3 meets its models.

The least-width search and the objectives have separate rlimits. The search
must finish, while an objective step that runs out of its rlimit keeps the
best placement found so far. That placement is still deterministic for one
z3 version, but it is not proven least, and the plan JSON and the scaling
table name the step that was left open.

Track stage and retries
-----------------------

The track stage is a z3 Optimize problem with a Boolean for each trunk net
on each of signal tracks 1 to 10. Nets whose spans overlap or touch take
different tracks. Its objectives are soft constraint groups in priority
order: tracks used, then wire length (the stub from every terminal's track
to its trunk, plus the spans), then the lowest trunk of each net in name
order.

The contacts stay with the width stage. Choosing them here as well needs a
conjunction for every net, track and gate, and on the mirror adder the stage
then ran out of an rlimit of 2e8, where with the contacts fixed it needs
about 6e6.

Compaction
----------

The columns are an order, not positions. Once a placement is chosen, each
occupied column is set at the least distance from its left neighbour that
the gate placement rules of doc/template.rst allow: 0.43 um, 0.48 um beside
a cut column, and 0.95 um from the last device of a row whose diffusion
breaks before it. Empty columns are dropped, the end gates sit 0.475 um from
the edges and the width is rounded up to whole sites. The plan JSON gives
each occupied column's x, its spare columns and the width before rounding.

Many column vectors compact to one layout, the compacted form: the order of
the occupied columns, which devices share one, and the kind of each gap
between neighbours. A gap is shared where a row's diffusion runs across it,
a break where a row has devices on both sides in two diffusions, and open
where no row has devices on both sides. The width stage excludes a form
with clauses over consecutive devices in column order: each pair keeps its
order or its shared column, and each shared or break gap keeps its kind.

Retries and spare columns
-------------------------

When the track stage or the router rejects a placement, its compacted form
and the mirror image's are excluded and the width stage is asked again at
the same width, up to ``placements_per_width`` times (R16, R29). Once the
width is unsat with every exclusion or those placements are used up, each
routed but rejected placement is tried again with one kept spare column of
0.46 um: at the right edge, at the left edge, then on each side of the net
the router failed on. The compactor never drops a spare. Only then does the
cell widen by one column, at most ``max_widen`` times, which in a compacted
cell only opens new forms. When a limit is reached the tool fails with every
rejection listed and writes nothing.

The limits live in ``tech/em12t.toml``:

==========================  ===========  ====================================
Key                         Value        Covers
==========================  ===========  ====================================
``width_rlimit``            5e7          the least-width search, all checks
``objective_rlimit``        1e8          density, span and ties at that width
``track_rlimit``            5e7          one track stage run
``placements_per_width``    8            retries at one width
``max_widen``               4            columns added past the least width
``routing_passes``          200          negotiated passes at one jumper cost
``jumper_costs``            100, 40, 10  jumper cost in li1 steps, in order
``solver_seed``             1            z3's SMT and SAT seeds
==========================  ===========  ====================================

Every stage runs on one thread. No limit is a time limit.

Router
------

The router works on a grid of vertical lines and the ten signal tracks. The
lines are the compacted gate and contact positions and the met2 tracks
(x = 0.23 + 0.46 *k*), where access is counted. Every li1 shape is held to
li.3 against other nets in the square metric, and a gap of one net under
li.3, corner gaps included, is filled where the patch keeps li.3. Each net
is joined one path at a time by Dijkstra's search from its first piece to
the nearest other piece. A step costs 10 a track, and across the lines 10
per 0.23 um.

A net is routed in li1 alone first, each net kept clear of those before it,
with a failing net moved to the front and every net routed again, up to
twice the number of nets. The inverter and the AND2 end here, so their
layouts are the ones that li1 alone gave before jumpers came in.

Where that fails, met1 jumpers are allowed and the nets are negotiated in the
manner of PathFinder. Every pass rips up each net in turn and routes it
again, with a clash against another net's li1 or met1 costing more each
pass (times 1.5) and a history cost building up on the nodes that keep
clashing. The cell is routed when a pass ends with no clash, and fails after
``routing_passes`` passes.

A jumper is a straight met1 bar along one track or one line, between two
mcons on li1 nodes of its net that keep ct.2 from each other. The bar is met1's
least width (0.14 um) and each landing is 0.29 um along the track by 0.23 um
across it (m1.4, m1.5), whichever way the bar runs. A landing laid across
the track would come 0.125 um from a block router's wire on each
neighbouring track, so every met1 shape of a cell lies on the tracks it
covers and keeps 0.14 um (m1.2) from a wire on any other (design review
R19). Landings and bars keep met1 spacing from the rails
and from other nets, mcons keep ct.2 (0.19 um) from every other mcon, and a
net's own landings either overlap or keep the spacing too. A path does not
leave a node it reached by a jumper through another jumper, since the li1
under that mcon alone would be under li.6's area.

A jumper costs ``jumper_costs`` li1 steps plus its length. The router tries
the costs in order from the dearest and keeps the first that routes with
every pin at three access points or more, so met1 is used for the fewest
joins that give full access. A jumper on a pin's net is part of the pin's
LEF PORT, and one on an inner net is an OBS, so that the access count on the
LEF sees the same met1 that the router saw.

A pin's access points are the track crossings that a block router can reach
by an mcon on the pin's li1 or by a via1 on its met1 (doc/template.rst), each
crossing once. Once every net is joined, the router grows the pins in li1,
least-served pin first, by the shortest path of at most 0.68 um of new li1
to a crossing that neither route reaches yet. A pin still under three points
then takes an mcon with its met1 landing on its own li1, at the node where
the landing joins the most via1 landings of the met2 tracks beside it, so
that a pin boxed in by its neighbours' pads is reached by a via1 (R29). The
plan JSON lists each pin's mcon points, via1 points and their union. The pin
label sits on an mcon point where the pin has one, and otherwise on a grid
node of its li1.

A cell whose pins stay under three points at every jumper cost is routed
once more with its access reserved: each input's li1 reaches over the band
to the nearer met2 track beside its gate where li.3 allows, and the mcon
landings there are kept clear of other nets' jumpers while the cell is
routed. At 0.43 um the output of a two- or three-gate cell crosses the band
in met1 wherever the rounding to sites leaves no li1 passage at an edge,
and such a jumper would otherwise take the met2 track an input needs.

Scaling
-------

The table was made by ``make scaling`` at commit ba09b4e, pinned to one core
of an eight-core machine with other jobs on the remaining cores. Wall time
is the placement alone, both stages. The placement count is the number of
placements at the least width with mirror images apart, walked by excluding
each one found and counted up to 500.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Devices
     - Euler bound
     - Least width
     - Proof
     - Checks
     - Density
     - Span
     - Width rlimit
     - Objective rlimit
     - Track rlimit
     - Wall (ms)
     - Placements
     - Objectives
   * - em12t_inv_1
     - 2
     - 1
     - 1
     - bound met
     - 1
     - 0
     - 0
     - 735
     - 0
     - 13
     - 47
     - 1
     - least
   * - em12t_and2_1
     - 6
     - 3
     - 3
     - bound met
     - 11
     - 1
     - 5
     - 9,947
     - 23,591
     - 5,212
     - 21
     - 1
     - least
   * - mirror_carry
     - 12
     - 6
     - 6
     - bound met
     - 23
     - 3
     - 25
     - 56,211
     - 254,954
     - 131,190
     - 169
     - 6
     - least
   * - tg_adder
     - 18
     - 11
     - 13
     - unsat at 12
     - 38
     - 4
     - 73
     - 4,690,933
     - 9,505,253
     - 449,662
     - 5,906
     - 160
     - least
   * - mirror_adder
     - 28
     - 16
     - 16
     - bound met
     - 8
     - 5
     - 114
     - 3,405,778
     - 100,003,668
     - 6,247,236
     - 69,643
     - 500 or more
     - open at total span

The circuits are the two drawn cells and three placer inputs in
``tests/cases``: the carry half of a mirror adder, the 28-transistor mirror
adder and the 18-transistor TG adder of the plan.

* The TG adder needs 13 columns against an Euler bound of 11, as R14 found.
  Its least crossing density (4) and span (73) are the low ends of the
  ranges in the review. The walk finds 160 placements where the review
  counts 161, a miss listed in ``tests/misses``.
* The mirror adder is placed at its bound of 16 columns in one check. Its
  least crossing density (5) is proven within the objective rlimit, but the
  span is left at 114 with its next bound undecided. The same commit's
  ``em12t-scaling``, pinned to one core, with ``objective_rlimit`` raised
  to 4e9 in a copy of tech/em12t.toml, proved every objective: span 101,
  61 checks, 1.51e9 of objective rlimit and 880 s of wall time. That is far
  over the cell budget of CI, so the adder's objectives stand in
  ``signoff/pending`` until a faster encoding or a stated budget is found.
