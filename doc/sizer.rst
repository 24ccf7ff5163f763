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
predicted figures of the committed record are in ``doc/sizing.rst``.

How the block is sized
----------------------

Every device is sized at ss, 1.62 V and 125 °C with high passives (ss_hot).
The sizer reads each device's current density at a target gm/ID from the
gm/ID tables at that corner, and turns it into fingers of at most 8 µm on the
5 nm grid. The targets are fixed in ``sizing.TARGETS``. Bias currents are
whole numbers of 5 µA mirror units fed from the 10 µA ibias pin. Ib1 is
100 µA, the CMFB tail 70 µA, and the current sources beside the CMFB's diode
loads take 30 µA of it, which raises the error amplifier's gain to about 7.

The sizer then makes these choices in order.

#. R1h (in ladder units) and k are ranked on their low-frequency figures
   (gain errors after the tap choice, noise, headroom, swing floor and
   supply current) at every corner and crossing, and the best pair is kept.
#. MBST's current starts at the 1 Vpp swing floor and rises in 2.5 µA steps
   until the floor holds with a margin of 1.5 at every corner, with the tail
   and load mirrors 3 σ apart and off by their systematic error.
#. The input common mode is chosen on a 10 mV grid within 1.1 V to 1.3 V to
   maximise the least of the four headroom margins over every corner.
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
#. The common-mode capacitor at the MSNK gates is picked inside its window,
   from the planned margins where the window is open and from the limits
   otherwise. The netlist draws no constant-gm reference yet, so the sizer
   keeps the fixed bias even where a window is empty, and says so in its
   log.

The sizer always writes its best record. Its header holds a shortfall table
of every row that misses its planned margin or its limit at a corner, crossing
or setting, with the figure reached. With ``--strict`` the sizer writes
nothing and exits with status 1 when any limit is missed. ``make`` does not
use it.

The model
---------

Gain comes from the closed expression of the plan,

    Av = β · (1 + κ·R2/R1h) / (1 + gL·R2/(1 + k))

with A = gm(MBST)/(gds(MLD) + gds(MIN)) and R2 holding the switch's
on-resistance. R1h in the expression is taken in parallel with MBST's output
resistance and the source sense resistor, because both load the source node.
Without them the expression reads 0.04 dB to 0.06 dB under the exact solution
of the same half circuit.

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
   * - the compensation bank
     - d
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
than none (at ff_cold, 1.56 dB with none, 1.97 dB with 5 pF, 1.06 dB with
15 pF). The 24 dB setting therefore needs about 16.5 pF for 1 dB, where its
10 MHz bandwidth at ss_hot allows about 14.5 pF, and its window is empty.

Noise sums the tables' drain-current densities of MIN, MLD, MBST, MOUT and
MSNK and the thermal noise of R1h, R2 and the sense resistors, each through its
own transfer to the output of the half circuit. The tail's noise is common mode
and is left out.

The bank's switches sit between each unit's far plate and vdd (pfet_01v8,
L = 0.15 µm). An on switch adds its on-resistance in series with its unit, a
zero at 1/(2π·Ron·Cunit), and an off switch leaves its unit in series with the
switch's drain capacitance, so an off unit adds a few tens of fF to d and keeps
its charge. The sizer holds that zero to ten times the highest crossover, and
``doc/sizing.rst`` prints the ratio at every corner and setting.

Note that the tables hold one finger width (5 µm). The kit bins its models by
width, so fingers of other widths (MBST's 7.4 µm, MSNK's 0.59 µm) differ from
the table by a few percent in gm and up to 12 % in gds.

Second opinions
---------------

``tests/test_half_circuit.py`` builds one half of the block at ss_hot from
``designs/vga.toml`` with the kit's devices, the setting's bank units switched
in and the others open, an ideal reference current, an ideal tail share and a
bench-only common-mode control, and compares it with the prediction. The figures below are from its run on the committed record.

.. list-table:: Half circuit at ss_hot against the prediction
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice
     - Difference
     - Tolerance
   * - gain at 6 dB
     - 5.980 dB
     - 5.992 dB
     - +0.012 dB
     - 0.1 dB
   * - gain at 24 dB
     - 23.838 dB
     - 23.853 dB
     - +0.015 dB
     - 0.1 dB
   * - gm of MIN
     - 1.458 mS
     - 1.455 mS
     - −0.2 %
     - 5 %
   * - boosting-loop gain at 100 kHz, 24 dB
     - 26.54
     - 28.25
     - +6.4 %
     - 10 %
   * - input noise at 100 kHz, 24 dB
     - 18.58 nV/√Hz
     - 18.72 nV/√Hz
     - +0.8 %
     - 15 %

The boosting-loop gain is the closest to its tolerance. Most of the difference
comes from the width bins. In ngspice MBST's gm is 4 % higher and the
conductance at d 7 % lower than the table gives for its fingers.

The gain expression is checked by hand with round numbers, and the phase
margin of two-pole loops against their closed form, in
``tests/test_model.py``. The supply current is checked against the sum of the
record's currents in ``tests/test_sizing.py``.
