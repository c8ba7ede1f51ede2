The figures were measured with ``make crossings`` on 2026-12-21, tree 9a24e8e.

3.1. Channel rows
-----------------

The table gives the channel's rows at each crossing, with the extracted frontend.

==============  ======  =============  =============  =============  =====  =====
figure          unit    ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============  ======  =============  =============  =============  =====  =====
transimpedance  dBohm   62.5           67.0           64.8           66.6   65.2
bandwidth       MHz     1601           1004           1115           1321   1409
peaking         dB      0.65           0.11           0.04           0.16   0.17
input noise     uA rms  0.937          0.934          0.974          0.885  0.938
THD             %       1.56           1.63           1.13           1.59   1.22
eye opening     mV      66.0           111.9          86.0           105.8  90.5
power           mW      14.23          12.43          14.94          12.52  14.05
==============  ======  =============  =============  =============  =====  =====

3.2. Frontend, drawn core
-------------------------

The table gives the frontend_ac bench at each crossing.

==============================  =====  =============  =============  =============  =====  =====
figure                          unit   ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============================  =====  =============  =============  =============  =====  =====
in                              V      0.682          0.562          0.578          0.589  0.648
M1 gate                         V      1.606          1.297          1.338          1.374  1.524
drop across the booster source  V      0.104          0.593          0.372          0.426  0.276
booster loop gain at 300 MHz           0.83           1.00           1.06           1.03   1.05
transimpedance                  dBohm  45.9           48.2           48.2           47.4   47.3
bandwidth                       MHz    1637           1222           1229           1558   1461
peaking                         dB     0.64           0.06           0.11           0.33   0.12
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
booster gain                   1.19           1.17           1.16           1.20   1.25
input section f0         GHz   9.94           2.22           2.60           2.51   2.67
input section Q                0.14           0.66           0.55           0.65   0.60
=======================  ====  =============  =============  =============  =====  =====

3.4. Post-amplifier
-------------------

The table gives the postamp_ac bench at each crossing.

==================  ====  =============  =============  =============  =====  =====
figure              unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==================  ====  =============  =============  =============  =====  =====
first tail margin   V     0.064          0.396          0.153          0.262  0.193
second tail margin  V     0.469          0.616          0.419          0.562  0.508
output common mode  V     1.414          1.470          1.286          1.436  1.443
gain                dB    19.52          19.19          18.33          20.02  19.85
bandwidth           MHz   1895           1741           1686           1888   1841
peaking             dB    0.00           0.00           0.00           0.00   0.00
==================  ====  =============  =============  =============  =====  =====

3.5. Buffer
-----------

The table gives the buffer_ac bench at each crossing.

==================  ====  =============  =============  =============  =====  =====
figure              unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==================  ====  =============  =============  =============  =====  =====
sink margin         V     0.250          0.485          0.317          0.396  0.331
output common mode  V     0.382          0.681          0.513          0.563  0.498
gain                dB    -1.49          -1.18          -1.27          -1.32  -1.36
bandwidth           MHz   9255           8831           8615           9449   8371
==================  ====  =============  =============  =============  =====  =====

3.6. DC cancellation loop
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

3.7. Bias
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

3.8. Offset at zero photocurrent
--------------------------------

The table gives the offset bench at zero average photocurrent, where vctl shows whether the standing sink keeps the signal sink in its range.

==============  ====  =============  =============  =============  =====  =====
figure          unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============  ====  =============  =============  =============  =====  =====
samples               30             30             30             30     30
worst offset    mV    5.7            5.2            5.2            5.4    5.4
worst sample          7              7              7              7      7
vctl, least     V     0.892          0.761          0.792          0.779  0.868
vctl, greatest  V     0.929          0.802          0.835          0.817  0.906
void runs             0              0              0              0      0
==============  ====  =============  =============  =============  =====  =====
