* a subcircuit with no transistor
.subckt junction_no_fets a b vss
XR_1 a b vss sky130_fd_pr__res_high_po L=10 W=0.35
.ends
