* vga_pair devices without wiring

.subckt vga_pair inp inn dp dn sp sn vss
X0 dp inp sp vss sky130_fd_pr__nfet_01v8 w=5 l=2
X1 dn inn sn vss sky130_fd_pr__nfet_01v8 w=5 l=2
R0 sp sn 1k
.ends
