Design review findings
======================

This page is the project's record of the findings of the design review of the
VGA plan, and of how each one is covered.

The input pair cell (vga_pair) is built with its layout, netlist, and LVS and
DRC through ``signoff``. The gm/ID tables, the Pelgrom fit and the passive data
of step 1 are built, and the sizer of step 2 sizes the whole block from them
and predicts its figures (``doc/sizing.rst``). Step 3 adds the block's netlist
and its op and ac benches, and step 4 the junction areas of every finger, the
noise bench and the loop and cmloop probes, all of which ``signoff run`` holds
on the schematic at tt, ss_hot and ff_cold (``doc/vga.rst``). The main-loop
step adds the switched compensation bank at each d node, the peaking row and
the gain-change case. The block's
layout, and the Monte Carlo, HD3, PSRR and common-mode step benches, are not
built yet, so a row below that names one of them has not been run.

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
       study. ``signoff run`` holds headroom_min, headroom_mld, headroom_tail
       and headroom_snk on the schematic at tt, ss_hot and ff_cold (least
       281 mV, MSNK at ss_hot). The CMFB pair's row and the crossing study
       are not run yet.
   * - 2
     - MIN's body sits on vss, so its source follows the input by only 0.83
       and every setting loses about 1.6 dB. The 24 dB setting gave 21.85 dB
       in a half-circuit run.
     - high
     - The gain expression carries β. The tables carry gmb/ID over a VSB
       axis, and every tap is corrected for β.
     - The four gain rows, which the schematic meets at tt, ss_hot and
       ff_cold, and the prediction check on gain, run on the half circuit in
       ``tests/test_half_circuit.py`` and on the block's schematic in
       ``doc/sizing.rst``. The sizer's β uses gmb/ID from the tables at each
       corner's VSB.
   * - 3
     - The output conductance divides the gain by 1 + gL·R2/(1 + k). At
       ss_hot with gL = 56 µS and R2 = 22 kΩ the 24 dB setting loses 1.6 dB.
     - high
     - gL enters the gain expression, the tap correction and the gain budget.
       The sense resistors are at least 1 MΩ, MOUT and MSNK are long, and
       R1h = 0.5 kΩ is the next candidate.
     - The four gain rows, which the schematic meets at tt, ss_hot and
       ff_cold, and the prediction check on gain in ``doc/sizing.rst``. The
       check misses at ss_hot, 24 dB by 0.135 dB, because the model's output
       conductance is 8.5 % high (listed in signoff/pending). The crossings
       are not run yet.
   * - 4
     - With the correct node weights and the starting sizes, the input noise
       at 24 dB, 100 kHz, ss and 125 °C totals 52 nV/√Hz. A tail on each
       side alone gives 30 nV/√Hz per side.
     - high
     - One tail sits at the centre tap of R1. MLD is long and
       source-degenerated, MSNK and MBST are long, and each input device is at
       least 400 µm². The budget is planned at 18 nV/√Hz.
     - The noise_24db row at every corner (benches), and the prediction check
       on noise. On the schematic the bench gives 14.0 to 18.7 nV/√Hz, within
       15 % of the prediction at tt, ss_hot and ff_cold. The extracted block is
       not built yet.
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
       and a block with its source net in pieces. Run on the schematic: the
       boosting loop keeps 88.8° to 89.7° at every setting, and the main loop
       misses 55° only at ff_cold, 12 dB (54.7°). The extracted block is not
       built yet.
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
in each case. Neither the CMFB nor the psrr bench is built, so both cases are
recorded as not built yet, together with the rule the part must follow once it
exists.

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

The case is recorded as not built yet. When you build the CMFB, the sizer must
budget and compensate its loop at all four gain settings. A common-mode loop
probe at the MSNK gates and a common-mode step transient must be added to the
benches, each judged by binding project rows at every corner. The rule stands in the
pending rows brief:netlist:vga and brief:bench:loop of ``signoff/pending``.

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
       tap at every corner and crossing (largest extra error 0.021 dB, at
       12 dB, in ``doc/sizing.rst`` from ``make predict``). The four gain rows
       on the block are not run yet.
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
     - ``davga-sizer predict`` prints both windows (``doc/sizing.rst``).
       ``tests/test_sizing.py::test_crossed_window_is_reported_empty`` and
       ``test_empty_window_switches_to_constant_gm``. The pm_main, pm_boost
       and pm_cm rows on the block are not run yet.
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
     - The swing floor ratio at every corner and crossing in
       ``doc/sizing.rst``, written by ``make predict`` (least 1.66, at
       ff_cold). The hd3 bench at 6 dB is not built yet.

