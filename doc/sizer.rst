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
#. The compensation capacitor at d and the common-mode capacitor at the MSNK
   gates are picked inside their windows, from the planned margins where the
   window is open and from the limits otherwise. Where the compensation
   window is empty under the limits too, the block is sized again with a
   constant-gm bias, and the better of the two records is kept.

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

Bandwidth, noise and every loop come from the small-signal half circuit (nodes
s, d and out), solved at each frequency. Capacitances are the tables' Cgg,
the drain junctions of off devices from ``data/passives.csv``, the MIM
capacitors, the 2 pF load of each half and 50 fF of wiring on each node. A
phase margin is the least over every unity crossing of a return ratio, and a
loop without a crossing is reported as a miss, never as a number.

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
   * - common mode
     - MSNK's transconductance (its gates)
     - nothing

Noise sums the tables' drain-current densities of MIN, MLD, MBST, MOUT and
MSNK and the thermal noise of R1h, R2 and the sense resistors, each through its
own transfer to the output of the half circuit. The tail's noise is common mode
and is left out.

Note that the tables hold one finger width (5 µm). The kit bins its models by
width, so fingers of other widths (MBST's 7.4 µm, MSNK's 0.59 µm) differ from
the table by a few percent in gm and up to 12 % in gds.

Second opinions
---------------

``tests/test_half_circuit.py`` builds one half of the block at ss_hot from
``designs/vga.toml`` with the kit's devices, an ideal reference current, an
ideal tail share and a bench-only common-mode control, and compares it with the
prediction. The figures below are from its run on the committed record.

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
     - 23.856 dB
     - +0.018 dB
     - 0.1 dB
   * - gm of MIN
     - 1.458 mS
     - 1.455 mS
     - −0.2 %
     - 5 %
   * - boosting-loop gain at 100 kHz, 24 dB
     - 30.55
     - 33.08
     - +8.3 %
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
