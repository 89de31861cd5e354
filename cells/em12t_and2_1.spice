.subckt em12t_and2_1 A B VGND VNB VPB VPWR X
* NAND2
Xstack_a nand_out A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xstack_b stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpull_up_a nand_out A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
Xpull_up_b nand_out B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15

* OUTPUT INVERTER
Xout_down X nand_out VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xout_up X nand_out VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
.ends
