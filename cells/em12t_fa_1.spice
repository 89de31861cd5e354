.subckt em12t_fa_1 A B CIN COUT SUM VGND VNB VPB VPWR
* CARRY, carry_b = !maj(A, B, CIN)
Xcarry_ab carry_b A n_ab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcarry_ab_b n_ab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcarry_c carry_b CIN n_or VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcarry_or_a n_or A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcarry_or_b n_or B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcarry_ab_p carry_b A p_ab VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xcarry_ab_b_p p_ab B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xcarry_c_p carry_b CIN p_or VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xcarry_or_a_p p_or A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xcarry_or_b_p p_or B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15

* SUM, sum_b = !(A ^ B ^ CIN)
Xsum_s sum_b carry_b n_any VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_any_a n_any A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_any_b n_any B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_any_c n_any CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_all_a sum_b A n_all1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_all_b n_all1 B n_all2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_all_c n_all2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_s_p sum_b carry_b p_any VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xsum_any_a_p p_any A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xsum_any_b_p p_any B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xsum_any_c_p p_any CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xsum_all_a_p sum_b A p_all1 VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xsum_all_b_p p_all1 B p_all2 VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xsum_all_c_p p_all2 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15

* OUTPUT INVERTERS
Xcout COUT carry_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcout_p COUT carry_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
Xsum SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_p SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.54 l=0.15
.ends
