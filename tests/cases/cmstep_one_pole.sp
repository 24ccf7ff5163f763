* One-pole common-mode stand-in, each output 10 kOhm and 2 pF to 0.9 V
*
* Hand calculation. The 10 uA steps lift each output by I R = 100 mV, with tau = R C = 20 ns.
* The peak excursion is the full 100 mV at the step, and the current rises over T = 1 ns, so
* after the ramp the error is 100 mV * (tau / T) * (1 - exp(-T / tau)) * exp(-(t - T) / tau),
* where (tau / T) * (1 - exp(-T / tau)) = 0.97541. The error falls to 1 mV at
* t = T + tau * ln(97.541) = 1 ns + 91.61 ns = 92.61 ns from the start of the step, against
* tau * ln(100) = 92.10 ns for an ideal step. The common mode never crosses its final value.

.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
* Fixed common mode at mid-supply
ecm cm vss vdd vss 0.5

* One RC from each output to the common mode
rp outp cm 10e3
cp outp cm 2e-12
rn outn cm 10e3
cn outn cm 2e-12

* Sink the bench reference current
rbias ibias vss 10e3
.ends
