* vga_pair wiring, dp-vss drawn as two capacitors by m=2
.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 10f m=2
C1 dn vss 20f
C2 inp vss 8f
C3 inn vss 8f
C4 sp vss 12f
C5 sn vss 12f
.ends
