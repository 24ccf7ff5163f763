* VGA operating point: supply current, and node voltages for the headroom margins

.param vdd = 1.8
.param gset = 6

* Supply, reference current from the same rail, and the gain pins
vsup vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vg6 g6 0 {(gset == 6) ? vdd : 0}
vg12 g12 0 {(gset == 12) ? vdd : 0}
vg18 g18 0 {(gset == 18) ? vdd : 0}
vg24 g24 0 {(gset == 24) ? vdd : 0}

* Input at its common mode
vinp inp 0 {vcm}
vinn inn 0 {vcm}

xdut vdd vss inp inn outp outn ibias g6 g12 g18 g24 vga

.control
set num_threads=1
op

* Refuse a gset that selects no pin or several, by printing no figure
let pins = (v(g6) + v(g12) + v(g18) + v(g24)) / v(vdd)
if abs(pins - 1) > 1e-6
  echo "op: gset selects no single gain pin"
  quit
end

let idd_ma = -1000 * i(vsup)
print idd_ma

* Write the nets that the margin script reads
set wr_vecnames
set wr_singlescale
wrdata op.txt v(vdd) v(inp) v(inn) v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn) v(xdut.c) v(xdut.pbias) v(ibias) v(xdut.cmfb) v(outp) v(outn) v(xdut.mo) v(xdut.ms) v(xdut.xo) v(xdut.cmtail)
.endc
.end
