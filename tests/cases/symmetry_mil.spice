* vga_pair wiring, half A's values in mil and half B's in u

.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 1mil
C1 dn vss 25.4u
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 2MIL
C5 sn vss 50.8u
.ends
