* Carry half of a 28-transistor mirror adder: the mirrored carry gate and its output inverter.
.subckt mirror_carry A B CIN VGND VNB VPB VPWR COUT
Xn_ab carry_b A n_ab VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_ab_b n_ab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_c carry_b CIN n_or VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_or_a n_or A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_or_b n_or B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_out COUT carry_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xp_ab carry_b A p_ab VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_ab_b p_ab B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_c carry_b CIN p_or VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_or_a p_or A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_or_b p_or B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_out COUT carry_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
