* vga_pair wiring, dp-inn and dn-inp 0.03 fF apart, dn-vss 0.99 % above dp-vss

.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 20.000f
C1 dn vss 20.200f
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 12.000f
C5 sn vss 12.000f
C6 dp inn 0.040f
C7 dn inp 0.010f
.ends
