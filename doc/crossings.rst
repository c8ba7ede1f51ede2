=============================
camtia crossing runs
=============================

1. Crossing corners
===================

The sign-off corners pair slow devices with high resistance and capacitance
and fast devices with low. The supply (1.71 to 1.89 V), temperature (-40 to
85 C) and resistor and capacitor ranges also allow the crossings below, at
which every block is checked outside the sign-off run. They are defined in
benches/crossings.toml, which includes signoff/camtia.toml and adds only
corners.

The table lists the crossing corners.

=============  =======  =======  ===========  ===========
corner         devices  vdd (V)  temp (C)     res and cap
=============  =======  =======  ===========  ===========
ss_cold_lowrc  ss       1.71     -40          low
ff_hot_highrc  ff       1.89     85           high
ff_hot_lowvdd  ff       1.71     85           low
sf             sf       1.80     27           typical
fs             fs       1.80     27           typical
=============  =======  =======  ===========  ===========

2. Benches
==========

Each block is run on its shortest bench (frontend_ac, frontend_op,
postamp_ac, postamp_op, buffer_ac, buffer_op, dcloop_ac and bias_start), the channel on the ac,
noise, thd, eye and power benches of its rows, and on the offset bench at zero
average photocurrent with 30 mismatch samples at each corner. At zero
photocurrent the signal sink settles near the standing sink's current, so the
spread of vctl over the samples shows whether the standing current covers the
mismatch.

``make crossings`` runs them all and rewrites section 3 (doc/crossings_figures.rst)
from the run folders under build/signoff/crossings. ``make crossings JOBS=2``
holds the run to two cores. The frontend, post-amplifier and buffer are their
extracted layouts in every bench but frontend_op, postamp_op and buffer_op,
whose device probes need the schematic. The DC loop, the bias core and the slice are
schematics.

3. Figures
==========

.. include:: crossings_figures.rst

4. Findings
===========

The figures of section 3 come from ``make crossings`` in the clone of the CI
run that the datasheet quotes, after ``make plots`` had rewritten the PNG
files of doc/ there, which is why the tree reads as dirty.

Every row of the channel holds at every crossing. The lowest bandwidth is
980 MHz at ff_hot_highrc, where the res_high_po loads of the post-amplifier
are high and the frontend's output pole is slowest, and the lowest
transimpedance is 62.5 dBohm at ss_cold_lowrc. The drawn post-amplifier
reads 1444 MHz there, above its 1400 MHz row, and the drawn buffer 7262 MHz
or more at every crossing. The offset bench kept every sample in range at
zero photocurrent, with 5.1 mV worst.

Two block figures are past or at their edge at ss_cold_lowrc, where the
constant-gm share of the booster current rises with the low resistors while
the supply and the thresholds are at their worst. The booster source XMB sits
8 mV below its Vdsat, in the linear region, and the booster loop gain at
300 MHz falls to 0.77 against 1.01 to 1.06 at the other crossings. M1 keeps
0.085 V of margin, short of the 0.1 V that the headroom budget asks at
ss_cold. Before the bias split the same run gave 3 mV and 0.112 V. The
input section is then overdamped (q of 0.10) and the channel still meets
every row there, so no row was added, and the case is listed here. The frontend
M3 current spreads from 319 uA (ff_hot_highrc) to 515 uA (ss_cold_lowrc) a
side, and THD stays at 1.62% or less across that spread.
