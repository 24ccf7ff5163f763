* Common-mode stand-in with a 19 ns pole and a 0.7 us tail of 5 % of the kick
*
* Hand calculation. Each output sees 9.5 kOhm || 2 pF (tau1 = 19 ns) in series with
* 500 Ohm || 1.4 nF (tau2 = 0.7 us) to 0.9 V, so the 10 uA steps lift it by 95 mV + 5 mV.
* The peak excursion is the full 100 mV at the step. After the T = 1 ns ramp the error is
* 95 mV * a1 * exp(-(t - T) / tau1) + 5 mV * a2 * exp(-(t - T) / tau2), with
* a = (tau / T) * (1 - exp(-T / tau)), so a2 = 0.99929. The fast term is below 1e-20 V by
* the time the tail reaches 1 mV, at t = T + tau2 * ln(5 * a2) = 1 ns + 1126.1 ns = 1127.1 ns
* from the start of the step. A run that ends 580 ns after the step still has 2.18 mV left.

.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
* Fixed common mode at mid-supply
ecm cm vss vdd vss 0.5

* Fast pole and slow tail in series from each output to the common mode
rfastp outp midp 9.5e3
cfastp outp midp 2e-12
rtailp midp cm 500
ctailp midp cm 1.4e-9
rfastn outn midn 9.5e3
cfastn outn midn 2e-12
rtailn midn cm 500
ctailn midn cm 1.4e-9

* Sink the bench reference current
rbias ibias vss 10e3
.ends
