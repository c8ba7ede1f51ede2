=====================
camtia design review
=====================

1. Review of the plan
=====================

The plan of the channel was reviewed before any circuit was drawn, against
the specification and the locked limits, by working concrete cases through it
at the worst corner. Each fault found is listed below with the fix that the
first transistor cut applies and the test or run that covers it. No limit was
changed.

The table gives each finding with its failing case, its severity, its fix and
its coverage. A finding whose coverage is not yet in place says so, and names
what will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold (1.71 V, -40 C) a body-affected M4 needs Vgs4 of 0.98 to
       1.2 V, which leaves outs at 0.5 to 0.73 V, M1 without saturation
       margin and the post-amplifier tails without Vds.
     - serious
     - M4 in an isolated p-well with its body tied to outs, L of 0.5 um or
       more, overdrive near 0.2 V. The node table now includes the
       post-amplifier source node and M1's gate.
     - The node table printed by frontend_ac and postamp_ac (``make blocks``, run
       in CI) at every corner, and the transimpedance, thd and function rows
       at ss_cold in ``signoff run``. M1 keeps 0.123 V of margin and the
       first-stage tails 0.063 V at ss_cold. The crossing corners, with
       ss_cold_lowrc among them, are recorded in doc/crossings.rst.
   * - R2
     - M5 carries no DC current, so its noise enters as 4kT R5 gm4^2. With
       gm4 R5 near 18, M5 alone gives 1.4 uA rms against the 1.2 uA limit.
     - serious
     - gm4 R5 held near 1.5, the zero set by Cgs4 with M4 at L of 0.5 um or
       more, and a budget of 14 pA/rtHz per side.
     - The noise row at every corner (1.06 uA rms worst, at ss_hot), with the
       noise bench printing the input-referred M3, M4 and M5 contributions of
       each side. gm4 R5 sits at 0.6 to 1.1 rather than 1.5, because at 1.5
       the channel peaks by 2 to 4 dB, which leaves M5 quieter than budgeted.
   * - R3
     - One post-amplifier stage cannot give a gain of 7 inside 0.5 V of load
       drop without about 860 um of pair width and 1 pF on outs.
     - serious
     - Two degenerated stages with 4 mA in all, and a noise budget of
       12 pA/rtHz.
     - The noise and transimpedance rows at every corner, and postamp_ac
       printing its gain (4.8 to 10.1) and input-referred noise (3.0 to
       4.3 nV/rtHz).
   * - R4
     - Holding in at 0.65 V or less needs M2 near 200 um, so the input
       capacitance is near 1 pF and the input becomes a second-order section
       with Q up to 1.4 at high booster gain.
     - serious
     - About 1 pF of input capacitance budgeted, booster gain held near 1 to
       2 for Q of 0.8 or less at ff_cold, poles combined by the product rule.
     - The peaking row at every corner (0.20 dB worst) and the bandwidth row
       (1320 MHz at ss_hot), with frontend_ac printing f0 and Q of the input
       section (Q of 0.78 or less). The booster gain spans 0.27 to 3.5, not
       1 to 2, and Q is held by a low R1 and a narrow M1 instead.
   * - R5
     - A plain beta-multiplier current falls to 0.54 of its tt value at
       ss_cold, so M4 carries about 245 uA and HD2 reaches 3.7%.
     - serious
     - The frontend current is the sum of the beta-multiplier current and a
       Vgs/R current, flat within 15% over corners.
     - The thd row at every corner (1.54% worst, at ss_cold), and bias_start
       printing the frontend current at each corner (within -5.6% and +10%
       of tt).
   * - R6
     - A failed operating point becomes a 10 us transient, in which the
       integrator cannot settle. At 500 uA M1 is then cut off and a bench can
       pass at a wrong bias.
     - serious
     - Node sets, a 1 ms transient fallback, the loop residual and vctl
       printed by every bench, and the run voided when the residual exceeds
       10 mV with the sink in range.
     - Every channel bench gives node sets and the 1 ms fallback, prints
       residual_mv and vctl, and runs ``scripts/post.py residual``, which
       voids the run. tests/test_unsettled.py runs a channel deck whose loop
       is left unsettled at 500 uA and checks that the run is voided.
   * - R7
     - A 40 uA standing sink is under 2.2 sigma of the mismatch-referred
       input current, so some parts rail the loop at zero photocurrent.
     - minor
     - Standing sink of about 120 uA, degenerated with res_high_po.
     - Standing sink of 115 to 119 uA (dcloop_ac). The offset bench at zero
       photocurrent, 30 samples at each of the five corners (``make
       offset-zero``), kept every sample in range with 7.3 mV worst.
   * - R8
     - Holding the loop crossover at 50 kHz needs C_M/gm1 of about 15 us,
       and the power window ended before the loop settled.
     - minor
     - gm1 about 1.4 uS, C_M about 20 pF, gm2 at least 10 gm1, and power
       taken from a transient that starts at the checked operating point.
     - The cutoff and loop_margin rows at every corner (23.5 kHz and 81 deg
       worst, at ff_cold), and the power bench, which takes its transient from
       the checked operating point and voids a run with the loop unsettled.
   * - R9
     - kT/C noise on the sink gate reaches the input through the signal
       sink and does not cancel against the standing sink.
     - minor
     - An RC filter on vctl with its corner at least ten times the loop
       crossover.
     - The vctl filter corner is 708 to 1230 kHz (dcloop_ac), thirty times
       the cutoff or more. The noise row covers it, since its .noise includes
       the integrator and both sinks.


