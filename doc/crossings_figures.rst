The figures were measured with ``make crossings`` on 2026-12-21, tree b0545aa.

3.1. Frontend
-------------

The table gives the frontend_ac bench at each crossing.

=======================  =====  =============  =============  =============  =====  =====
figure                   unit   ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
=======================  =====  =============  =============  =============  =====  =====
in                       V      0.610          0.653          0.617          0.648  0.656
M1 gate                  V      1.702          1.607          1.583          1.628  1.730
M1 margin, signal side   V      0.121          0.297          0.146          0.222  0.147
M1 margin, replica side  V      0.121          0.297          0.146          0.222  0.147
M3 margin                V      0.392          0.353          0.317          0.386  0.389
booster current          uA     22             588            345            414    168
booster gain                    0.21           3.97           2.00           2.91   1.38
transimpedance           dBohm  45.9           48.1           48.1           47.3   47.2
bandwidth                MHz    1778           2425           1857           2650   1897
peaking                  dB     0.00           0.00           0.00           0.69   0.00
input section f0         GHz    2.00           3.02           2.68           2.96   2.21
input section Q                 0.50           0.87           0.65           0.77   0.67
=======================  =====  =============  =============  =============  =====  =====

3.2. Post-amplifier
-------------------

The table gives the postamp_ac bench at each crossing.

==================  ====  =============  =============  =============  =====  =====
figure              unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==================  ====  =============  =============  =============  =====  =====
first tail margin   V     0.063          0.392          0.181          0.261  0.191
second tail margin  V     0.488          0.639          0.556          0.590  0.533
output common mode  V     1.408          1.451          1.382          1.429  1.434
gain                dB    16.93          16.69          13.40          17.40  17.31
bandwidth           MHz   2414           2058           2113           2297   2207
peaking             dB    0.00           0.00           0.00           0.00   0.00
==================  ====  =============  =============  =============  =====  =====

3.3. Buffer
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

3.4. DC cancellation loop
-------------------------

The table gives the dcloop_ac bench at each crossing.

=========================  ====  =============  =============  =============  =====  =====
figure                     unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
=========================  ====  =============  =============  =============  =====  =====
standing sink current      uA    119            116            116            115    121
signal sink, top of range  uA    1320           1030           1091           1176   1126
vctl, top of range         V     1.710          1.890          1.710          1.800  1.800
integrator DC gain         dB    85.0           85.1           84.9           85.8   85.0
loop crossover, estimate   kHz   17.4           12.4           17.0           15.9   13.8
phase margin, estimate     deg   83.4           83.3           82.8           83.7   82.9
=========================  ====  =============  =============  =============  =====  =====

3.5. Bias
---------

The table gives the bias_start bench at each crossing.

=============================  ====  =============  =============  =============  =====  =====
figure                         unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
=============================  ====  =============  =============  =============  =====  =====
start-up time                  us    1.44           1.89           1.30           1.77   1.53
frontend M3 current, one side  uA    514.7          319.3          431.9          351.6  449.7
start-up leakage               uA    0.230          0.415          0.291          0.279  0.353
vb3                            V     0.971          0.850          0.907          0.862  0.961
=============================  ====  =============  =============  =============  =====  =====

3.6. Offset at zero photocurrent
--------------------------------

The table gives the offset bench at zero average photocurrent, where vctl shows whether the standing sink keeps the signal sink in its range.

==============  ====  =============  =============  =============  =====  =====
figure          unit  ss_cold_lowrc  ff_hot_highrc  ff_hot_lowvdd  sf     fs
==============  ====  =============  =============  =============  =====  =====
samples               30             30             30             30     30
worst offset    mV    7.2            5.9            5.9            6.3    6.6
worst sample          26             27             27             26     26
vctl, least     V     0.875          0.738          0.770          0.757  0.851
vctl, greatest  V     0.950          0.823          0.856          0.835  0.932
void runs             0              0              0              0      0
==============  ====  =============  =============  =============  =====  =====
