Design review findings
======================

This page is the project's record of the findings of the design review of the
VGA plan, and of how each one is covered.

The input pair cell (vga_pair) is built with its layout, netlist, and LVS and
DRC through ``signoff``. The gm/ID tables, the Pelgrom fit and the passive data
of step 1 are built, and the sizer of step 2 sizes the whole block from them
and predicts its figures (*VGA sizing*). Step 3 adds the block's netlist and
its op and ac benches, and step 4 the junction areas of every finger, the
noise bench and the loop and cmloop probes. The main-loop step adds the
switched compensation bank at each d node, the peaking row and the gain-change
case. The CMFB step redesigns the common-mode feedback around a
five-transistor error amplifier with a switched bank at the MSNK gates, adds
the headroom_cmfb row and builds the common-mode step bench (cmstep) with its
cm_settle and cm_overshoot rows. ``signoff run`` holds the op, ac, noise,
loop, cmloop and cmstep benches on the schematic at tt, ss_hot and ff_cold
(*The VGA netlist and its benches*). The block's layout and the Monte Carlo,
HD3 and PSRR benches are not built yet, and the crossings are not run on the
schematic, so a row below that names one of them has not been run.

Findings
--------

The number in the first column is the finding's number in *Design review of
the VGA plan*. The steps are those of *davga-sizer architecture*, section The
sizing tool, together with the benches and the planted faults. A covering test
that belongs to a later step has not been run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - At ss, −40 °C and 1.62 V a pfet_01v8 MBST needs up to 1.27 V of VSG,
       which leaves MIN a VDS of 0 V to 0.07 V where it needs 0.16 V to 0.2 V.
     - high
     - MBST, MOUT and the CMFB input pair are pfet_01v8_lvt (VSG 0.64 V at
       that corner). Headroom is held at ss, −40 °C and at ff, 125 °C, and
       the sizer may set the input common mode within 1.1 V to 1.3 V.
     - The headroom rows of the op bench at every corner, and the crossing
       study. ``signoff run`` holds headroom_min, headroom_mld,
       headroom_tail, headroom_snk and headroom_cmfb on the schematic at tt,
       ss_hot and ff_cold (least 264.0 mV, the CMFB pair at ss_hot, in the
       sign-off run of 2026-12-22). The crossing study is not run yet.
   * - 2
     - MIN's body sits on vss, so its source follows the input by only 0.83
       and every setting loses about 1.6 dB. The 24 dB setting gave 21.85 dB
       in a half-circuit run.
     - high
     - The gain expression carries β. The tables carry gmb/ID over a VSB
       axis, and every tap is corrected for β.
     - The four gain rows, which the schematic meets at tt, ss_hot and
       ff_cold, and the prediction check on gain, run on the half circuit in
       ``tests/test_half_circuit.py`` and on the block's schematic in *VGA
       sizing*. The sizer's β uses gmb/ID from the tables at each corner's
       VSB.
   * - 3
     - The output conductance divides the gain by 1 + gL·R2/(1 + k). At
       ss_hot with gL = 56 µS and R2 = 22 kΩ the 24 dB setting loses 1.6 dB.
     - high
     - gL enters the gain expression, the tap correction and the gain budget.
       The sense resistors are at least 1 MΩ (a floor that finding 27
       drops), MOUT and MSNK are long, and R1h = 0.5 kΩ is the next
       candidate.
     - The four gain rows, which the schematic meets at tt, ss_hot and
       ff_cold, and the prediction check on gain in *VGA sizing*. The
       prediction lies within 0.077 dB of the sign-off run of 2026-12-22 at
       every sign-off corner and setting, since the tables hold the fingers'
       own widths. The record of commit 935c201, whose MSNK and MOUT fingers
       were read from the 5 µm tables, missed at 24 dB by 0.166 dB to
       0.183 dB. The crossings are not run yet.
   * - 4
     - With the correct node weights and the starting sizes, the input noise
       at 24 dB, 100 kHz, ss and 125 °C totals 52 nV/√Hz. A tail on each
       side alone gives 30 nV/√Hz per side.
     - high
     - One tail sits at the centre tap of R1. MLD is long and
       source-degenerated, MSNK and MBST are long, and each input device is at
       least 400 µm². The budget is planned at 18 nV/√Hz.
     - The noise_24db row at every corner (benches), and the prediction check
       on noise. On the schematic the bench gives 15.3 to 19.5 nV/√Hz, within
       1.0 % of the prediction at tt, ss_hot and ff_cold (sign-off run of
       2026-12-22). The extracted block
       is not built yet.
   * - 5
     - With the main loop closed, the return ratio at MBST's drain is
       (1 + gL·R2)/k, from 0.27 at 6 dB to 0.58 at 24 dB. A probe there finds
       no crossing at 6 dB and two at the other settings.
     - high
     - The boosting loop is probed with the main loop opened at R2's source
       end, and the main loop in the R2 branch. Each margin is the least over
       all crossings, and no crossing is a failure.
     - The pm_main and pm_boost rows through ``davga-sizer loop``, and its
       tests on a two-pole and a three-pole circuit, a case without a crossing
       and a block with its source net in pieces. Run on the schematic
       (sign-off run of 2026-12-22): the boosting loop keeps 83.7° to 90.0°
       at every setting, and the main loop keeps at least 82.1° (ff_cold,
       18 dB). The extracted block is not built yet.
   * - 6
     - ``signoff`` renumbers extracted devices, so a bench that names one
       (@m...[vdsat]) stops ngspice, idd_ma is lost and supply_current fails
       at every corner. RC extraction also splits nets into NET__* pieces.
     - high
     - Margins come from labelled node voltages against VDSAT from the
       tables. The loop command finds its breaks by device type and terminal
       nets over every piece of a net. The op bench prints its margins at
       each corner's own supply, under binding project rows.
     - The op bench runs under ``signoff run`` and names no device. It reads
       labelled nets only (v(xdut.dp) and the like), and its post script
       takes VDSAT from the tables. The loop command finds its breaks by
       connectivity over every piece of a net. It ran once on the block with
       the input pair swapped for its RC extraction from ``signoff extract``,
       and found MIN's drain break on all 80 pieces of dp and dn. No extracted
       netlist of the whole block exists yet.
   * - 7
     - A quarter-width MBST raises k from 4 to about 16. The 24 dB gain rises
       about 1.2 dB, but the 24 dB bandwidth rises from about 16 MHz to about
       35 MHz, which the bandwidth row cannot fail.
     - medium
     - None to the design, which is not weakened to catch a fault. The sizer
       predicts the patched record, the bandwidth entry is still written, and
       its miss is listed in signoff/pending with the predicted and
       simulated figures.
     - The boost_quarter entry in the faults check of ``signoff run``
       (planted faults). Not run yet.
   * - 8
     - A 20 % gm error from the wrong L column moves the 24 dB gain by about
       0.02 dB against a 0.1 dB tolerance, and keeps bandwidth and noise
       within 15 %.
     - medium
     - The prediction check also compares MIN's gm at the operating point
       (5 %) and the boosting-loop gain at 100 kHz (10 %).
     - The wrong_l_column entry, whose command is the prediction check
       (planted faults, on step 2 sizing and prediction). Not run yet.
   * - 9
     - A short across one ladder unit of about 100 Ω leaves every net intact
       for LVS and moves a step by at most 0.36 dB.
     - medium
     - The planted short spans the whole section between the 12 dB and 18 dB
       taps. Two tap nets merge, and the 18 dB setting falls to about 12 dB.
     - The r2_short_lvs and r2_short_gain entries (planted faults, on the
       step 5 layout). Not run yet.

