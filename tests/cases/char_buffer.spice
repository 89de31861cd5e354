* A netlist head for the characterisation tests: ports only.
.subckt test_buf A VGND VNB VPB VPWR X
.ends
