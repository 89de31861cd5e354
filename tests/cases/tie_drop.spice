* Stand-in for em12t_tie_1: HI sits 0.5 V under VPWR and LO at VGND.
.subckt em12t_tie_1 HI LO VGND VNB VPB VPWR
Bhi HI VGND V = max(V(VPWR) - 0.5, 0)
Rlo LO VGND 1k
.ends
