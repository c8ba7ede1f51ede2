=============================
camtia operating point
=============================

1. Node table
=============

The node voltages and margins below were printed by the block benches in one
run of ``make blocks`` (``signoff sim signoff/camtia.toml frontend_ac
postamp_ac buffer_ac dcloop_ac bias_start --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot``) on the schematic, with estimated wire
loads. The frontend bench feeds vb3 from a bench diode and the sinks from a
bench mirror, and loads outs and outr with the real post-amplifier, buffer and
150 fF receiver inputs. The post-amplifier bench drives its inputs at the
frontend output level of each corner (0.88 V at 1.71 V, 0.99 V at 1.8 V,
1.10 V at 1.89 V).

The table lists each node of the headroom budget with its target and the
value at each corner.

.. list-table::
   :header-rows: 1

   * - Node or margin
     - Target
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - in, inr (V)
     - 0.55 to 0.65 at ss_cold
     - 0.655
     - 0.608
     - 0.593
     - 0.709
     - 0.668
   * - outs, outr (V)
     - about 0.88 at ss_cold
     - 0.992
     - 0.867
     - 0.899
     - 1.082
     - 1.115
   * - M1 Vds - Vdsat (V)
     - 0.1 or more
     - 0.181
     - 0.123
     - 0.113
     - 0.256
     - 0.281
   * - M1 gate (V)
     - vdd or less
     - 1.682
     - 1.700
     - 1.650
     - 1.707
     - 1.625
   * - M4 current (uA)
     - 450 or more
     - 508
     - 512
     - 507
     - 505
     - 504
   * - first-stage tail Vds - Vdsat (V)
     - 0.05 or more
     - 0.226
     - 0.063
     - 0.100
     - 0.373
     - 0.393
   * - post-amplifier output common mode (V)
     - 1.20 or more
     - 1.431
     - 1.315
     - 1.290
     - 1.571
     - 1.554
   * - outp, outn common mode (V)
     - 0.30 to 1.0
     - 0.531
     - 0.382
     - 0.424
     - 0.652
     - 0.681

2. Bias currents
================

The bias bench of the same run gives the currents below. The frontend current
is that of 16 units of the vb3 reference, which is the M3 current of one side.
It stays within -5.6% and +10% of its tt value.

.. list-table::
   :header-rows: 1

   * - Current (uA)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - frontend, one side
     - 400
     - 378
     - 378
     - 435
     - 440
   * - ibpa
     - 103
     - 96
     - 97
     - 114
     - 115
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
     - 304
     - 308
     - 362
     - 368
   * - start-up leakage once running
     - 0.31
     - 0.23
     - 0.23
     - 0.44
     - 0.42

3. Departures from the budgets
==============================

The booster M2 now carries a defined current from the PMOS source XMB, fed
from the bias block's constant-gm line vbp, and R1 is returned to vdd through
the MIM capacitor XC1. Its gain gm2 R1 is 1.13 to 1.33 over the corners and
the input section's q is 0.64 or less. The booster current spreads 2.14:1
(95 uA at ss_cold, 203 uA at ff_hot) against a 2:1 target, because the
constant-gm reference alone spreads 2.01:1. XMB keeps 36 mV above its Vdsat
at ss_cold. gm4 R5 is about 0.6 to 0.9 instead of about 1.5, because M1's
wider drain loads outs and the channel would peak at ss_cold with a narrower
M5. The frontend figures in section 1 are those of the first cut. The
post-amplifier gain moves from 4.8 at ff_hot to 10.1 at ss_cold with its tail
current from the flat reference, and the transimpedance row keeps 1.2 dB of
margin at ff_hot.
