* vga_pair wiring, ngspice end-of-line comments

.subckt vga_pair inp inn dp dn sp sn vss $ pair ports
C0 dp vss 20.000f $ drain to ground
C1 dn vss 20.000f	; drain to ground
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 12.000f
C5 sn vss ; value wrapped below
+ 12.000f
$ C6 dp vss 5.000f
; C7 dn vss 7.000f
.ends $ vga_pair
