* A netlist head for the characterisation tests: ports only.
.subckt test_adder A B CIN COUT SUM VGND VNB VPB VPWR
.ends
