* two fingers of one row, the second with an unreadable source area
.subckt junction_garbled d g s b
XM_1 d g s b sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395 AD=1.7748 AS=3.5496 PD=7.875 PS=15.75
XM_2 d g s b sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395 AD=3.5496 AS=1.77.48 PD=15.75 PS=7.875
.ends