Fourth review
-------------

The fourth review ran the first sized record at transistor level (*Design
review of the VGA plan*, fourth review). Its loop findings are covered by the
switched compensation bank and the fuller small-signal model, and its
common-mode findings (20 and 21) belong to the CMFB step, which is not built
yet. The figures below come from the signoff 1.6c run of ``signoff/vga.toml``
on the schematic of the present record (``data/schematic_vga.csv``) and from
``doc/sizing.rst``.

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
       switches, and the bank. Eleven of the twelve main-loop margins lie
       within 1.7°; ss_hot, 24 dB lies 3.1° over and is listed as
       brief:miss:schematic_pm_main. The schematic holds the pm_main row at
       every corner and setting (least 69.1°, ff_cold, 12 dB).
   * - 18
     - With 10.5 pF on each d node the 24 dB bandwidth at ss_hot was
       12.1 MHz, while the 24 dB setting needs no capacitor for its margin.
     - medium
     - Each setting has its own compensation at d, switched with its gain
       pin and bounded by its own margins and bandwidth.
     - The bank at each d node (``designs/vga.toml``, block.comp), its windows
       printed by ``davga-sizer predict`` (``doc/sizing.rst``), and
       ``tests/test_sizing.py``: one unit under a window fails a margin or the
       peaking and one unit over it fails the bandwidth. On the schematic the
       bandwidth holds at every setting (least 10.7 MHz, ss_hot, 24 dB).
   * - 19
     - The response peaked by 1.2 dB to 2.6 dB at every setting and corner,
       and nothing reported it.
     - medium
     - The ac bench prints peak_db, the sizer predicts it, and a project row
       holds it to 1 dB.
     - The peaking row of ``signoff/vga.toml`` (ac.peak_db), the prediction
       within 0.2 dB of the schematic at every corner and setting, and the
       cause in ``doc/sizer.rst``. The schematic peaks 0.83 dB or less at 6 dB
       to 18 dB and 1.08 dB to 1.45 dB at 24 dB, listed as
       vga:spec:peaking/schematic.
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
peaking row. Finding 24 is measured by step 4's cmloop bench, and findings 23
and 26 by the main-loop step's bank, peaking row and gain-change case.
Findings 25 and 27 belong to the common-mode step bench, which is not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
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
       ``davga-sizer cmloop``. On the schematic the loop gain is 0.875 (tt),
       0.292 (ss_hot) and 1.152 (ff_cold) at 6 dB and 0.877 at ss_hot, 12 dB,
       so cmloop fails there while the loop bench still prints pm_main and
       pm_boost at every setting. Both rows are listed in
       ``signoff/pending`` until the CMFB is redesigned. The crossings are
       not run yet.
   * - 23
     - With no capacitor at d the 24 dB setting peaked by 1.5 dB at ss_hot,
       and windows bounded only by margin and bandwidth could move a setting
       to more peaking.
     - high
     - Each window is bounded by the predicted peaking and both margins at
       every corner and crossing, the loop bench prints the gain margins, and
       the peaking's cause is found first.
     - The windows in ``doc/sizing.rst`` and the cause in ``doc/sizer.rst``
       (the loop at MIN's drain, whose margin the loop bench prints as
       pm_whole). The 24 dB window is empty: 1 dB of peaking needs about
       16.5 pF where the bandwidth allows about 14.5 pF, so the bank keeps the
       bandwidth and the schematic peaks 1.08 dB to 1.45 dB there.
   * - 26
     - A capacitor switched in at the wrong charge drags d to about 0.15 V
       under vdd and turns MBST and MOUT off for about 100 ns.
     - medium
     - Each unit is switched on its rail side, so an off unit keeps its
       charge. The model counts the switches and the off units, and a
       transient case changes the setting while the block runs.
     - The bank's pfet_01v8 switches sit between each unit's far plate and
       vdd (``doc/vga.rst``), the model's bank admittance, the switch's zero
       in ``doc/sizing.rst``, the second opinion of its on-resistance in
       ``tests/test_passives.py``, and the gain-change case
       (``benches/gainstep.sp``, figures in ``doc/sizing.rst``).
