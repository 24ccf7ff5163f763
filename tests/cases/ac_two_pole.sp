* Two-pole VGA stand-in, gain 4, Q = 1 at 20 MHz

.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
* Differential gain into a series RLC low-pass
egain drive vss inp inn 4
rtank drive a 795.7747
ltank a x 6.332574e-6
ctank x vss 10e-12

* Split the capacitor node about mid-supply, buffered from the bench load
ecm cm vss vdd vss 0.5
eoutp outp cm x vss 0.5
eoutn outn cm x vss -0.5

* Sink the bench reference current
rbias ibias vss 10e3
.ends