Second review (issue 5)
-----------------------

A second review of the plan, filed as issue 5, raised two further cases. Both
were found by reading the plan only, and nothing was simulated for them. The
figures below were recomputed with a short calculation from the values given
in each case. Each case is recorded with the rule the part must follow.

Stability of the CMFB loop
~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan gives the common-mode feedback loop no stability budget, no
compensation and no bench, so the loop could oscillate and the block would
still pass sign-off. The loop bench probes only the R2 and MBST branches. The
ac and noise benches are differential, the op bench is DC, and the only
transient (hd3) is a stretch row (*davga-sizer architecture*, section
Benches).

At 24 dB, R2 is about 24 kΩ and k = 4, so the common-mode output resistance
R2/(1 + k) is 4.8 kΩ. With gm(MSNK) at about 2 mS the output stage has a gain
of 9.6. An error amplifier with a gain of 40 and a pole at 0.3 MHz on the
large MSNK gates brings the loop gain to about 400 (9.6 × 40 = 384). The two
1 MΩ sense resistors act as 500 kΩ, and with 0.2 pF they add a pole at
1.59 MHz. A loop gain of 400 with these two poles crosses unity at 13.8 MHz,
where the poles take 172.1°, so the phase margin is about 8°. At 6 dB R2 is
about 15 times smaller (14.8 from the ideal gain expression with κ = 0.8,
12.8 after the β correction). The loop gain of about 27 then crosses unity at
3.4 MHz with a margin of about 30°, still well under the 55° that the plan
requires of its other loops. Every figure in the case holds.

