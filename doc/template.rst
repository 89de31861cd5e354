The em12t template
==================

Every em12t cell is drawn on one 12-track template for sky130A with
``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``. The numbers live
once, in ``tech/em12t.toml``, next to the kit rule each one comes from. The
generator reads them from there and also writes the site abstract,
``build/lef/em12t_unit.lef``, from the same file; ``make views`` copies it to
``lef/``. All lengths below are in um.

Site and tracks
---------------

=======================  ========================  ==========================================
Item                     Value                     Reason
=======================  ========================  ==========================================
site ``em12t_unit``      0.46 x 4.08, symmetry Y   0.46 is the met2 pitch and the contacted
                                                   gate pitch, so own and kit cells sit on
                                                   one vertical grid
row height               4.08                      12 met1 pitches of 0.34
met1 tracks              horizontal, pitch 0.34,   tracks 0 and 11 lie under the rails;
                         offset 0.17               1 to 10 carry signals
met2 tracks              vertical, pitch 0.46,     the sky130_fd_sc_hd grid
                         offset 0.23
rails                    met1 0.48, centred on     flipped rows share them; li1 0.17 under
                         the cell edges            each rail, one mcon per site at
                                                   x = 0.23 + 0.46 k
pin layer                li1                       as in sky130_fd_sc_hd; a pin is reached by
                                                   an mcon, or a via1 on its met1 jumpers,
                                                   on a met2 and a met1 track
=======================  ========================  ==========================================

An access point is a (met2 track, met1 track) crossing where a block router
can reach the pin. It is reached by an mcon where a 0.17 mcon lies wholly
inside the pin's li1 and the met1 landing keeps m1.2 (0.14) from every met1
of the cell that is not on the pin's own net. That includes the rails and
the met1 of other pins, which a LEF lists under their PORT rather than under
OBS. The landing is the L1M1 landing laid along the track, 0.29 x 0.23
(m1.4 0.03, m1.5 0.06). On tracks 1 and 10 it ends 0.155 from a rail, while
a landing laid across the track would be 0.125 away and fail. The mcon must
also keep ct.2 (0.19) along x or y from every mcon of the cell, or lie on
one. Every mcon is in the LEF, a pin's under its PORT and an inner net's
under OBS, so that the block's router keeps ct.2 from them too. A pin with
met1 in its port is also reached by a via1 from met2 where the M1M2 landing,
0.32 x 0.26 along the track (via.4a 0.055, via.5a 0.085), lies on the pin's
met1 or joins it along an edge or more and keeps m1.2 from every other
net's met1. Each crossing counts once, whichever way it is reached, and
every signal pin must have at least 3 points.

Every met1 shape of a cell, rails included, lies on the tracks it covers
and keeps m1.2 from a 0.14 wire centred on any other track, so a block
router can use every track a cell leaves free. The rails cover tracks 0
and 11 and end 0.20 from a wire on tracks 1 and 10.

Columns and contacts
--------------------

The placer orders the gates in columns, and the compactor then sets each
occupied column at the least distance from its left neighbour that the
gate placement rules allow. Empty columns are dropped and the width is
rounded up to whole sites. The distances are in ``[gate_placement]`` of
``tech/em12t.toml``, and the generator refuses a template whose value lies
under the sum of its rules.

==========================  =====  ===============================================
Distance, gate centres      Value  Rules
==========================  =====  ===============================================
shared, two gates on one    0.43   half poly.1a (0.075), licon.11 (0.055), licon.1
diffusion                          (0.17), licon.11, half poly.1a; a head beside
                                   the next poly needs 0.42 (half the 0.27 head,
                                   poly.2 0.21, half poly.1a)
end gate to the cell edge   0.475  half difftap.3 (0.135), licon.5a (0.04),
                                   licon.1, licon.11, half poly.1a
across a diffusion break    0.95   twice (half poly.1a, licon.11, licon.1,
                                   licon.5a) and difftap.3 (0.27)
beside a cut poly column    0.48   two heads on one track: half heads of 0.27
                                   (licon.1 with licon.8 0.05 each side) and
                                   poly.2
spare column                0.46   one site, added by the generator and never
                                   dropped by the compactor
==========================  =====  ===============================================

- A diffusion ends 0.125 past its end contact (licon.5a) and so 0.135 from
  the cell edge, and two abutting cells' diffusions are 0.27 apart
  (difftap.3). An end contact therefore keeps licon.5c (0.06) along the
  gate, so an end contact on a 0.42 um N diffusion holds one licon.
