* A toy block with the ports of an 8x8 multiplier, in the form Magic's flat extraction writes: each
* product bit is an operand bit through two inverters (P[k] = A[k], P[8+k] = B[k]). It is no multiplier; the
* study's tests run it where only transitions and charges matter. Each product bit has its own load,
* 2 fF more per bit, so the bits settle at different times. Written for tests/test_study.py.
X0 m0 A[0] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 m0 A[0] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X2 P[0] m0 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X3 P[0] m0 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C0 P[0] VGND 2f
X4 m1 A[1] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X5 m1 A[1] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X6 P[1] m1 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X7 P[1] m1 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C1 P[1] VGND 4f
X8 m2 A[2] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X9 m2 A[2] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X10 P[2] m2 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X11 P[2] m2 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C2 P[2] VGND 6f
X12 m3 A[3] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X13 m3 A[3] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X14 P[3] m3 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X15 P[3] m3 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C3 P[3] VGND 8f
X16 m4 A[4] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X17 m4 A[4] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X18 P[4] m4 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X19 P[4] m4 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C4 P[4] VGND 10f
X20 m5 A[5] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X21 m5 A[5] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X22 P[5] m5 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X23 P[5] m5 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C5 P[5] VGND 12f
X24 m6 A[6] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X25 m6 A[6] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X26 P[6] m6 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X27 P[6] m6 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C6 P[6] VGND 14f
X28 m7 A[7] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X29 m7 A[7] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X30 P[7] m7 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X31 P[7] m7 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C7 P[7] VGND 16f
X32 m8 B[0] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X33 m8 B[0] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X34 P[8] m8 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X35 P[8] m8 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C8 P[8] VGND 18f
X36 m9 B[1] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X37 m9 B[1] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X38 P[9] m9 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X39 P[9] m9 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C9 P[9] VGND 20f
X40 m10 B[2] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X41 m10 B[2] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X42 P[10] m10 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X43 P[10] m10 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C10 P[10] VGND 22f
X44 m11 B[3] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X45 m11 B[3] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X46 P[11] m11 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X47 P[11] m11 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C11 P[11] VGND 24f
X48 m12 B[4] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X49 m12 B[4] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X50 P[12] m12 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X51 P[12] m12 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C12 P[12] VGND 26f
X52 m13 B[5] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X53 m13 B[5] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X54 P[13] m13 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X55 P[13] m13 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C13 P[13] VGND 28f
X56 m14 B[6] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X57 m14 B[6] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X58 P[14] m14 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X59 P[14] m14 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C14 P[14] VGND 30f
X60 m15 B[7] VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X61 m15 B[7] VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X62 P[15] m15 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X63 P[15] m15 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
C15 P[15] VGND 32f
