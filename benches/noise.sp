* VGA input-referred noise at 100 kHz, 1 pF differential load

.param vdd = 1.8
.param gset = 24

* Supply, reference current from the same rail, and the gain pins
vsup vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vg6 g6 0 {(gset == 6) ? vdd : 0}
vg12 g12 0 {(gset == 12) ? vdd : 0}
vg18 g18 0 {(gset == 18) ? vdd : 0}
vg24 g24 0 {(gset == 24) ? vdd : 0}

* Ideal balun from vdiff, each side at the common mode chosen by the sizer
vdiff diff 0 dc 0 ac 1
vmid mid 0 {vcm}
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5

xdut vdd vss inp inn outp outn ibias g6 g12 g18 g24 vga
cload outp outn 1p

.control
set num_threads=1

* Refuse a gset that selects no pin or several, by printing no figure
op
let pins = (v(g6) + v(g12) + v(g18) + v(g24)) / v(vdd)
if abs(pins - 1) > 1e-6
  echo "noise: gset selects no single gain pin"
  quit
end

* Sweep 20 points a decade from 1 kHz, so that point 40 falls on 100 kHz
noise v(outp, outn) vdiff dec 20 1k 10meg
setplot noise1
let at_100k = 40
if abs(frequency[at_100k] / 100k - 1) > 1e-9
  echo "noise: the sweep has no point at 100 kHz"
  quit
end

* Report the density referred to vdiff, in nV/sqrt(Hz)
let vn_100k_nv = inoise_spectrum[at_100k] * 1e9
print vn_100k_nv
.endc
.end
