* vga_pair wiring, dp-vss 10.0 fF against dn-vss 10.3 fF

.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 10.0f
C1 dn vss 10.3f
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 12.000f
C5 sn vss 12.000f
.ends
