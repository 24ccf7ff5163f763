* VGA gain change under a 1 MHz tone, 6 dB to 24 dB and back, 1 pF differential load

.param vdd = 1.8
.param gfrom = 6
.param gto = 24
.param tup = 3u
.param tdown = 6u
.param tedge = 1n
.param vtone = 15.6m

* Reference runs hold the pins at gto (hold = 1) or at gfrom (hold = 2)
.param hold = 0
.param gouter = {(hold == 1) ? gto : gfrom}
.param ginner = {(hold == 2) ? gfrom : gto}

* Supply and reference current from the same rail
vsup vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u

* Gain pins at gfrom, at gto from tup to tdown, each edge tedge long. The changes fall on
* zero crossings of the tone, so that the error is the output's disturbance rather than the
* step between the two settings' peaks.
vg6 g6 0 pwl(0 {(gouter == 6) ? vdd : 0} {tup} {(gouter == 6) ? vdd : 0}
+ {tup + tedge} {(ginner == 6) ? vdd : 0} {tdown} {(ginner == 6) ? vdd : 0}
+ {tdown + tedge} {(gouter == 6) ? vdd : 0})
vg12 g12 0 pwl(0 {(gouter == 12) ? vdd : 0} {tup} {(gouter == 12) ? vdd : 0}
+ {tup + tedge} {(ginner == 12) ? vdd : 0} {tdown} {(ginner == 12) ? vdd : 0}
+ {tdown + tedge} {(gouter == 12) ? vdd : 0})
vg18 g18 0 pwl(0 {(gouter == 18) ? vdd : 0} {tup} {(gouter == 18) ? vdd : 0}
+ {tup + tedge} {(ginner == 18) ? vdd : 0} {tdown} {(ginner == 18) ? vdd : 0}
+ {tdown + tedge} {(gouter == 18) ? vdd : 0})
vg24 g24 0 pwl(0 {(gouter == 24) ? vdd : 0} {tup} {(gouter == 24) ? vdd : 0}
+ {tup + tedge} {(ginner == 24) ? vdd : 0} {tdown} {(ginner == 24) ? vdd : 0}
+ {tdown + tedge} {(gouter == 24) ? vdd : 0})

* Differential tone of vtone a side at the common mode chosen by the sizer
vinp inp 0 dc {vcm} sin({vcm} {vtone} 1meg)
vinn inn 0 dc {vcm} sin({vcm} {-vtone} 1meg)

xdut vdd vss inp inn outp outn ibias g6 g12 g18 g24 vga
cload outp outn 1p

* Sample every run on the same grid, so the post script can subtract them
.option interp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Stepped run, from the operating point
tran 2n 9u 0 2n

* Refuse a setting that selects no single gain pin, by writing no waveform
let pins = (v(g6) + v(g12) + v(g18) + v(g24)) / v(vdd)
if vecmax(abs(pins - 1)) > 1e-6
  echo "gainstep: gfrom or gto selects no single gain pin"
  quit
end
wrdata gainstep_step.txt v(outp) v(outn) v(g6) v(g12) v(g18) v(g24)

* Reference runs held at gto, then at gfrom, with the same tone and grid
alterparam hold = 1
reset
tran 2n 9u 0 2n
wrdata gainstep_to.txt v(outp) v(outn)

alterparam hold = 2
reset
tran 2n 9u 0 2n
wrdata gainstep_from.txt v(outp) v(outn)
.endc
.end
