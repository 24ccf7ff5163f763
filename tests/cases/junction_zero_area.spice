* two fingers of one row, the second with a zero drain area
.subckt junction_zero_area d g s b
XM_1 d g s b sky130_fd_pr__pfet_01v8 L=4 W=7.945 AD=1.9068 AS=3.8136 PD=8.425 PS=16.85
XM_2 d g s b sky130_fd_pr__pfet_01v8 L=4 W=7.945 AD=0 AS=1.9068 PD=16.85 PS=8.425
.ends
