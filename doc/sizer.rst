Sizing the VGA
==============

The sizer turns the specification into one frozen record of the whole block.
You run it from the project's root:

.. code-block:: sh

   davga-sizer size signoff/vga.limits.toml -o designs/vga.toml
   davga-sizer predict designs/vga.toml --doc doc/sizing.rst

``make`` runs both into ``build/`` and stops if ``designs/vga.toml`` or
``doc/sizing.rst`` differs from the committed file, so neither is edited by
hand. ``make records`` and ``make predict`` copy new versions into place. The
predicted figures of the committed record are in *VGA sizing*.

How the block is sized
----------------------

Every device is sized at ss, 1.62 V and 125 °C with high passives (ss_hot).
The sizer reads each device's current density at a target gm/ID from the
gm/ID tables at that corner and draws it in fingers of a width that the tables
hold (7, 5, 2 or 1 µm). It takes the widest finger whose whole count lands
within 10 % of the wanted width at that finger's own density, and the least
miss where none does, so the device then sits a few percent off its target
gm/ID. The targets are fixed in ``sizing.TARGETS``. The sizer refuses to write
a record that holds a finger width no table covers. Bias currents are
whole numbers of 5 µA mirror units fed from the 10 µA ibias pin. Ib1 is
100 µA and the CMFB tail 10 µA, two units.

The sizer then makes these choices in order.

#. R1h (in ladder units) and k are ranked on their low-frequency figures
   (gain errors after the tap choice, noise, headroom, swing floor and
   supply current) at every corner and crossing, and the best pair is kept.
#. MBST's current starts at the 1 Vpp swing floor and rises in 2.5 µA steps
   until the floor holds with a margin of 1.5 at every corner, with the tail
   and load mirrors 3 σ apart and off by their systematic error.
#. The sense resistors get the most segments, up to 20, whose pole at the
   CMFB pair's gate holds at every corner and crossing (see The common-mode
   loop below).
#. The input common mode is chosen on a 10 mV grid within 1.1 V to 1.3 V to
   maximise the least of the five headroom margins (MIN, MLD, MTAIL, MSNK
   and the CMFB pair) over every corner.
#. The tap switch is the narrowest one whose on-resistance spread moves the
   6 dB gain by at most 0.1 dB.
#. Each tap, in quarter units, is the one whose largest gain error over every
   corner and crossing is least. It is never centred on typical.
#. The compensation at each d node is a bank of identical MIM units, each
   tied to vdd through its own PMOS switch, and each setting turns on the
   first units of the bank. Each setting's window is searched in capacitance
   first, from none upward in 0.5 pF steps: its lower bound is the least
   capacitance whose main-loop and boosting-loop margins and predicted
   peaking hold at every corner and crossing, and its upper bound the largest
   that keeps its bandwidth at ss_hot. The planned bars (60°, 15 MHz) are
   tried first and the limits (55°, 10 MHz) where the plan leaves no window.
   The unit is the side that puts a count inside the most windows in the
   least area. The switch is the narrowest whose on-resistance zero lies ten
   times above the highest crossover of the loops at d. The windows are then
   searched again in units of the drawn bank, with its switches and off
   units, and each count is placed at the geometric middle of its window, or
   at none where a setting holds without a unit. Where a window is empty,
   the count that keeps the bandwidth is drawn, because bandwidth is a row of
   the specification and peaking one of the project's own.
#. The compensation at the MSNK gates is a second switched bank, sized per
   setting in whole units (see The common-mode loop below). The netlist draws
   no constant-gm reference yet, so the sizer keeps the fixed bias even where
   a window is empty, and says so in its log.

The sizer always writes its best record. Its header holds a shortfall table
of every row that misses its planned margin or its limit at a corner, crossing
or setting, with the figure reached. The common-mode loop adds cm_settle
(planned 400 ns, limit 500 ns), cm_overshoot (planned 15 %, limit 20 %) and
cm_gain (a loop gain at 1 kHz under 2) to it, beside pm_cm and
headroom_cmfb. With ``--strict`` the sizer writes nothing and exits with
status 1 when any limit is missed. ``make`` does not use it.

