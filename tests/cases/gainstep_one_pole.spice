* One-pole VGA stand-in, gain set by the pins, pole at 15.9 MHz

.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
* Differential gain of 2, 4, 8 or 16 from the pin that is high
egain drive vss value={(v(inp) - v(inn)) * (2 * v(g6) + 4 * v(g12) + 8 * v(g18) + 16 * v(g24)) / v(vdd)}
rpole drive x 1e3
cpole x vss 10e-12

* Split the pole node about mid-supply, buffered from the bench load
ecm cm vss vdd vss 0.5
eoutp outp cm x vss 0.5
eoutn outn cm x vss -0.5

* Sink the bench reference current
rbias ibias vss 10e3
.ends
