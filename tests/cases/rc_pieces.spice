* vga_pair wiring, dp split into RC pieces

.subckt vga_pair inp inn dp dn sp sn vss
R0 dp__1 dp__2 12.5
R1 dp__2 dp 3.1
C0 dp__1 vss 12.000f
C1 dp__2 vss 6.000f
C2 dp vss 2.000f
C3 dp__1 dp__2 4.000f
C4 dn vss 20.000f
C5 inp vss 8.000f
C6 inn vss 8.000f
C7 sp vss 12.000f
C8 sn vss 12.000f
.ends
