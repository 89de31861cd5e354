* 28-transistor mirror adder: the 24-transistor mirror core and two output inverters.
.subckt mirror_adder A B CIN VGND VNB VPB VPWR COUT SUM
* CARRY, N SIDE
Xn_ab carry_b A n_ab VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_ab_b n_ab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_c carry_b CIN n_or VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_or_a n_or A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_or_b n_or B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* SUM, N SIDE
Xn_s sum_b carry_b n_any VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_any_a n_any A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_any_b n_any B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_any_c n_any CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_all_a sum_b A n_all1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_all_b n_all1 B n_all2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_all_c n_all2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* CARRY, P SIDE
Xp_ab carry_b A p_ab VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_ab_b p_ab B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_c carry_b CIN p_or VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_or_a p_or A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_or_b p_or B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* SUM, P SIDE
Xp_s sum_b carry_b p_any VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_any_a p_any A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_any_b p_any B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_any_c p_any CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_all_a sum_b A p_all1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_all_b p_all1 B p_all2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xp_all_c p_all2 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* OUTPUT INVERTERS
Xn_cout COUT carry_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xp_cout COUT carry_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xn_sum SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xp_sum SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
