* VGA half circuit at {corner}, sized kit devices with bench bias
{library}
.temp {temp_c}

* Supply and input
vdd vdd 0 {vdd}
vin in 0 dc {vcm} ac {input_ac}

* MIN
{min}

* MLD and its reference
iref pref 0 {ibias}
{reference}
{load}

* The reference is shared by both halves, so its noise is common mode and drops out of the
* differential output. Hold its gate at AC ground to keep that noise out of the half circuit.
cref pref vdd 1

* MBST and MOUT
{boost}
{out}

* MSNK
{sink}

* Hold DC v(out) at v(s) through the sink gate, frozen at AC by the RC.
* The drive is limited about the predicted VGS, because an unlimited one lets
* the operating point settle with the gate hundreds of volts high.
bcm cmset 0 v = {sink_vgs} + {cm_swing} * tanh({cm_gain} / {cm_swing} * (v(out) - v(s)))
rcm cmset sg 1e9
ccm sg 0 1

* R1h and the tail node
{r1h}
itail c 0 {tail}
ctail c 0 1

* R2 and the tap switch
{r2}

* Sense resistors and capacitors
{sense}
cso so 0 1
css ss 0 1

* Compensation and load
{comp}
cload out 0 {c_load}

* Boosting-loop break, used only when MBST's gate is on gb
lbreak d gb 1e9
cbreak gb test 1
vtest test 0 dc 0 ac {test_ac}

* Switch end for the open main loop, at the DC level of s and at AC ground
lhold s sx 1e9
chold sx 0 1

.control
set num_threads=1
{analysis}
.endc
.end
