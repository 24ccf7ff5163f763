* two fingers of one row as written before the junctions, with the kit's zero defaults
.subckt junction_none d g s b
XM_1 d g s b sky130_fd_pr__nfet_01v8 L=2 W=5
XM_2 d g s b sky130_fd_pr__nfet_01v8 L=2 W=5
.ends
