* 18-transistor transmission-gate full adder, every device 0.42/0.15.
* H = A xor B from a 6T XOR; SUM = H ? CIN' : CIN; COUT = H ? CIN : A.
.subckt tg_adder A B CIN VGND VNB VPB VPWR COUT SUM
* A' AND THE 6T XOR
Xian a_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xiap a_b A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xtbn B a_b h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtbp B A h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xxn a_b B h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxp A B h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* H' AND CIN'
Xihn h_b h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xihp h_b h VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xicn cin_b CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xicp cin_b CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* SUM MULTIPLEXER
Xs1n cin_b h SUM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xs1p cin_b h_b SUM VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xs2n CIN h_b SUM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xs2p CIN h SUM VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* COUT MULTIPLEXER
Xc1n CIN h COUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1p CIN h_b COUT VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2n A h_b COUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2p A h COUT VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
