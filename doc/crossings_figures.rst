The figures were measured with ``make crossings`` on 2026-12-22, tree 523e6a2.

3.1. Channel rows
-----------------

The table gives the channel's rows at each crossing, with the extracted frontend, post-amplifier and buffer.

==============  ======  =============  =============  =============  =====  =====
figure          unit    ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============  ======  =============  =============  =============  =====  =====
transimpedance  dBohm   62.5           67.0           64.9           66.5   65.2
bandwidth       MHz     1559           981            1090           1304   1366
peaking         dB      0.57           0.11           0.03           0.11   0.12
input noise     uA rms  0.936          0.930          0.972          0.883  0.937
THD             %       1.55           1.62           1.13           1.60   1.23
eye opening     mV      65.4           112.6          86.5           105.7  90.4
power           mW      14.24          12.43          14.94          12.52  14.05
==============  ======  =============  =============  =============  =====  =====

3.2. Frontend, drawn
--------------------

The table gives the frontend_ac bench at each crossing.

==============================  =====  =============  =============  =============  =====  =====
figure                          unit   ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============================  =====  =============  =============  =============  =====  =====
in                              V      0.682          0.562          0.578          0.589  0.648
M1 gate                         V      1.606          1.297          1.338          1.374  1.524
drop across the booster source  V      0.104          0.593          0.372          0.426  0.276
booster loop gain at 300 MHz           0.83           1.02           1.07           1.04   1.06
transimpedance                  dBohm  45.9           48.2           48.2           47.4   47.3
bandwidth                       MHz    1673           1279           1278           1633   1509
peaking                         dB     0.68           0.07           0.14           0.38   0.15
==============================  =====  =============  =============  =============  =====  =====

3.3. Frontend devices, schematic
--------------------------------

The table gives the frontend_op bench at each crossing.

=======================  ====  =============  =============  =============  =====  =====
figure                   unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
=======================  ====  =============  =============  =============  =====  =====
M1 margin, signal side   V     0.112          0.475          0.270          0.357  0.234
M1 margin, replica side  V     0.112          0.475          0.270          0.357  0.234
M3 margin                V     0.465          0.262          0.278          0.328  0.381
booster source margin    V     0.003          0.470          0.234          0.314  0.161
booster current          uA    136            130            175            135    141
booster gain                   1.19           1.18           1.16           1.21   1.26
input section f0         GHz   9.95           2.21           2.59           2.51   2.66
input section Q                0.14           0.67           0.55           0.66   0.60
=======================  ====  =============  =============  =============  =====  =====

3.4. Post-amplifier devices, schematic
--------------------------------------

The table gives the postamp_op bench at each crossing.

==================  ====  =============  =============  =============  =====  =====
figure              unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==================  ====  =============  =============  =============  =====  =====
first tail margin   V     0.064          0.396          0.153          0.262  0.193
second tail margin  V     0.467          0.612          0.415          0.559  0.505
==================  ====  =============  =============  =============  =====  =====

3.5. Post-amplifier, drawn
--------------------------

The table gives the postamp_ac bench at each crossing.

==================  ====  =============  =============  =============  =====  =====
figure              unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==================  ====  =============  =============  =============  =====  =====
output common mode  V     1.415          1.469          1.285          1.437  1.443
gain                dB    19.44          19.25          18.38          20.01  19.84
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
signal sink, top of range  uA    1320           1030           1091           1176   1126
vctl, top of range         V     1.710          1.890          1.710          1.800  1.800
integrator DC gain         dB    90.5           92.1           91.9           92.2   91.4
loop crossover, estimate   kHz   17.8           12.4           17.4           16.3   14.1
phase margin, estimate     deg   82.8           82.9           82.2           83.2   82.4
=========================  ====  =============  =============  =============  =====  =====

3.9. Bias
---------

The table gives the bias_start bench at each crossing.

=============================  ====  =============  =============  =============  =====  =====
figure                         unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
=============================  ====  =============  =============  =============  =====  =====
start-up time                  us    1.20           1.72           1.15           1.52   1.51
frontend M3 current, one side  uA    514.7          319.3          431.9          351.6  449.7
start-up leakage               uA    0.230          0.415          0.291          0.279  0.353
vb3                            V     0.971          0.850          0.907          0.862  0.961
=============================  ====  =============  =============  =============  =====  =====

3.10. Offset at zero photocurrent
---------------------------------

The table gives the offset bench at zero average photocurrent, where vctl shows whether the standing sink keeps the signal sink in its range.

==============  ====  =============  =============  =============  =====  =====
figure          unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============  ====  =============  =============  =============  =====  =====
samples               30             30             30             30     30
worst offset    mV    4.6            4.2            4.2            4.3    4.4
worst sample          18             18             18             18     18
vctl, least     V     0.887          0.757          0.789          0.774  0.864
vctl, greatest  V     0.933          0.803          0.837          0.819  0.910
void runs             0              0              0              0      0
==============  ====  =============  =============  =============  =====  =====
