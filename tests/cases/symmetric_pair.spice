* vga_pair wiring, both halves equal

.subckt vga_pair inp inn dp dn sp sn vss
X0 dp inp sp vss sky130_fd_pr__nfet_01v8 w=5 l=2
X1 dn inn sn vss sky130_fd_pr__nfet_01v8 w=5 l=2
C0 dp vss 20.000f
C1 dn vss 2.0e-14
C2 inp vss 8fF
C3 inn vss 8.0e-15
C4 sp vss 12.000f
C5 sn vss 0.012p
C6 dp inp 3.000f
C7 dn inn 3.000f
C8 dp inn 0.500f
C9 dn inp 500a
C10 sp inp 1.200f
C11 sn inn 1.2E-15
C12 dp dn 0.800f
C13 inp inn 0.300f
.ends
