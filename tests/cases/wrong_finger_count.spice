* Twice the N row's width stated as one finger.
.subckt wrong_finger_count A B Y VGND VNB
Xstack Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xout_down mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
.ends