The rule is that the sizer budgets and compensates the loop at all four gain
settings, and that a common-mode loop probe at the MSNK gates and a
common-mode step transient are judged by binding project rows at every
corner. Both are now built. The cmloop probe holds pm_cm and cm_gain, and the
cmstep bench holds cm_settle and cm_overshoot, on the schematic at tt, ss_hot
and ff_cold (findings 20 and 24 below).

Supply rejection with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The psrr bench as planned simulates two matched halves. Supply ripple then
cancels at the differential output, and the bench prints a rejection far above
that of any fabricated part. If the ripple reaches each output with a gain of
0.5 and mismatch turns 3 % of it into a differential signal, the differential
output carries 0.015 of the ripple. That is a rejection of 36.5 dB, under the
40 dB limit. The figures in the case hold.

The case is recorded as not built yet. When you build the psrr bench, it must
run with the kit's mismatch models over a fixed set of seeded samples at each
gain setting and print the worst sample as psrr_1m_db. The rule stands in the pending row
brief:bench:psrr. Note that the psrr row
of the locked specification is a stretch row, so it is printed and gates
nothing.

Third review
------------

A third review read the plan and the next three pieces of work against the
specification, by reading and hand calculation only, and raised five findings.
The rows below say how each is covered now that the sizer exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 12
     - A tap holds a whole number of units. Half a unit of about 100 Ω is
       0.18 dB at 6 dB with R1h = 1 kΩ and 0.35 dB with R1h = 0.5 kΩ, which
       with the other budget terms passes the ±0.5 dB limit.
     - high
     - Rounding is a budget term of 0.05 dB, and the ladder offers half and
       quarter units made of two or four units in parallel.
     - ``tests/test_sizing.py::test_committed_taps_round_within_budget``
       checks every tap of ``designs/vga.toml`` against the best fractional
       tap at every corner and crossing (largest extra error 0.023 dB, at
       6 dB, in *VGA sizing*). The four gain rows hold on the schematic at
       tt, ss_hot and ff_cold.
   * - 13
     - A sizer that exits non-zero and writes nothing on any missed margin
       stops ``make``, so a row out of reach can never be built and listed.
     - high
     - The sizer always writes its best record with a shortfall table. Only
       ``--strict``, which ``make`` does not use, refuses.
     - ``tests/test_sizing.py::test_impossible_noise_names_its_row`` and
       ``test_strict_writes_nothing_on_a_missed_limit``, on a limits copy
       with noise at 1 nV/√Hz. ``make`` writes ``designs/vga.toml`` with its
       shortfall table in the record's header.
   * - 14
     - The compensation capacitor's lower bound lies at ff_cold and its upper
       bound at ss_hot, so a capacitor chosen at one corner can fail the
       other.
     - medium
     - The sizer takes the lower bound from the margins at ff_cold and the
       upper bound from the 24 dB bandwidth at ss_hot, and falls back to a
       constant-gm bias where the window is empty. The common-mode capacitor
       is bounded the same way.
     - ``davga-sizer predict`` prints every setting's window at d and at the
       MSNK gates (*VGA sizing*, section Compensation), each bounded at every
       corner and crossing. ``tests/test_sizing.py::test_window_bounds_in_both_orders``
       and ``test_empty_window_keeps_the_drawn_bias`` (the netlist draws no
       constant-gm reference yet). The pm_main, pm_boost and pm_cm rows hold
       on the schematic at tt, ss_hot and ff_cold.
   * - 15
     - An op post script that fails on a 99 mV margin hides the figure that
       the pending list must quote, and a script keyed on the corner's name
       has no entry for the crossings.
     - medium
     - The script only measures, reads SIGNOFF_PROCESS and SIGNOFF_TEMP,
       and fails only on a missing or garbled input. The rows judge the bar.
     - ``tests/test_margins.py``: a 99 mV margin prints 99.0 and exits 0, a
       negative margin prints its figure, and a missing, empty, garbled or
       short operating-point file, a missing net, and a missing or unknown
       process or temperature each fail. The script reads SIGNOFF_PROCESS and
       SIGNOFF_TEMP, so it serves the crossings too.
   * - 16
     - At R1h = 0.5 kΩ and κ = 0.8 the planned MBST and MOUT currents sit
       exactly on the 1 Vpp swing floor, and a few percent of mirror error
       in tail/2 − Ib1 removes 15 % of MBST's current.
     - medium
     - The sizer holds the floor with a margin of 1.5 at the corner where
       tail/2 − Ib1 is least, with the mirrors 3 σ apart and off by their
       systematic error.
     - The swing floor ratio at every corner and crossing in *VGA sizing*,
       written by ``make predict`` (least 1.58, at ff_cold). The hd3 bench at 6 dB is not built yet.

Fourth review
-------------

The fourth review ran the first sized record at transistor level (*Design
review of the VGA plan*, fourth review). Its loop findings are covered by the
switched compensation bank at d and the fuller small-signal model, and its
common-mode findings (20 and 21) by the redesigned CMFB, the headroom_cmfb row
and the cmstep bench. The figures below come from the sign-off run of
2026-12-22 on the schematic of the present record (signoff 1.6c,
``data/schematic_vga.csv``) and from *VGA sizing*.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 17
     - The main-loop margin came out 4.8° to 6.9° under the prediction at
       every corner and setting, and 54.3° at ff_cold, 12 dB, under the 55°
       row.
     - high
     - The model carries every capacitance that couples d, s and out, and the
       prediction check holds every margin to 2°.
     - The loop bench on the schematic at tt, ss_hot and ff_cold against the
       prediction (``tests/test_schematic_compare.py``). The model now holds
       the Cgd of MBST and MOUT, MIN's gate charge, the transcapacitances of
       MIN, MBST and MOUT, the junctions, the R2 ladder as a chain with its
       switches, and the bank. Nine of the twelve main-loop margins lie
       within 1.4°. The other three (24 dB at every sign-off corner) lie
       2.12° to 2.43° over and are listed as brief:miss:schematic_pm_main.
       The schematic holds the pm_main row at every corner and setting
       (least 82.1°, ff_cold, 18 dB).
   * - 18
     - With 10.5 pF on each d node the 24 dB bandwidth at ss_hot was
       12.1 MHz, while the 24 dB setting needs no capacitor for its margin.
     - medium
     - Each setting has its own compensation at d, switched with its gain
       pin and bounded by its own margins and bandwidth.
     - The bank at each d node (``designs/vga.toml``, block.comp), its windows
       printed by ``davga-sizer predict`` (*VGA sizing*, section
       Compensation), and ``tests/test_sizing.py``: one unit under a window
       fails a margin or the peaking and one unit over it fails the
       bandwidth. On the schematic the bandwidth holds at every setting
       (least 18.3 MHz, ss_hot, 18 dB).
   * - 19
     - The response peaked by 1.2 dB to 2.6 dB at every setting and corner,
       and nothing reported it.
     - medium
     - The ac bench prints peak_db, the sizer predicts it, and a project row
       holds it to 1 dB.
     - The peaking row of ``signoff/vga.toml`` (ac.peak_db), the prediction
       within 0.08 dB of the schematic at every corner and setting, and the
       cause in *Sizing the VGA*, section Why the response peaks. The
       schematic peaks by 0.567 dB at most (ss_hot, 24 dB) and meets the row.
       The record of commit 935c201 peaked by 1.084 dB at ff_cold, 18 dB.
   * - 20
     - At ss_hot, after 10 µA stepped into both outputs, the output common
       mode kicked by 12 mV (6 dB) and 37 mV (24 dB), came most of the way
       back within 20 ns and then crept for about 3.3 µs. About 1.4 MΩ of
       sense resistance against the pair's 1.6 pF put a pole near 200 kHz,
       and the 0.74 pF sense capacitor divided against that capacitance
       instead of cancelling the pole. The 6 dB setting, with a loop gain
       near 1, took 635 ns to settle to 1 % of the kick.
     - high
     - The sense pole lies well above the loop's crossover, the compensation
       at the MSNK gates switches with the gain setting, and the settling is
       defined against the peak excursion and predicted from the loop's own
       transfer function.
     - The cmstep bench with the cm_settle (at most 500 ns) and cm_overshoot
       (at most 20 %) rows, run on the schematic at tt, ss_hot and ff_cold
       at every setting. The common mode settles in 229.31 ns at most
       (ss_hot, 6 dB) and does not overshoot at any corner or setting. The
       sense resistors carry no capacitor, their predicted pole lies at
       33.8 MHz or more, and the bank at the MSNK gates switches 0 to 31
       units with the setting. The sizer predicts the step in state-space
       form and measures it with the bench's own code. Its settling lies
       2.2 % to 16.6 % under the bench's, within the 25 % tolerance, and its
       overshoot within 1.1 points, at every sign-off corner and setting. The
       crossings are not run on the schematic.
   * - 21
     - With ff devices at 125 °C, 1.62 V and high passives the CMFB pair's
       VSD was 103 mV to 115 mV and the 6 dB loop gain 0.64, so the output
       common mode was barely held there.
     - high
     - The CMFB pair keeps VSD ≥ VDSAT + 100 mV at every corner and
       crossing, under a project row.
     - The headroom_cmfb row (op.headroom_cmfb_mv, the least of MCO and
       MCS), met on the schematic at tt, ss_hot and ff_cold with at least
       264.0 mV (ss_hot), within 4 mV of the prediction. The sizer's
       operating point gives the same margin at every corner and crossing,
       least 144 mV at ff_hot (*VGA sizing*, section Compensation), where
       the predicted 6 dB loop gain is 11.6. The crossings, ff_hot among
       them, are not run on the schematic, and the tables' VDSAT of the lvt
       pair is checked against a single device only at ss, 125 °C (*The VGA
       netlist and its benches*, section Second opinions).
   * - 22
     - The record's comp count of 8 could be read as 8 in all or 8 on each
       node.
     - low
     - The record holds each node's compensation with its unit count.
     - block.comp holds the unit, the units on each d node and the units
       each gain pin turns on; ``tests/test_block_record.py`` refuses a
       missing, negative or unknown entry, and
       ``tests/test_block_netlist.py::test_bank_count_per_node`` counts the
       units on each node of the netlist.

