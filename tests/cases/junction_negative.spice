* two fingers of one row, the second with a negative drain perimeter
.subckt junction_negative d g s b
XM_1 d g s b sky130_fd_pr__nfet_01v8 L=2 W=5 AD=1.2 AS=2.4 PD=5.48 PS=10.96
XM_2 d g s b sky130_fd_pr__nfet_01v8 L=2 W=5 AD=2.4 AS=1.2 PD=-10.96 PS=5.48
.ends
