.subckt em12t_fatg_1 A B CIN COUT SUM VGND VNB VPB VPWR
* A' AND THE 6T XOR, H = A ^ B
Xia a_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xia_p a_b A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpass_n B a_b h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpass_p B A h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xxor_n a_b B h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxor_p A B h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* H' AND CIN'
Xih h_b h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xih_p h_b h VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xic cin_b CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xic_p cin_b CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SUM = H ? CIN' : CIN
Xsum_inv cin_b h SUM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_inv_p cin_b h_b SUM VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsum_pass CIN h_b SUM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsum_pass_p CIN h SUM VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* COUT = H ? CIN : A
Xcout_c CIN h COUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcout_c_p CIN h_b COUT VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xcout_a A h_b COUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcout_a_p A h COUT VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
