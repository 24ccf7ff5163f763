* vga_pair wiring, dp-vss exactly 2 % below dn-vss

.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 9.8f
C1 dn vss 10f
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 12.000f
C5 sn vss 12.000f
.ends