The common-mode loop
--------------------

The CMFB compares the output common mode with the source common mode and
drives the MSNK gates (*davga-sizer architecture*, section Common-mode loop).
Its error amplifier is a five-transistor amplifier: the pfet_01v8_lvt pair
MCO and MCS on a 10 µA tail, with an NMOS mirror load whose diode sits on
MCO's side and whose output, MCS's drain, is the MSNK gate net itself. The
plan asks for a low-gain amplifier with diode loads instead. With 5 µA mirror
units a diode load cannot give a loop gain of 2 at 6 dB without a large
systematic common-mode offset, and that offset drives a DC current through R2
that MBST must absorb. The mirror load's gain, about gm/gds of the pair and
the mirror, gives the loop its gain at low frequency (27.86 to 31.51 at 6 dB
on the schematic in the sign-off run of 2026-12-22, *The VGA netlist and its
benches*, section The schematic at the sign-off corners). The switched bank at
the MSNK gates then sets the crossover at each setting.

The pair is pfet_01v8_lvt with L = 1 µm at a gm/ID of 8, and MSNK nfet_01v8
with L = 1 µm at a gm/ID of 12, both at ss_hot. Each mirror device (MCDO,
MCDS) is one finger of MSNK's size. The pair's common source sits a VSG above
the source common mode and its drains at a VGS of MSNK (cmfb) and of the
mirror diode (xo), so its margin is about vs + (VSG − VDSAT of the pair) −
VGS(MSNK). These choices keep VSD − VDSAT over 100 mV at every corner and
crossing. The operating point gives the margin as ``headroom["cmfb"]``, the
least of MCO and MCS, and the sizer holds it to 100 mV like the other four.
The least predicted figure is 144 mV at ff_hot (*VGA sizing*, section
Compensation, table Figures at each corner).

The sense resistors carry no capacitor, so the only pole of the sense network
is that of each resistor pair against the capacitance at its midpoint (the
pair's gate, the resistors' own body and the wiring). The sizer takes the most
segments of res_high_po 0.35/50 µm, up to 20, whose pole lies at least three
times above a crossover of 8 MHz at every corner and crossing. Fewer segments
would load the outputs more. The committed record has two segments a resistor,
and its predicted sense pole lies at 33.8 MHz or more. The output pair's load
is booked in gL and the source pair's in R1h, where it loads the same node.

The bank at the MSNK gates is sized per setting, in whole units of one side.
For each setting the lower bound is the least count whose common-mode margin,
predicted step overshoot and crossover hold at every corner and crossing. The
crossover must stay under a third of the sense pole. The upper bound is the
largest count from there on whose predicted settling holds at every corner
and crossing. The planned bars (60°, 15 %, 400 ns) are tried first, and the
limits (55°, 20 %, 500 ns) where the plan leaves no count. Each count is
placed at the geometric middle of its window, or at none where a setting holds
without a unit. The unit side, from 8 µm to 24 µm, is the one with the fewest
settings outside their windows, and then the least area. Each unit's far plate
is tied to vss through its own nfet_01v8 of one 0.5/0.15 µm finger. The sizer
adds fingers only where the zero of its on-resistance with one unit would lie
less than ten times above 8 MHz at some corner or crossing. A single 0.5 µm
finger puts that zero at 273 MHz or more over every corner and crossing of
the committed record in the sizer's own figures (the highest on-resistance
against the largest unit, of 10 µm), about 34 times 8 MHz. The switch's
source sits on vss, below the least VSB of 0.3 V in the tap switch's
on-resistance table, so the sizer reads the table's edge, which gives a
slightly higher on-resistance.

