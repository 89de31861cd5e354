* Stand-in for em12t_tie_1: dividers put HI at 0.85 VPWR and LO at 0.15 VPWR.
.subckt em12t_tie_1 HI LO VGND VNB VPB VPWR
Rhi_up VPWR HI 15k
Rhi_down HI VGND 85k
Rlo_up VPWR LO 85k
Rlo_down LO VGND 15k
.ends
