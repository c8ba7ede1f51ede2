=============================
camtia operating point
=============================

1. Node table
=============

The node voltages and margins below were printed by the block benches in one
run of ``make blocks`` on 2026-12-21 (tree f107d60). Node voltages of the
frontend come from frontend_op on the schematic, which gives the same nodes
as frontend_ac on the extracted core to the last digit shown. The frontend
bench feeds vb3 from a bench diode, the sinks from a bench mirror and vbp from
the bias cell, and loads outs and outr with the real post-amplifier, buffer
and 150 fF receiver inputs. The post-amplifier bench takes ibpa from the bias
cell and drives its inputs at the frontend output level of each corner
(0.88 V at 1.71 V, 0.99 V at 1.8 V, 1.10 V at 1.89 V).

The tables were not run again after the bias was split into a reference core
and a slice, which moved the vb3 and vbp references into the frontend. The
datasheet's bias section gives the slice's currents from the bias_start bench
of its CI run, and its design review the booster current that frontend_op of
the same run gives at every corner.

The table lists each node of the headroom budget with its target and the
value at each corner.

.. list-table::
   :header-rows: 1

   * - Node or figure
     - Target
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - in, inr (V)
     - 0.55 to 0.65 at ss_cold
     - 0.619
     - 0.670
     - 0.597
     - 0.651
     - 0.580
   * - outs, outr (V)
     - about 0.88 at ss_cold
     - 0.993
     - 0.867
     - 0.899
     - 1.083
     - 1.116
   * - M1 Vds - Vdsat (V)
     - 0.1 or more
     - 0.296
     - 0.125
     - 0.205
     - 0.380
     - 0.455
   * - M1 gate (V)
     - vdd - 0.15 or less
     - 1.449
     - 1.591
     - 1.441
     - 1.450
     - 1.320
   * - drop across XMB (V)
     - XMB saturated
     - 0.351
     - 0.119
     - 0.269
     - 0.440
     - 0.570
   * - XMB Vds - Vdsat (V)
     - more than 0
     - 0.238
     - 0.031
     - 0.143
     - 0.343
     - 0.431
   * - M3 Vds - Vdsat (V)
     - more than 0
     - 0.355
     - 0.452
     - 0.284
     - 0.444
     - 0.280
   * - M4 current (uA)
     - 450 or more
     - 506
     - 515
     - 507
     - 502
     - 498
   * - first-stage tail Vds - Vdsat (V)
     - tail Vdsat + 50 mV
     - 0.227
     - 0.085
     - 0.102
     - 0.374
     - 0.363
   * - post-amplifier output common mode (V)
     - 1.20 or more
     - 1.440
     - 1.431
     - 1.302
     - 1.581
     - 1.448
   * - outp, outn common mode (V)
     - 0.30 to 1.0
     - 0.562
     - 0.488
     - 0.421
     - 0.725
     - 0.631

2. Booster and gains
====================

The booster current is set by XMB alone, and R1 sets its gain above the
corner of R1 and C1 (about 125 MHz). The table gives the figures of the input
section and the gains that the budgets name.

.. list-table::
   :header-rows: 1

   * - Node or figure
     - Target
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - booster current (uA)
     - within 2:1
     - 139
     - 101
     - 132
     - 146
     - 182
   * - gm2 R1
     - 1 to 1.5
     - 1.23
     - 1.19
     - 1.16
     - 1.29
     - 1.21
   * - input section f0 (GHz)
     - 1.3 or more
     - 2.58
     - 7.89
     - 2.51
     - 2.86
     - 2.49
   * - input section q
     - 0.8 or less
     - 0.63
     - 0.17
     - 0.55
     - 0.68
     - 0.64
   * - gm4 R5
     - 
     - 0.62
     - 0.86
     - 0.67
     - 0.60
     - 0.49
   * - post-amplifier gain
     - 
     - 9.93
     - 9.69
     - 10.82
     - 10.20
     - 8.66

At ss_cold the input section is overdamped, so its phase only reaches -90 deg
far above its bandwidth, and f0 reads high there.

3. Bias currents
================

The bias bench of the same run gives the currents below. The frontend current
is that of 16 units of the vb3 reference, which is the M3 current of one side.

.. list-table::
   :header-rows: 1

   * - Current (uA)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - frontend M3, one side
     - 400
     - 378
     - 378
     - 435
     - 440
   * - vbp diode
     - 5.93
     - 4.58
     - 5.69
     - 6.24
     - 7.70
   * - ibpa (beta multiplier alone)
     - 98.2
     - 69.8
     - 97.3
     - 97.7
     - 135.0
   * - ibbuf
     - 103
     - 96
     - 96
     - 114
     - 115
   * - ibloop
     - 20.6
     - 19.1
     - 19.3
     - 22.8
     - 23.0
   * - bias supply, with outputs
     - 329
     - 282
     - 314
     - 352
     - 396
   * - start-up leakage once running
     - 0.31
     - 0.23
     - 0.23
     - 0.44
     - 0.42

4. Departures from the budgets
==============================

gm4 R5 is 0.5 to 0.9 instead of about 1.5, because M1's wider drain loads
outs and the channel would peak at ss_cold with a narrower M5. The post-
amplifier's first stage is an undegenerated pair on one tail, for noise, and
its second stage carries the degeneration, so the channel gain follows a
ratio of resistors with the constant-gm bias. Its input capacitance is 343 to
372 fF, near twice the budget, which lowers the frontend's own bandwidth to
1281 MHz at ff_hot on the extracted core. The noise target of 0.9 uA is met
at ss_cold and ff_cold only (doc/notes/noise-target.md).

M1's gate sits 0.119 V below vdd at ss_cold, short of the 0.15 V that the
budget gives the booster load. That drop was asked so that the load can carry
a defined current, and XMB does so in saturation with 31 mV above its Vdsat
at ss_cold and 3 mV at the crossing ss_cold_lowrc (doc/crossings.rst). A
wider or body-tied M1 was tried for more room (doc/notes/frontend-booster-current.md).

5. Offset at zero photocurrent
==============================

At zero photocurrent the signal sink settles near the standing sink's current
whatever the sign of the mismatch, and a part whose loop rails keeps its
offset. ``make offset-zero`` on 2026-12-21 (tree f107d60) ran the offset bench
at zero average photocurrent with 30 mismatch samples at each corner, with the
extracted frontend. No run was voided and vctl stayed well inside its range.
The standing sink carries 117 to 119 uA (dcloop_ac of the same tree).

The table gives the worst offset and the range of vctl at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - worst offset (mV)
     - 5.39
     - 5.70
     - 5.19
     - 5.68
     - 5.22
   * - offset sigma (mV)
     - 2.21
     - 2.40
     - 2.11
     - 2.38
     - 2.12
   * - vctl, least (V)
     - 0.824
     - 0.863
     - 0.820
     - 0.838
     - 0.795
   * - vctl, greatest (V)
     - 0.862
     - 0.899
     - 0.860
     - 0.872
     - 0.838