The switch is kept this narrow because the charge it injects when the setting
changes lands on the MSNK gates and moves the output common mode through
MSNK's gm. With 2 µm fingers a change from 24 dB to 6 dB moved it by 140 mV at
tt in a run apart from the project's. With 0.5 µm fingers the gain-change runs
of the committed record (``make gainstep``, 2026-12-22) give 69.7 mV to
94.0 mV on the change to 6 dB and 44.9 mV to 66.1 mV on the change to 24 dB
(*VGA sizing*, section Gain change while running). The record of commit
935c201 gave 36.0 mV to 61.5 mV.

The committed bank holds 31 units of 10 µm (3,100 µm² of MIM), with 0, 0, 22
and 31 units on at 6, 12, 18 and 24 dB. The 6 dB and 12 dB settings hold
without a unit, because the MSNK gates already carry about 3.1 pF of their own
(the model's figure at ss_hot), which alone sets the crossover at 6 dB near
2 MHz. The loop gain at 24 dB is about 13 times that at 6 dB, both in the
prediction and on the schematic (13.3 to 13.7 times in the sign-off run of
2026-12-22). The 24 dB setting needs all 31 units (7.26 pF at ss_hot) for its
margin, overshoot and crossover under the planned bars, and its window ends
at 32 units, the largest bank that the sizer draws.

The step is predicted from the same common-mode half circuit. It is drawn as
a network with every piece of the R2 ladder, every bank's plate and the
mirror's node xo as nodes of their own, and solved in time in state-space
form, as the response to 10 µA stepped into each output. The run spans
12 times the slowest time constant (at least 1 µs) on a uniform grid, and its
final value comes from the DC solution of the network. The waveform is then
measured by the step bench's own post script code, so the prediction and the
bench use one definition of settling and overshoot.

The step bench's run after the step, cmstep_stop, comes from this prediction.
It is five times the longer of the predicted settling and the slowest time
constant over every setting at tt, ss_hot and ff_cold, rounded up to 100 ns.
``davga-sizer netlist --params`` writes it into the bench parameters, and for
the committed record it is 1200 ns.

The model
---------

Gain comes from the closed expression of the plan,

    Av = β · (1 + κ·R2/R1h) / (1 + gL·R2/(1 + k))

with A = gm(MBST)/(gds(MLD) + gds(MIN)) and R2 holding the switch's
on-resistance. R1h in the expression is taken in parallel with MBST's output
resistance and the source sense resistor, because both load the source node.
Without them the expression read 0.04 dB to 0.06 dB under the exact solution
of the same half circuit for the record of commit c1b628b.

Bandwidth, noise, peaking and every loop come from the small-signal half
circuit (nodes s, d and out), solved at each frequency. Each node carries
every capacitance that couples it to another or to AC ground.

.. list-table:: Capacitances of the half circuit
   :header-rows: 1

   * - Element
     - Where
     - Source
   * - Cgd of MBST and of MOUT
     - d to s, d to out
     - the tables' cgd_w
   * - the rest of their Cgg
     - d
     - the tables' cgg_w − cgd_w
   * - MIN's gate charge
     - input to s and d, and its source's own at s
     - the tables' csg_w, cgd_w and css_w
   * - transcapacitances of MIN, MBST and MOUT
     - each drain current lags its controlling voltage
     - the tables' cdg_w and cds_w
   * - drain and source junctions
     - s, d and out
     - ``data/passives.csv`` (junction_w, or drain_cap_w where the gate sits
       at AC ground)
   * - the R2 ladder
     - a chain from out to s
     - each run between taps in ten pieces with its units' body
       capacitance, every tap switch's side on its tap, the on switch's
       channel and on-resistance, and the unused ladder past the tap
   * - the compensation banks
     - d, and the MSNK gates in common mode
     - each on unit through its switch's on-resistance, each off unit in
       series with its open switch's drain
   * - load and wiring
     - out, every node
     - 2 pF a half, 50 fF a node

The transcapacitances matter more than their size suggests. MIN is 200 µm by
2 µm, so its drain current lags its gate and source by a zero near 430 MHz,
which costs 4° to 8° at a crossover of 30 MHz to 60 MHz. Without them the main
loop's margin of the first record came out 3° to 8° over the schematic's, and
the gain margins 5 dB to 12 dB over (signoff run of commit 5b0de7f). A phase margin is the least over every unity crossing of a
return ratio, and a loop without a crossing is reported as a miss, never as a
number.

.. list-table:: Loops
   :header-rows: 1

   * - Loop
     - Broken at
     - Held open
   * - main
     - MOUT's transconductance
     - nothing, the boosting loop stays closed
   * - boosting
     - MBST's transconductance
     - R2 ends in AC ground instead of s
   * - whole
     - MBST's and MOUT's transconductances together (d)
     - nothing
   * - common mode
     - MSNK's transconductance (its gates)
     - nothing

The peaking is the largest gain of the closed-loop response above its gain at
100 kHz, from a 24-a-decade sweep refined around its largest point.

In common mode the half circuit adds the MSNK gates, the two sense midpoints
and the mirror's node xo. These nets are shared by both halves, so each is
taken at half its value. The pair's gm drives the gates from the difference of
the midpoints, directly through MCS and through the mirror from xo. The gates
carry the rest of MSNK's Cgg of both halves, the junctions of the pair and the
mirror, the wiring and the bank at the gates, and MSNK's Cgd and
transcapacitance couple each output to them. The node xo carries the mirror's
gate capacitance and the pair's junction, and each midpoint the pair's gate,
the sense resistors' own body and the wiring.

Why the response peaks
~~~~~~~~~~~~~~~~~~~~~~

The first record (one 10.49 pF capacitor on each d node at every setting)
peaked by 0.96 dB to 2.56 dB on the schematic, at settings whose main-loop
margin was 55° to 75°. A two-pole loop with those margins peaks by 0.9 dB at
most, and by nothing above about 65°. The cause is that both loops close
through d, which also holds their dominant pole. MIN's drain current reaches
d and returns to MIN both through MBST and s (the boosting loop) and through
MOUT, out and R2 (the main loop), so the closed-loop poles are the zeros of
1 + T(d), where T(d) is the return ratio at MIN's drain, with both paths
added. The main-loop margin is read with the boosting loop closed. That loop
then moves the pole at d up by its own gain, so the main-loop return ratio no
longer has the dominant pole that sets the damping, and its margin says little
about the peaking. T(d) keeps the pole at d and adds the out pole through the
main path, so its margin falls to 44° to 55°.

The loop bench prints that margin as pm_whole. Read as a two-pole loop, it
gives the peaking of every corner and setting of the first record within
0.11 dB (signoff 1.6c run of ``signoff/vga.toml`` on the schematic of commit
5b0de7f, 2026-12-22).

.. list-table:: Peaking of the first record on the schematic against its loops
   :header-rows: 1

   * - Corner, setting
     - Peaking (dB)
     - pm_main (°)
     - Two-pole peaking from pm_main (dB)
     - pm_whole (°)
     - Two-pole peaking from pm_whole (dB)
   * - tt, 6 dB
     - 1.26
     - 63.0
     - 0.07
     - 52.4
     - 1.16
   * - tt, 12 dB
     - 2.35
     - 56.4
     - 0.66
     - 45.3
     - 2.29
   * - tt, 18 dB
     - 2.36
     - 58.6
     - 0.41
     - 44.7
     - 2.39
   * - tt, 24 dB
     - 1.61
     - 72.1
     - 0.00
     - 49.6
     - 1.59
   * - ss_hot, 6 dB
     - 0.96
     - 65.6
     - 0.00
     - 54.7
     - 0.85
   * - ss_hot, 12 dB
     - 2.02
     - 58.8
     - 0.39
     - 47.4
     - 1.94
   * - ss_hot, 18 dB
     - 2.11
     - 60.8
     - 0.21
     - 46.3
     - 2.11
   * - ss_hot, 24 dB
     - 1.45
     - 74.7
     - 0.00
     - 50.8
     - 1.39
   * - ff_cold, 6 dB
     - 1.47
     - 61.1
     - 0.19
     - 50.7
     - 1.41
   * - ff_cold, 12 dB
     - 2.56
     - 54.7
     - 0.86
     - 43.9
     - 2.54
   * - ff_cold, 18 dB
     - 2.56
     - 56.9
     - 0.60
     - 43.6
     - 2.61
   * - ff_cold, 24 dB
     - 1.75
     - 69.8
     - 0.00
     - 48.5
     - 1.75

Neither a closed-loop zero nor a small gain margin past the crossing is
needed to explain the peaking, and the ladder's and the switches'
capacitances only move the margins. The sizer therefore predicts the peaking
from the closed-loop response of the half circuit itself, prints the whole
loop's margin beside the others, and bounds each setting's compensation by the
peaking as well as by both margins. More capacitance at d lowers the crossover
of T(d) against the out pole and so lowers the peaking at every setting but
24 dB. There the boosting path dominates T(d), and in the model a small
capacitor first brings the pole at d down onto the pole at s and peaks more
than none (with the first record's sizes at ff_cold, 1.56 dB with none,
1.97 dB with 5 pF, 1.06 dB with 15 pF). With those sizes the 24 dB setting
needed about 16.5 pF for 1 dB, where its 10 MHz bandwidth at ss_hot allowed
about 14.5 pF. The committed record's 24 dB setting holds the planned bars
with no unit on (*VGA sizing*, section Compensation), and on the schematic it
peaks by 0.567 dB at most (sign-off run of 2026-12-22).

Noise sums the tables' drain-current densities of MIN, MLD, MBST, MOUT and
MSNK and the thermal noise of R1h, R2 and the sense resistors, each through its
own transfer to the output of the half circuit. The tail's noise is common mode
and is left out.

The switches of the bank at d sit between each unit's far plate and vdd
(pfet_01v8, L = 0.15 µm), and those of the bank at the MSNK gates between each
unit's far plate and vss (nfet_01v8, L = 0.15 µm). An on switch adds its
on-resistance in series with its unit, a zero at 1/(2π·Ron·Cunit), and an off
switch leaves its unit in series with the switch's drain capacitance, so an off
unit adds a few tens of fF to its node and keeps its charge. At d the sizer
holds that zero to ten times the highest crossover of the loops at d, and *VGA
sizing* prints the ratio at every corner and setting.

Second opinions
---------------

``tests/test_half_circuit.py`` builds one half of the block at ss_hot from
``designs/vga.toml`` with the kit's devices, the setting's bank units switched
in and the others open, an ideal reference current, an ideal tail share and a
bench-only common-mode control, and compares it with the prediction. The
figures below are from a run of the test on the committed record
(``pytest tests/test_half_circuit.py``, ngspice, 2026-12-22).

.. list-table:: Half circuit at ss_hot against the prediction
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice
     - Difference
     - Tolerance
   * - gain at 6 dB
     - 6.012 dB
     - 6.033 dB
     - +0.021 dB
     - 0.1 dB
   * - gain at 24 dB
     - 23.933 dB
     - 23.982 dB
     - +0.050 dB
     - 0.1 dB
   * - gm of MIN
     - 1.456 mS
     - 1.455 mS
     - −0.1 %
     - 5 %
   * - boosting-loop gain at 100 kHz, 24 dB
     - 58.92
     - 61.78
     - +4.8 %
     - 5 %
   * - input noise at 100 kHz, 24 dB
     - 19.50 nV/√Hz
     - 19.54 nV/√Hz
     - +0.2 %
     - 15 %

Every figure lies within its tolerance. The gain at 24 dB missed by 0.139 dB
on the record of commit 935c201, whose MSNK and MOUT fingers were read from
the 5 µm tables, and it is no longer listed in ``signoff/pending``.

The gain expression is checked by hand with round numbers, the phase margin
of two-pole loops against their closed form, and the common-mode step against
one and two RC nodes, in ``tests/test_model.py`` (*The VGA netlist and its
benches*, section Second opinions). The supply current is checked against
the sum of the record's currents in ``tests/test_sizing.py``.
