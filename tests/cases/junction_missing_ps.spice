* two fingers of one row, the second without PS
.subckt junction_missing_ps d g s b
XM_1 d g s b sky130_fd_pr__nfet_01v8 L=2 W=5 AD=1.2 AS=2.4 PD=5.48 PS=10.96
XM_2 d g s b sky130_fd_pr__nfet_01v8 L=2 W=5 AD=2.4 AS=1.2 PD=10.96
.ends
