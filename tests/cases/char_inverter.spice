* A netlist head for the characterisation tests: ports only.
.subckt test_inv A VGND VNB VPB VPWR Y
.ends
