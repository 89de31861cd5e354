.subckt broken A Y VGND VNB
XN0 Y A VGND VNB nokit_nfet w=0.5 l=0.15
.ends