- A contact between two gates sits halfway between them on the 5 nm grid.
- The width stage still counts columns. A cut column keeps both neighbouring
  columns empty (R2), so every neighbour it has after compaction holds a
  device in one of its rows and is 0.95 away. The 0.48 distance binds only
  for a placement the width stage does not offer, which a geometry case of
  the generator's tests writes out and draws.
- Poly contacts lie in a band on met1 tracks 4 and 6 (y = 1.53 and 2.21).
  Neighbouring occupied columns alternate between the two tracks, with any
  empty columns between them, because their 0.27 x 0.33 poly heads 0.43
  apart on one track would be 0.16 apart and poly.2 needs 0.21. A gate's
  li1 pad runs along the track (0.33 x 0.17), except in a cut column, whose
  two pads stand upright so that a neighbour's pad on one of their tracks
  keeps li.3.
- One NPC band covers the cell width from y = 1.345 to 2.395, 0.10 around
  every poly licon (licon.13). Abutting bands merge.
- Diffusion licons sit half a licon below their track in the N row and half
  a licon above it in the P row. The 0.08 li1 end enclosure (li.5) then lies
  on the side away from the signal tracks, so the next track stays free for
  another net.
- Devices that share a diffusion have one width. A row of two widths breaks.

The inverter takes 3 sites (0.95 um of gates and edges), and a two-gate cell
1.38 um, exactly 3 sites, as the kit's nand2_1 does. At 0.43 um no li1 runs
between two gates through the band, and none passes an end gate's pad at the
cell edge: a wire there needs 0.51 um from the end gate's centre to the edge
with an upright pad and 0.59 um with one along the track, where the edge
distance is 0.475 um. An output therefore crosses the band in met1 unless
the rounding to whole sites leaves room at an edge, as the inverter's
does (doc/cellgen.rst).

Wells, implants and diffusion heights
-------------------------------------

=========================  =====================  ==========================================
Edge                       Value                  Reason
=========================  =====================  ==========================================
implant edge               y = 2.41               0.115 above the top of the highest poly
                                                  licon (2.295); licon.9 needs 0.11 and no
                                                  kit deck codes it, so rules/em12t_extra.drc
                                                  checks it on every cell
nsdm                       y = -0.19 to 2.41      like implants of flipped rows merge past
                                                  the VGND edge
psdm                       y = 2.41 to 4.27       likewise past the VPWR edge
nwell                      y = 2.41 to 4.27,      0.19 past the left and right sides, so a
                           x = -0.19 to W + 0.19  one-site tap at a row end keeps 0.335 of
                                                  nwell around its ntap (difftap.10, 0.18)
N diffusion                bottom 0.235, width    poly ends 0.13 below it (poly.8) and 0.105
                           at most 1.00           from the edge (half of poly.2); the top
                                                  stays 0.21 below the lowest poly licon
                                                  (licon.14, 0.19)
P diffusion                top 3.845, width at    poly ends 0.105 from the edge; the bottom
                           most 1.25              keeps 0.185 of nwell (difftap.8, 0.18) and
                                                  0.185 of psdm (psd.5a, 0.125)
=========================  =====================  ==========================================

Wider devices are folded into fingers in the schematic (doc/cellgen.rst). No diffusion, poly or li1
comes within half its spacing of a left or right side (rails aside), so cells
abut in any order and flip.

Taps
----

Cells are tapless. ``em12t_tap_1`` is one site wide and holds a ptap tied to
VGND and an ntap tied to VPWR, each 0.17 x 0.42 (0.0714 um2, over the 0.07011
of nsd.10b and psd.10b) under one licon.

- The ptap lies just above the nsdm band that every cell carries at the VGND
  edge (y = 0.315 to 0.735, psdm 0.19 to 0.86) and the ntap just below the
  psdm band at VPWR (y = 3.345 to 3.765, nsdm 3.22 to 3.89). Its edges
  therefore match any neighbour.
- Rows get a tap at most every 14 um, so every point of a row lies within
  7 um of a tap, inside the kit's latch-up distance of 15 um.
- The same cell closes each row end as its end cap.

The tap's schematic has only VGND and VPWR, because its taps join VNB to VGND
and VPB to VPWR, as in the kit's tapvpwrvgnd_1.

Fillers
-------

``em12t_fill_1``, ``_2``, ``_4`` and ``_8`` (``em12t-cellgen --fill
NAME:SITES``) carry the li1 and met1 rails with one mcon per site, the
nwell from y = 2.41 with its 0.19 overhang, and the nsdm and psdm bands of
every logic cell, so they abut every cell in both flips and close the
wells and implants of a row. They hold no tap, so they do not change the
14 um tap spacing above, and no device. Their LEF class is CORE SPACER,
which OpenROAD's utilisation leaves out. Their schematics have the four
supply ports and nothing else.
