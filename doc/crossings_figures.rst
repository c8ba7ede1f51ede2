The figures were measured with ``make crossings`` on 2026-12-22, tree fc51421-dirty.

3.1. Channel rows
-----------------

The table gives the channel's rows at each crossing, with the extracted frontend, post-amplifier and buffer.

==============  ======  =============  =============  =============  =====  =====
figure          unit    ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============  ======  =============  =============  =============  =====  =====
transimpedance  dBohm   62.5           67.0           64.8           66.5   65.2
bandwidth       MHz     1555           980            1088           1307   1357
peaking         dB      0.56           0.11           0.03           0.11   0.12
input noise     uA rms  0.934          0.931          0.973          0.885  0.934
THD             %       1.56           1.62           1.12           1.58   1.24
eye opening     mV      65.6           112.1          86.2           105.1  90.8
power           mW      14.32          12.47          15.00          12.61  14.11
==============  ======  =============  =============  =============  =====  =====

3.2. Frontend, drawn
--------------------

The table gives the frontend_ac bench at each crossing.

==============================  =====  =============  =============  =============  =====  =====
figure                          unit   ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============================  =====  =============  =============  =============  =====  =====
in                              V      0.681          0.561          0.577          0.589  0.648
M1 gate                         V      1.618          1.286          1.346          1.370  1.530
drop across the booster source  V      0.092          0.604          0.364          0.430  0.270
booster loop gain at 300 MHz           0.77           1.01           1.06           1.04   1.06
transimpedance                  dBohm  45.0           48.8           47.8           47.6   46.9
bandwidth                       MHz    1806           1181           1353           1586   1583
peaking                         dB     0.92           0.09           0.15           0.35   0.26
==============================  =====  =============  =============  =============  =====  =====

3.3. Frontend devices, schematic
--------------------------------

The table gives the frontend_op bench at each crossing.

=======================  ====  =============  =============  =============  =====  =====
figure                   unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
=======================  ====  =============  =============  =============  =====  =====
M1 margin, signal side   V     0.085          0.496          0.255          0.366  0.220
M1 margin, replica side  V     0.085          0.496          0.255          0.366  0.220
M3 margin                V     0.437          0.284          0.262          0.336  0.367
booster source margin    V     -0.008         0.482          0.227          0.318  0.155
booster current          uA    131            129            173            134    140
booster gain                   1.15           1.17           1.15           1.20   1.25
input section f0         GHz   15.85          2.05           2.71           2.42   2.81
input section Q                0.10           0.68           0.54           0.66   0.59
=======================  ====  =============  =============  =============  =====  =====

3.4. Post-amplifier devices, schematic
--------------------------------------

The table gives the postamp_op bench at each crossing.

==================  ====  =============  =============  =============  =====  =====
figure              unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==================  ====  =============  =============  =============  =====  =====
first tail margin   V     0.064          0.396          0.154          0.262  0.193
second tail margin  V     0.467          0.613          0.416          0.559  0.505
==================  ====  =============  =============  =============  =====  =====

3.5. Post-amplifier, drawn
--------------------------

The table gives the postamp_ac bench at each crossing.

==================  ====  =============  =============  =============  =====  =====
figure              unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==================  ====  =============  =============  =============  =====  =====
output common mode  V     1.415          1.470          1.286          1.437  1.443
gain                dB    19.44          19.22          18.36          20.00  19.84
bandwidth           MHz   1635           1444           1448           1599   1556
peaking             dB    0.00           0.00           0.00           0.00   0.00
==================  ====  =============  =============  =============  =====  =====

3.6. Buffer, drawn
------------------

The table gives the buffer_ac bench at each crossing.

==================  ====  =============  =============  =============  =====  =====
figure              unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==================  ====  =============  =============  =============  =====  =====
output common mode  V     0.382          0.681          0.513          0.563  0.498
gain                dB    -1.49          -1.18          -1.27          -1.32  -1.36
bandwidth           MHz   8040           7602           7428           8134   7262
==================  ====  =============  =============  =============  =====  =====

3.7. Buffer devices, schematic
------------------------------

The table gives the buffer_op bench at each crossing.

============================  ====  =============  =============  =============  =====  =====
figure                        unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
============================  ====  =============  =============  =============  =====  =====
sink margin                   V     0.250          0.485          0.317          0.396  0.331
follower inner strip current  mA    0.356          0.369          0.361          0.362  0.364
============================  ====  =============  =============  =============  =====  =====

3.8. DC cancellation loop
-------------------------

The table gives the dcloop_ac bench at each crossing.

=========================  ====  =============  =============  =============  =====  =====
figure                     unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
=========================  ====  =============  =============  =============  =====  =====
standing sink current      uA    119            117            117            117    119
signal sink, top of range  uA    1290           1017           1076           1156   1107
vctl, top of range         V     1.710          1.890          1.710          1.800  1.800
integrator DC gain         dB    90.5           89.7           90.0           92.2   91.4
loop crossover, estimate   kHz   17.5           12.3           17.2           16.1   13.9
phase margin, estimate     deg   83.0           83.1           82.3           83.3   82.4
=========================  ====  =============  =============  =============  =====  =====

3.9. Bias
---------

The table gives the bias_start bench at each crossing.

=============================  ====  =============  =============  =============  =====  =====
figure                         unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
=============================  ====  =============  =============  =============  =====  =====
start-up time                  us    0.21           0.00           0.12           0.19   0.03
frontend M3 current, one side  uA    514.6          318.6          431.1          351.5  449.7
start-up leakage               uA    0.230          0.415          0.291          0.279  0.353
vb3                            V     0.971          0.850          0.906          0.862  0.961
=============================  ====  =============  =============  =============  =====  =====

3.10. Offset at zero photocurrent
---------------------------------

The table gives the offset bench at zero average photocurrent, where vctl shows whether the standing sink keeps the signal sink in its range.

==============  ====  =============  =============  =============  =====  =====
figure          unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============  ====  =============  =============  =============  =====  =====
samples               30             30             30             30     30
worst offset    mV    5.1            4.6            4.6            4.8    4.7
worst sample          15             15             15             15     15
vctl, least     V     0.885          0.749          0.782          0.770  0.860
vctl, greatest  V     0.941          0.813          0.848          0.831  0.919
void runs             0              0              0              0      0
==============  ====  =============  =============  =============  =====  =====