2. Review of the first transistor cut
=====================================

The first transistor cut was measured at the five corners and at cases
outside them, and the plan was revised. A second reading of the revised plan
added R16 to R19. Each finding below names the fix in the current cut and the
run that covers it. Channel figures come from ``signoff run
signoff/camtia.toml`` on 2026-12-21 (tree f107d60), with the extracted
frontend, and block figures from ``make blocks`` of the same tree. No limit
was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The booster current was (vdd - Vin - Vgs1)/R1, 21 uA at ss_cold and
       721 uA at ff_hot, for a booster gain of 0.27 to 3.5. At ss_cold the
       RGC was a plain common gate.
     - serious
     - A PMOS source XMB on the vbp line sets the booster current alone,
       and R1 returns to vdd through a MIM capacitor. The vbp diode takes two
       thirds of its current from the beta multiplier and one third from the
       Vgs/R reference. Since the bias split the diode sits in the frontend,
       fed by the slice (R35).
     - frontend_op (``make blocks``) prints the booster current (101 to
       182 uA, a spread of 1.80), gm2 R1 (1.16 to 1.29), the drop across XMB
       and its margin (31 mV at ss_cold), M1's margin (0.125 V or more) and
       q (0.68 or less) at every corner. The crossings are in
       doc/crossings.rst.
   * - R11
     - The dummy photodiode returned to vss while the photodiode returns to
       vdd, so 10 mV of supply ripple at 100 MHz put 1.26 uA into in alone.
     - serious
     - XCpd has its bottom plate on vdd, and so does the frontend_ac
       photodiode.
     - The supply bench (``make blocks``, an AC run of 10 mV on vdd) gives
       0.04 to 0.11 uA of input-referred ripple at 1 MHz and 0.04 to
       0.19 uA at 100 MHz.
   * - R12
     - The noise was 0.95 to 1.06 uA rms, 11% under the 1.2 uA limit before
       the core was drawn.
     - serious
     - Post-amplifier first stage undegenerated on one tail with 1.5 times
       the current, and the standing sink degenerated with 2.05 kohm. The
       schematic target of 0.9 uA is met at ss_cold and ff_cold only.
     - The noise row gives 0.87 to 0.97 uA on the extracted core.
       noise_parts (``make blocks``, schematic) gives each device of both
       sides and the groups, 0.86 to 0.96 uA in all. The three attempts are
       in doc/notes/noise-target.md.
   * - R13
     - The first-order active-inductor formulas miss the outs pole by up to
       40% in this kit.
     - minor
     - Peaking and bandwidth come from simulation, and the model takes the
       load from the impedance measured at outs (M4 with M5, with M1's drain
       and the post-amplifier input across it), fitted as (R + sL)/(1 + s
       tau) in parallel with C.
     - The model bench and its rows model_bandwidth and model_agreement at
       tt (R 234 ohm, L 1.9 nH, tau 37 ps, C 329 fF, and a model bandwidth
       within 0.7% of the channel's). The fitted zero lies above the pole
       at tt, so the load is not inductive in the band there.
   * - R14
     - The post-amplifier gain spread 2.1 times over the corners, leaving
       1.19 dB of transimpedance margin at ff_hot.
     - minor
     - The post-amplifier runs on the beta multiplier's current alone, so
       its gm follows 1/R of its loads.
     - The transimpedance row gives 64.4 to 67.7 dBohm (4.4 dB of margin),
       and postamp_ac a gain of 8.7 to 10.8.
   * - R15
     - The start-up figure measured to 90% of whatever current the run
       ended with, so a bias that never starts read about 0 us.
     - serious
     - The startup bench measures to 90% of the live operating point's
       current and gives a ramp that does not end within 5% of it the whole
       20 us window as its time.
     - The startup row (1.13 us worst) and the planted fault
       bias_startup_dead, caught at every corner.
   * - R16
     - Freeing 0.15 V at M1 did not leave room for a defined booster
       current, and a PMOS source could not saturate.
     - serious
     - M1 is 90 um wide at L of 0.15 um, so its Vgs leaves room for XMB.
     - frontend_op: M1 margin 0.125 V and XMB margin 31 mV at ss_cold, both
       saturated at every corner.
   * - R17
     - R1 in parallel with a PMOS source could not set both the gain and
       the current.
     - serious
     - R1 is AC-coupled to vdd (corner near 125 MHz), so gm2 R1 is the
       high-frequency gain.
     - frontend_op: gm2 R1 of 1.16 to 1.29, q of 0.68 or less.
   * - R18
     - A 0.8 uA target was below the floor of the levers first named, and a
       replica filter defeated supply rejection.
     - serious
     - Target 0.9 uA, worked on the post-amplifier, the sinks and the
       booster; no replica filter.
     - As R12. The remaining gap (up to 0.07 uA at ff_hot on the extracted
       core) is in M3, M4
       and M5 of both sides, 0.72 to 0.81 uA.
   * - R19
     - The PMOS gate line, the frontend fixture, the frontend row and the
       extracted well junction.
     - minor
     - vbp is decoupled to vdd by 1.8 pF of MIM, the frontend_ac
       photodiode returns to vdd, and the frontend row holds 1000 MHz.
     - frontend.toml (1298 MHz worst, at ff_hot, extracted). The extraction
       gives 43.9 fF from outs to vdd for the p-well junction, where the
       schematic carried an 80 fF estimate; every figure marked extracted
       uses the extracted value.

3. Second review of the plan
============================

Two more cases were raised by reading the plan and the specification. Each
was run on the shortest bench that decides it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The start-up row passes a bias that never starts, since nothing
       checks the final current (found again as R15).
     - serious
     - As R15.
     - As R15. The old bench read 0 us on the planted fault at ss_cold.
   * - 2
     - The first post-amplifier pair was said to need about 350 um at L of
       0.5 um for its noise share, 0.4 pF on outs and a channel near
       650 MHz at ss_hot, with too little tail headroom.
     - none
     - The case does not hold. The pair is at L of 0.15 um in isolated
       p-wells with no body effect, and its tail Vdsat is 0.054 V, not
       0.1 V. No level shift was added.
     - postamp_ac at ss_cold: tail margin 0.085 V, input capacitance
       349 fF. The bandwidth row gives 1165 MHz worst, at ff_hot. The runs
       are in doc/notes/postamp-pair-headroom-bandwidth.md.

4. Review of the signed-off channel
===================================

The signed-off channel was read block by block with its layout script, and
the plan's sections on layout, power-down, signal strength and the bias split
were worked through by hand. Channel figures below come from the CI run of
tree 523e6a2 on 2026-12-21 (``signoff run`` on every configuration, with the
frontend, post-amplifier and buffer extracted), and layout figures from the
three block configurations of the same run. No limit was changed.

The table lists the findings on the drawn blocks, each with its fix and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The pending list blamed signoff for marking the channel rows "met on
       the schematic", although signoff does so because four of the five
       cells had no layout.
     - serious
     - The row left the pending list. The README and the datasheet keep a
       column that names the netlist of each row.
     - signoff's note on the camtia.toml run, which now names only bias and
       dcloop as simulated from the schematic.
   * - R21
     - Each drawn device sat beside its replica, mirrored (A B), so a
       gradient along a row gave the two sides different values.
     - serious
     - Every matched pair of the frontend, post-amplifier and buffer is two
       equal halves in a cross-quad or an A B B A row with a shorted dummy at
       each end. M4 and M4r take four isolated p-wells as a cross-quad, the
       post-amplifier's first pair one p-well with its body on s1, and C1
       with C1r four plates A B B A.
     - The offsets that each layout script prints (0.000 um in x and y for
       all 16 pairs), LVS of the three blocks, and the block rows:
       frontend 1377 MHz, post-amplifier 1473 MHz and buffer 6714 MHz worst.
   * - R22
     - in, outs and vdd of the drawn core reached their tracks through one
       via2 each at about 0.5 mA.
     - serious
     - Every DC wire and via is sized from the kit's figures at the ff_hot
       current, which each script writes beside the width. in and outs now
       leave each half on 0.3 um of metal2 and two via2 cuts (258 uA against
       0.96 mA) into a 0.4 um metal3 trunk.
     - The current tables of layout/frontend.tcl, postamp.tcl and
       buffer.tcl against frontend_op, postamp_op and buffer_op, with the cut
       counts read back from the GDS.
   * - R23
     - The fault that moved the model's figure typed a post-amplifier wire
       load, which is gone once the block is drawn.
     - serious
     - The fault postamp_second_pair_width types the second pair 440 um
       wide in the netlist and the layout table, which loads o1n and o1p.
       No wrong size of the degeneration resistor or source capacitor took
       the model below 700 MHz (1098 to 1497 MHz over ten slips), because
       each one trades gain for peaking.
     - The model_bandwidth row, which reads 386 MHz on the fault against
       1377 MHz clean.
   * - R28
     - One via1 per diffusion strip overloaded the followers (0.375 to
       0.42 mA a strip).
     - minor
     - The follower strips take three via1 cuts (0.441 mA at ff_hot against
       0.87 mA) and the second post-amplifier pair two (0.254 mA against
       0.58 mA).
     - The strip rows of the current tables in layout/buffer.tcl and
       layout/postamp.tcl, and the per-strip currents that buffer_op and
       postamp_op print.
   * - R29
     - M5 and M5r had five fingers and could not be split into equal
       halves.
     - minor
     - Four fingers of 5 um at the same width (144 ohm at tt against
       145 ohm before).
     - The peaking row, 0.86 dB worst at ss_cold against 0.95 dB before.

5. Review of power-down, signal strength and the bias split
============================================================

The table lists the findings on power-down, signal strength and the bias
split, each with its fix in the current cut and the run that covers it.
Figures come from the CI run of tree fc51421 on 2026-12-22 (``signoff run``
on camtia.toml and modes.toml, and ``make blocks``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - In power-down the signal sink's gate is pulled to vdd, so its rssi
       copy conducts and rssi reads 0.5 to 1 mA of light on a channel that
       is off.
     - serious
     - A PMOS switch (xsps) in the source line of every PMOS of the rssi
       mirrors opens with the enable line.
     - The powerdown_current row at every corner, 0.40 uA worst at
       ff_hot, with vsink pulled up and the copies in place.
   * - R25
     - The loop's offset current, about plus or minus 19 uA at tt, enters
       the signal sink, so rssi against I/10 errs by 32 to 44% at 50 uA.
     - serious
     - rssi is read above its dark reading, and the standing copy is 0.7 of
       the signal copy's ratio, so the dark reading stays positive and the
       difference mirror never clips. The signal copy is two sink units and
       the mirror 2:1 at L of 4 um, and an amplifier holds the copy's drain
       at inr.
     - The rssi_error row, 30 samples at every corner: 3.26% worst
       against 10%, dark readings of 1.49 to 6.28 uA. The
       bench voids a run whose dark reading is under 0.1 uA.
   * - R26
     - After a supply ramp with en high, vctl starts at 0 V and the sinks
       are off while light flows, so in rises above vdd for 170 to 200 us.
     - serious
     - The pull-ups on vctl and vsink (w=2) follow the slice's enable line,
       which stays low until the core's run rises. A 128 fF MIM carries su
       up with the ramp, so run stays low until the start-up releases.
     - The wakeup row's supply-ramp cases at 0 and 500 uA (in stays at or
       below 0.67 V after a 10 us ramp with 500 uA), and the
       powerdown_clamp row, 0.71 V worst.
   * - R27
     - A pull-up on gst feeds the integrator's bias through its filter, so a
       part whose offset drives vctl low wakes with the sinks off.
     - serious
     - gst is not pulled up. en low holds ib and o1 at vss and pt at vdd.
     - The powerdown_current and wakeup rows at every corner. The signal
       strength samples show the integrator's spread in the dark reading.
   * - R30
     - With every bias line off, nothing holds g1, and M1 conducts from M4
       into the clamping sink (135 to 192 uA at the cold corners).
     - serious
     - XMH and XMHr hold g1 and g1r at vss in power-down. They are minimum
       size and placed as a mirrored pair, and g1 gains 2.5 fF of wiring.
     - The powerdown_current row from a supply ramp with en at vss at every
       corner, so no node set picks the state (0.022 to 0.40 uA).
   * - R31
     - A slice whose channel is off still feeds its nref pull-down and vbp
       pull-up from the running core, 52 to 63 uA.
     - serious
     - Every slice copy on a shared line has a series switch opened by the
       enable line, 0.35 um long so that its leakage stays low.
     - slice_off (``make blocks``): the channel draws 0.47 uA worst
       from a running core. Minimum-length switches drew 19 uA at ff_hot.
   * - R32
     - A start-up released by a slice's nref restarts the injector whenever
       that slice powers down.
     - serious
     - The injector is released by the Vgs/R copy diode nv of the core, and
       run is taken from the same release.
     - The startup row (0.25 us worst) and the planted fault
       bias_startup_dead, and slice_off, in which run stays high while the
       channel is off.
   * - R33
     - With the core off and en high, the channel is half off: the clamp or
       the g1 hold follows en alone.
     - serious
     - run is low whenever the core's en is low, the injector has a series
       switch of its own, and every power-down action follows the slice's
       one enable line, en and run.
     - slice_off: core off with the channel's en high and 1 mA on in, the
       enable line stays under 0.1 mV and in at 0.71 V or less.
   * - R35
     - The vbp and vb3 lines, set against the bias block's rails, carry the
       supply drop between the bias and the channel into XMB and M3.
     - minor
     - The vbp diode with its MIM, the vb3 diode with its filter, and vb5
       sit in the frontend beside XMB and M3, fed by ifr and ibp. Their
       sources take the XMB and M3 halves' own supply lines.
     - frontend_op (``make blocks``) prints the booster current with the
       local vbp diode at every corner, 101 to 180 uA. The
       frontend's supply straps still drop up to about 10 mV at ff_hot,
       which is open under the later layout repairs (R36).
   * - en edge
     - The injector and the n2 pull-up, both on en, conduct together while
       en rises slowly, which can stall the core with run high.
     - minor
     - The datasheet's pins table requires a logic edge.
     - None. No bench ramps en slowly.

The findings below are not built yet and are held open by the rows
layout-repairs, dcloop-drawn, bias-drawn, slice-drawn, macro and array of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Id
     - Failing case
     - Covered by
   * - R34
     - A neighbour's wake-up record cannot run in CI.
     - not yet built (pending row array)
   * - R36 to R39, R41
     - The drawn frontend's supply drop, the well check's test of the
       ring's net, single-contact ring ties, the post-amplifier's via3
       arrays, and the slice row's reference.
     - not yet built (pending rows layout-repairs, dcloop-drawn, bias-drawn
       and slice-drawn). The current tables of the three drawn scripts now
       give each supply path's resistance and drop at ff_hot, 7.9 to about
       10 mV from a port to the farthest device.
   * - R40, R42 to R44
     - Rail differences between the core and its slices, a macro that
       cannot be arrayed, decoupling left out of the schematic, and the
       CPU time of the extracted macro's eye.
     - not yet built (pending row macro)
