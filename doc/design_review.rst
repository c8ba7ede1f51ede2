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
       first-stage tails 0.063 V at ss_cold. The crossing run at ss_cold is
       not yet made and is listed in signoff/pending.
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
