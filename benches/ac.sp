* VGA closed-loop gain, bandwidth and peaking, 1 pF differential load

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

* Differential input of 1 V at the common mode chosen by the sizer
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac 0.5 180

xdut vdd vss inp inn outp outn ibias g6 g12 g18 g24 vga
cload outp outn 1p

.control
set num_threads=1

* Refuse a gset that selects no pin or several, by printing no figure
op
let pins = (v(g6) + v(g12) + v(g18) + v(g24)) / v(vdd)
if abs(pins - 1) > 1e-6
  echo "ac: gset selects no single gain pin"
  quit
end

ac dec 50 1k 10g
let gain = vdb(outp, outn)
meas ac gain_100k find gain at=100k
meas ac gain_peak max gain from=100k to=10g
let floor = gain_100k - 3
meas ac f3db when gain=floor fall=1 from=100k
let gain_db = gain_100k
let bw_mhz = f3db / 1e6
let peak_db = gain_peak - gain_100k
print gain_db
print peak_db
print bw_mhz
.endc
.end
