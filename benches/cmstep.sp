* VGA output common mode after a 10 uA current step into both outputs

.param vdd = 1.8
.param gset = 6
.param tdelay = 20n
.param trise = 1n
.param istep = 10u

* Run length, with cmstep_stop from the record's bench parameters
.csparam tstop = {tdelay + cmstep_stop}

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

* Equal steps into both outputs. The op takes the dc value, the transient starts from the
* pwl value at zero, so the op gives the settled output with the step applied.
istepp 0 outp dc {istep} pwl(0 0 {tdelay} 0 {tdelay + trise} {istep})
istepn 0 outn dc {istep} pwl(0 0 {tdelay} 0 {tdelay + trise} {istep})

* Marker with the step's timing, scaled to 1 V
vmark mark 0 dc 1 pwl(0 0 {tdelay} 0 {tdelay + trise} 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op

* Refuse a gset that selects no pin or several, by writing no file
let pins = (v(g6) + v(g12) + v(g18) + v(g24)) / v(vdd)
if abs(pins - 1) > 1e-6
  echo "cmstep: gset selects no single gain pin"
  quit
end

* Settled outputs with the step applied
wrdata cmstep_op.txt v(outp) v(outn)

* Step response on a 0.2 ns grid. The solver may take up to 2 ns steps, which
* keeps the run short, and linearize then samples every 0.2 ns.
tran 0.2n $&tstop 0 2n
linearize v(outp) v(outn) v(mark)
wrdata cmstep_tran.txt v(outp) v(outn) v(mark)
.endc
.end
