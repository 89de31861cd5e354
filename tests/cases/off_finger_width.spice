* An N row of 0.42 um with one device at 0.63 um, which no whole number of fingers gives.
.subckt off_finger_width A B Y VGND VNB
Xstack Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xout_down mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends
