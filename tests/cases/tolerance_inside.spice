* vga_pair wiring, dn-vss 1.999 % above dp-vss

.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 20.000f
C1 dn vss 20.408f
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 12.000f
C5 sn vss 12.000f
C6 dp inp 3.000f
C7 dn inn 3.000f
.ends
