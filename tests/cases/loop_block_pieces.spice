* A small block with the VGA's connections, for the break finder. The p half's source net is split
* into sp and three NET__ pieces joined by parasitic resistors, as an RC extraction writes it.
.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
X1 dp inp sp vss sky130_fd_pr__nfet_01v8 w=5 l=2
X2 NET__3 inp dp vss sky130_fd_pr__nfet_01v8 w=5 l=2
X3 dn inn sn vss sky130_fd_pr__nfet_01v8 w=5 l=2
X4 sp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X5 vdd dp NET__1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X6 sn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X7 outp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X8 outn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X9 dp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
X10 dn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
X11 outp t6p vss sky130_fd_pr__res_high_po_0p35 l=5
X12 t6p t12p vss sky130_fd_pr__res_high_po_0p35 l=5
X13 t6p g6 NET__2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X14 sp g12 t12p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X15 outn t6n vss sky130_fd_pr__res_high_po_0p35 l=5
X16 t6n g6 sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X17 sp c vss sky130_fd_pr__res_high_po_0p35 l=5
X18 c sn vss sky130_fd_pr__res_high_po_0p35 l=5
X19 c ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X20 outp cmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X21 outn cmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X22 outp mo vss sky130_fd_pr__res_high_po_0p35 l=50
X23 mo outn vss sky130_fd_pr__res_high_po_0p35 l=50
X24 cmfb ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X25 g18 g18 g24 vss sky130_fd_pr__nfet_01v8 w=5 l=1
X26 mo vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R1 sp NET__1 1.5
R2 NET__1 NET__2 2.0
R3 NET__2 NET__3 0.5
C1 sp vss 1e-15
.ends vga
