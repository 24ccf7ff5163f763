* vga_pair wiring, two_failures.spice with its lines in reverse order

.subckt vga_pair inp inn dp dn sp sn vss
C5 sn vss 12.000f
C4 sp vss 12.000f
C3 inn vss 8.500f
C2 inp vss 8.000f
C1 dn vss 21.000f
C0 dp vss 20.000f
.ends