Fifth review
------------

The fifth review of the plan (*Design review of the VGA plan*, fifth review)
read the compensation per setting, the common-mode loop's rules and the
peaking row. Findings 23 and 26 are covered by the main-loop step's bank,
peaking row and gain-change case, finding 24 by the cmloop bench, and findings
25 and 27 by the CMFB step's sense network and cmstep bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 23
     - With no capacitor at d the 24 dB setting peaked by 1.5 dB at ss_hot,
       and windows bounded only by margin and bandwidth could move a setting
       to more peaking.
     - high
     - Each window is bounded by the predicted peaking and both margins at
       every corner and crossing, the loop bench prints the gain margins, and
       the peaking's cause is found first.
     - The windows in *VGA sizing*, section Compensation, and the cause in
       *Sizing the VGA*, section Why the response peaks (the loop at MIN's
       drain, whose margin the loop bench prints as pm_whole). Every window
       at d is open. The schematic peaks by 0.567 dB at most (ss_hot, 24 dB),
       under the row.
   * - 24
     - At 6 dB the common-mode loop gain was 1.07 at ss_hot and 0.64 at a
       fast, hot corner at 1.62 V. With no unity crossing the probe must fail,
       and a command that printed all three loops' margins would lose pm_main
       and pm_boost with it.
     - high
     - The common-mode loop has its own bench, cmloop, and a project row
       holds its gain at low frequency to at least 2 at every setting, corner
       and crossing.
     - The cm_gain row (cmloop.t_cm_dc at 1 kHz, at least 2) and the pm_cm
       row (cmloop.pm_cm_deg), both in ``signoff/vga.toml`` and run by
       ``davga-sizer cmloop``. On the schematic the loop gain at 1 kHz is at
       least 27.86 (ss_hot, 6 dB), and the probe finds one unity crossing and
       gives a margin at every corner and setting (at least 86.77°, ff_cold,
       24 dB). The predicted loop gain is at least 11.6 over every corner and
       crossing (ff_hot, 6 dB). The crossings are not run on the schematic.
   * - 25
     - A tail of 5 % of the peak excursion with a time constant of 0.7 µs
       settles to 1 % in 1.13 µs. Measured in a 600 ns run against its own
       last sample, it enters the band at 330 ns and passes the 500 ns row.
     - medium
     - The final value comes from an operating point with the step's current
       applied, a run whose last sample lies outside the band fails, and the
       run length follows the predicted slowest mode.
     - ``tests/test_cmstep.py``. The slow-tail stand-in (a 5 % tail of
       0.7 µs) settles in 1127.10 ns on the bench against 1127.11 ns by hand.
       The same deck run only to 600 ns is refused with 2.18 % of the kick
       left, where a band around its last sample would give 321.0 ns. A
       truncated one-pole waveform and a run that rings to its end are
       refused as well. The bench runs for cmstep_stop after the step, five
       times the longer of the predicted settling and slowest time constant
       (1200 ns for the committed record).
   * - 26
     - A capacitor switched in at the wrong charge drags d to about 0.15 V
       under vdd and turns MBST and MOUT off for about 100 ns.
     - medium
     - Each unit is switched on its rail side, so an off unit keeps its
       charge. The model counts the switches and the off units, and a
       transient case changes the setting while the block runs.
     - The pfet_01v8 switches at d and the nfet_01v8 switches at the MSNK
       gates sit between each unit's far plate and its rail (*The VGA netlist
       and its benches*, section Subcircuits), the model's bank admittance,
       the switch's zero in *VGA sizing*, the second opinion of its
       on-resistance in ``tests/test_passives.py``, and the gain-change case
       (``benches/gainstep.sp``, figures in *VGA sizing*, section Gain change
       while running). The switches at the MSNK gates are one 0.5 µm finger
       each, because the charge that they inject at a change of setting
       moves the output common mode through MSNK's gm. A change from 24 dB
       to 6 dB now moves it by 69.7 mV to 94.0 mV, and a change from 6 dB to
       24 dB by 44.9 mV to 66.1 mV (``make gainstep``, 2026-12-22). The
       record of commit 935c201 gave 40.7 mV to 61.5 mV and 36.0 mV to
       53.6 mV. The change to 6 dB moved it by 93.0 mV to 136.6 mV with
       2 µm switches before that commit, and by 11.0 mV to 20.3 mV with the
       CMFB of commit 7d3cbbb. No row holds these figures.
   * - 27
     - At 1.4 MΩ a sense pole three times above a 1.5 MHz to 2 MHz crossover
       allows about 45 fF at the sense midpoint, 1/35 of the pair then
       drawn. A capacitor across each resistor adds a zero and lowers the
       pole, so a check that the pole lies above the crossover rejects it. A
       source-side sense pair of about 20 kΩ sits across R1h (606 Ω) and
       moves the gain by +0.15 dB at 6 dB and +0.26 dB at 24 dB, which the
       plan booked under gL.
     - medium
     - One rule, 2Cs/(2Cs + Cmid) ≥ 0.9 for the capacitive route or a pole
       three times above the crossover for the resistive route. The 1 MΩ
       floor is dropped, and a source-side sense load is booked into R1h.
     - The resistive route. The sense resistors carry no capacitor, and the
       sizer takes the most segments whose pole lies three times above 8 MHz
       at every corner and crossing (two segments, 101 kΩ at tt, a pole of
       33.8 MHz or more) and holds each setting's crossover under a third of
       it. The model books the output pair's load in gL (``Half.g_l``) and
       the source pair's in R1h (``model.source_resistance``). The four gain
       rows, met on the schematic at tt, ss_hot and ff_cold, and the cmstep
       bench cover it.
