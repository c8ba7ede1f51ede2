=============================
camtia datasheet
=============================

1. Description
==============

camtia is a linear optical receiver front end for 1.25 Gb/s fibre links on
SKY130. It turns the current of a 200 fF photodiode into a differential
voltage with 64 dBohm or more of transimpedance and 1135 MHz or more of
bandwidth over 1.71 to 1.89 V and -40 to 85 C, with no trim. The input is a
regulated-cascode (RGC) stage whose load is a two-transistor active inductor
(M4 with M5 as its gate resistance), referred to a matched replica RGC with a
200 fF dummy photodiode. A Miller-compensated integrator senses the
differential output and sinks the average photocurrent at the input. A
two-stage post-amplifier and two source followers drive 150 fF receiver
inputs. A beta-multiplier bias with start-up feeds every block, split into a
reference core, which a four-channel array will share, and a slice for the
channel. en low turns the channel off and clamps its input, and rssi sources
one tenth of the average photocurrent above its dark reading. The input RGC
with its replica, the post-amplifier and the buffer are drawn and extracted.

Unless a section says otherwise, every figure below comes from one run of
``.ci/run`` on a clean clone of tree fc51421 on 2026-12-22, and from the
records made after it in the same clone by ``make crossings model-corners
recovery overload plots rssi-plot`` (plots also makes ``make eye-model`` and
``make linearity-model``). The channel benches of that run simulate the
extracted frontend, post-amplifier and buffer (Magic's capacitances, fingers
joined by scripts/fingers.py) with the DC loop, the bias core and the slice
as schematics.

2. Block diagram
================

::

              vdd
  photodiode   |        +-----------+     +----------+     +---------+
  200 fF   in  |  outs  |           | pap |          | outp|         |
  --->----+----+--[RGC]-+  postamp  +-----+  buffer  +--+--+  150 fF |
          |   M1-M5, XMB| inp       | pan |  2 x SF  +--|--+  150 fF |
   sink <-+             |           +-----+          | outn|
          |   outr      | inn       |     +----------+  |  |
  inr  +--[replica RGC]-+           |                   |  |
  200 fF MIM dummy (to vdd)---------+   [integrator]<---+--+
   standing sink <------------------------ vctl (signal sink)
                                          copies of both sinks --> rssi
  en --> [core: beta multiplier, Vgs/R, start-up] --n1 n2 nv pv, run-->
         [slice: copies with series switches]  --ifr ibp ibpa ibbuf ibloop,
                                                  enable line--> every block

3. Pins
=======

The subcircuit camtia (cells/camtia.spice) has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.71 to 1.89 V, also the photodiode's cathode return
   * - vss
     - supply
     - ground and substrate
   * - in
     - input
     - photodiode anode; photocurrent flows from vdd into in
   * - outp, outn
     - output
     - differential output, each driving 150 fF; outp rises with photocurrent
   * - en
     - input
     - logic input, channel on at vdd and off at vss. It must be driven by a
       gate on vdd with a logic edge, or tied to vdd, as the testbenches drive
       it through 2 kohm. An en that rises slowly can fail to start the bias
       core, which then stalls with run high, and the channel does not work.
   * - rssi
     - output
     - current into a load to vss, one tenth of the average photocurrent above
       its dark reading; compliance 0 to 1.0 V, 10 kohm in the testbenches

4. Operating conditions
=======================

The figures hold under the conditions below. The corners of the
characteristics are those of the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 1.71 to 1.89 V
   * - temperature
     - -40 to 85 C
   * - photodiode capacitance
     - 200 fF, cathode on vdd
   * - average photocurrent
     - 0 to 500 uA (the signal sink reaches 800 uA at ss_cold)
   * - load on outp and outn
     - 150 fF each

The five corners are listed below. Slow corners carry high resistance and
capacitance, fast corners low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

5. Electrical characteristics
=============================

The table gives every row of the specification and of power-down and signal
strength with its limit, the least figure over the corners, the typical (tt)
figure, and the worst figure (the one nearest its limit) with its corner. The
figures are those of build/signoff/camtia/spec/values.csv and
build/signoff/modes/spec/values.csv of the CI run. In the column From,
"extracted" means the extracted frontend, post-amplifier and buffer with the
DC loop, the core and the slice as schematics, and "model" the Verilog-A
model of section 15. signoff's own tables mark every row "met on the
schematic", because the DC loop, the core and the slice have no layout yet.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Least
     - Typical
     - Worst
     - Corner
     - From
   * - transimpedance at 1 MHz (dBohm)
     - at least 60
     - 64.39
     - 65.85
     - 64.39
     - ss_cold
     - extracted
   * - -3 dB bandwidth (MHz)
     - at least 700
     - 1133
     - 1343
     - 1133
     - ff_hot
     - extracted
   * - in-band peaking (dB)
     - at most 1.5
     - 0.000
     - 0.113
     - 0.857
     - ss_cold
     - extracted
   * - input noise, 1 MHz to 1 GHz (uA rms)
     - at most 1.2
     - 0.867
     - 0.911
     - 0.968
     - ff_hot
     - extracted
   * - THD, 100 uA pk-pk on 300 uA at 100 MHz (%)
     - at most 3
     - 1.07
     - 1.38
     - 1.74
     - ss_cold
     - extracted
   * - output offset at 500 uA, 30 samples a corner (mV)
     - at most 30
     - 0.00
     - 4.74 (largest of 30)
     - 5.10
     - ss_cold, sample 15
     - extracted
   * - power at zero photocurrent (mW)
     - at most 21
     - 13.36
     - 13.36
     - 13.36
     - tt
     - extracted
   * - DC loop cutoff, 0 and 500 uA (kHz)
     - at most 100
     - 12.71
     - 18.96
     - 28.36
     - ff_cold
     - extracted
   * - DC loop phase margin, 0 and 500 uA (deg)
     - at least 60
     - 78.05
     - 78.29
     - 78.05
     - ss_hot
     - extracted
   * - bias start-up after the ramp (us)
     - at most 10
     - 0.04
     - 0.12
     - 0.25
     - ss_cold
     - extracted
   * - eye opening, PRBS7 at 1.25 Gb/s, 50 uA pk-pk on 50 uA, tt (mV)
     - at least 35
     - 97.56
     - 97.56
     - 97.56
     - tt
     - extracted
   * - eye opening, every corner (mV)
     - at least 25
     - 82.73
     - 97.56
     - 82.73
     - ss_cold
     - extracted
   * - model bandwidth (MHz)
     - at least 700
     - 1398
     - 1398
     - 1398
     - tt
     - model
   * - model bandwidth against the channel's (%)
     - at most 10
     - 4.08
     - 4.08
     - 4.08
     - tt
     - model and extracted
   * - bandwidth, stretch row (MHz)
     - at least 900
     - 1133
     - 1343
     - 1133
     - ff_hot
     - extracted
   * - dynamic range, stretch row (dB)
     - at least 36
     - 37.04
     - 38.66
     - 37.04
     - ss_cold
     - extracted
   * - power-down supply current, en at vss (uA)
     - at most 20
     - 0.022
     - 0.133
     - 0.396
     - ff_hot
     - extracted
   * - V(in) at 1 mA, en at vss (V)
     - at most 1.0
     - 0.329
     - 0.465
     - 0.707
     - ss_hot
     - extracted
   * - wake-up, en rising or supply ramp, 0 and 500 uA (us)
     - at most 300
     - 52.6
     - 69.8
     - 95.5
     - ss_cold
     - extracted
   * - rssi above its dark reading against I/10, 30 samples a corner (%)
     - at most 10
     - 0.05
     - 2.53 (largest of 30)
     - 3.26
     - ff_cold, sample 3
     - extracted

The specification asks for the offset on the schematic. The offset bench, like
every channel bench, simulates the extracted blocks, so the figure above
includes the drawn blocks' capacitances. The offset at zero photocurrent is
recorded in the operating-point document, section 5, and at the crossing
corners in the crossings document.

6. Transimpedance and noise
===========================

The differential transimpedance at the five corners is shown below, from the
ac bench of the CI run (``make plots``). The transimpedance is 64.4 to 67.6
dBohm and the bandwidth 1135 to 1584 MHz.

.. image:: transimpedance.png

The input-referred noise density at the five corners is shown below, from the
noise bench of the same run. The density is about 24 pA/rtHz in the band,
with flicker noise below about 30 MHz and a rise toward 1 GHz.

.. image:: noise.png

The eye at tt on transistors and on the model (section 15) is shown below,
PRBS7 at 1.25 Gb/s with 50 uA pk-pk on 50 uA average. The transistor eye is
from the eye bench of the CI run and opens 97.6 mV. The model eye, without
noise, opens 99.0 mV.

.. image:: eye.png

7. DC cancellation loop
=======================

The loop's low-frequency cutoff and phase margin, the worst of 0 and 500 uA
average photocurrent, are given below for each corner, from the loop bench of
the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cutoff (kHz)
     - Phase margin (deg)
   * - tt
     - 18.96
     - 78.29
   * - ss_cold
     - 12.71
     - 81.14
   * - ss_hot
     - 13.31
     - 78.05
   * - ff_cold
     - 28.36
     - 78.47
   * - ff_hot
     - 21.90
     - 78.30

A step of average photocurrent from 0 to 500 uA (1 ns edge, at 1 us) was run
on the transistors by ``make recovery`` (benches/recovery.sp, 300 us). The
table gives the time after the step until the differential output stays
within 10 mV of its final value, the peak excursion, the final residual and
the integrator output vctl at the end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery (us)
     - Peak excursion (mV)
     - Final residual (mV)
     - vctl at the end (V)
   * - tt
     - 93.1
     - 705
     - -0.08
     - 1.266
   * - ss_cold
     - 129.0
     - 559
     - -0.09
     - 1.283
   * - ss_hot
     - 145.0
     - 720
     - -0.09
     - 1.353
   * - ff_cold
     - 55.7
     - 624
     - -0.08
     - 1.193
   * - ff_hot
     - 70.1
     - 806
     - -0.08
     - 1.246

Recovery is set by the integrator's slew, not by the loop's small-signal
cutoff. Its 100 nA tail charges 20 pF at about 5 mV/us, and vctl must move
about 0.42 V to sink the 500 uA. The wake-up boost of section 12 has ended by
then, so it does not shorten the recovery. A link that steps its average
power must allow up to 150 us for the loop to recover.

8. Overload
===========

PRBS7 at 1.25 Gb/s of 1 mA pk-pk on 500 uA average (the photocurrent swings
from 0 to 1 mA) was run on the transistors by ``make overload``
(benches/overload.sp, 310 ns from the operating point at 500 uA). The table
gives the eye opening, the differential output swing, the mean output over
the last pattern and the range of vctl.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye (mV)
     - Swing pk-pk (mV)
     - Mean output (mV)
     - vctl (V)
   * - tt
     - 1152
     - 1258
     - 120
     - 1.251 to 1.276
   * - ss_cold
     - 783
     - 992
     - 123
     - 1.272 to 1.292
   * - ss_hot
     - 1077
     - 1329
     - 146
     - 1.337 to 1.369
   * - ff_cold
     - 1048
     - 1132
     - 82
     - 1.181 to 1.200
   * - ff_hot
     - 1357
     - 1451
     - 115
     - 1.228 to 1.256

The output limits and the eye stays open at every corner. vctl stays at least
0.15 V from both rails, so the loop keeps its range. The limited output is
not symmetric, so the mean output is 82 to 146 mV and the loop is still
moving at the end of the run (about 1 mV of vctl per 100 ns at tt). The
settled state of this pattern was not simulated.

9. Supply rejection
===================

A 10 mV AC signal on vdd was run by the supply bench (``make blocks``, in the
CI run) with the photodiode returned to vdd. The table gives the differential
output it makes, the rejection (10 mV over that output), and the
input-referred ripple (the output over the transimpedance).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output at 1 MHz (uV)
     - Rejection at 1 MHz (dB)
     - Input-referred at 1 MHz (uA)
     - Output at 100 MHz (uV)
     - Rejection at 100 MHz (dB)
     - Input-referred at 100 MHz (uA)
   * - tt
     - 53
     - 45.5
     - 0.027
     - 188
     - 34.5
     - 0.095
   * - ss_cold
     - 88
     - 41.1
     - 0.053
     - 316
     - 30.0
     - 0.188
   * - ss_hot
     - 50
     - 46.1
     - 0.021
     - 447
     - 27.0
     - 0.183
   * - ff_cold
     - 100
     - 40.0
     - 0.058
     - 78
     - 42.2
     - 0.046
   * - ff_hot
     - 96
     - 40.3
     - 0.052
     - 92
     - 40.7
     - 0.050

The worst input-referred ripple, 0.19 uA for 10 mV, is a fifth of the
channel's own rms input noise.

10. Output common mode
======================

The output common mode, (outp + outn)/2 at zero photocurrent, is printed by
the ac bench of the CI run. It is set by the followers' gate-source drop below
the post-amplifier's output, so the receiver must accept 0.42 to 0.72 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - output common mode (V)
     - 0.563
     - 0.489
     - 0.423
     - 0.724
     - 0.631

11. Bias
========

The bias is a reference core (cells/bias.spice), one a die, and a slice
(cells/slice.spice), one a channel. The core holds the beta multiplier
(6 uA a branch at tt, ratio 4), the Vgs/R reference and its copy onto the
diode nv, and the start-up. It gives four gate lines: n2 and pv for PMOS
copies, n1 and nv for NMOS copies. The slice copies them into the channel's
currents, each the sum of a beta-multiplier part and a Vgs/R part, so that
it stays flat over the corners where it must. No bias voltage leaves the core
or the slice: the frontend makes vb3 and vbp beside M3 and XMB from the
currents ifr and ibp.

The table gives the slice's outputs with their receivers and their range over
the five corners, from bias_start (the core with one slice, ``make blocks`` in
the CI run).

.. list-table::
   :header-rows: 1

   * - Output
     - Receiver
     - Make-up
     - tt (uA)
     - Range (uA)
   * - ifr
     - frontend vb3 diode (two M3 units)
     - 24% beta, 76% Vgs/R
     - 51.4
     - 47.8 to 57.3
   * - ibp
     - frontend vbp diode (three XMB fingers)
     - two thirds beta, one third Vgs/R
     - 5.9
     - 4.6 to 7.6
   * - ibpa
     - post-amplifier reference
     - beta alone, so gm follows 1/R of the loads
     - 98.2
     - 69.8 to 134.7
   * - ibbuf
     - buffer reference
     - 24% beta, 76% Vgs/R
     - 103.0
     - 95.7 to 114.7
   * - ibloop
     - DC loop reference
     - 24% beta, 76% Vgs/R
     - 20.6
     - 19.1 to 23.0

Every copy in the slice has a series switch in its source, opened by the
channel's enable line. The PMOS switches are as wide as their copies, and the
core's PMOS on n2 and pv carry switches of the same size, so the switch drops
cancel in the ratio. The core's NMOS diodes carry none, and the slice's NMOS
copies take switches four times their width instead. Every switch is
0.35 um long, because minimum-length switches leaked 19 uA from a running
core at ff_hot.

The start-up injects into n2 while su is high. su is released by the
Vgs/R copy diode nv, and a 128 fF MIM carries su up with a supply ramp. The
core's line run is high once su is released and en is high. The slice forms
the channel's enable line as en and run. With en driven as section 3 gives,
nv conducts only once both references run, so a channel whose core is off or
not yet running is held in power-down whatever its en says.
The start-up row gives 0.25 us worst (ss_cold) after a 1 us and a 100 us
ramp, and the planted fault bias_startup_dead, which wires the injector's
switch to the inverted enable, is caught at every corner.

12. Power-down and wake-up
==========================

en low turns the channel off. The core stops, its gate lines go to their off
rails and run goes low. The slice opens every series switch, and its enable
line pulls vbp to vdd, ifr and vb3 to vss, and holds g1 and g1r at vss in the
frontend, and in the DC loop holds ib and the integrator's o1 at vss and pt
at vdd and pulls vctl and vsink up. The signal sink then clamps in near vss
while light falls on the photodiode. No switch sits in the signal path, and
gst is not pulled up, since inr carries no photocurrent. The pull-ups follow
the enable line, so the sink also clamps after a supply ramp with en high
until the core runs.

The table gives the rows of signoff/modes.toml at each corner from the CI run.
The power-down bench ramps the supply from zero with en at vss, so no node set
picks the state, and its photodiode fixture carries a junction diode to vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, en at vss (uA)
     - V(in) at 1 mA, en at vss (V)
     - Wake-up (us)
   * - tt
     - 0.133
     - 0.465
     - 69.8
   * - ss_cold
     - 0.022
     - 0.478
     - 95.5
   * - ss_hot
     - 0.185
     - 0.707
     - 81.6
   * - ff_cold
     - 0.051
     - 0.329
     - 56.9
   * - ff_hot
     - 0.396
     - 0.441
     - 52.6
   * - limit
     - 20 or less
     - 1.0 or less
     - 300 or less

Wake-up is the time until V(outp) - V(outn) stays within 10 mV of its final
value, the worst of four cases: en rising and a supply ramp with en high, each
at 0 and 500 uA. The bias and the enable line are up within 0.26 us of
en. The rest is the DC loop: vctl starts at vdd and must come down to its
operating level. The integrator's 100 nA tail alone took 240 to 440 us, so
four more tail units run until a timer (a 2.45 pF MIM charged by a long copy
of the tail's bias) opens their switch 95 to 160 us after en. The table gives
each case.

.. list-table::
   :header-rows: 1

   * - Corner
     - en rising, 0 uA (us)
     - en rising, 500 uA (us)
     - supply ramp, 0 uA (us)
     - supply ramp, 500 uA (us)
   * - tt
     - 69.8
     - 50.5
     - 39.1
     - 18.2
   * - ss_cold
     - 95.5
     - 69.1
     - 74.7
     - 41.6
   * - ss_hot
     - 81.6
     - 52.8
     - 22.7
     - 19.9
   * - ff_cold
     - 56.5
     - 46.3
     - 56.9
     - 25.8
   * - ff_hot
     - 52.6
     - 38.6
     - 18.3
     - 10.2

A supply ramp faster than the 10 us of the bench leaves in above 1 V for a
few microseconds. In a scratch run with a 1 us ramp and light on in (not a bench
of the project), in stayed above 1 V for up to 4 us at ss_hot, until the core
ran and the clamp took hold, and wider pull-ups did not shorten it.

The planted fault dcloop_pullup_polarity wires the gates of both pull-ups to
the DC loop's inverted enable, so that they are off in power-down. The
input-clamp row fails on it at every corner. Reversing the vsink pull-up
alone is not caught, because the vctl pull-up still lifts vsink through the
filter resistor.

The channel's own en and the core's en are one pin in camtia. The four-channel
array will give each its own, and the slice_off bench (``make blocks``) runs
both cases that it adds, on the blocks wired as in camtia with separate
enables and supplies. The table gives them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel off, core running: channel current (uA)
     - Core off, channel en high, 1 mA: V(in) (V)
     - Core off: enable line (V)
   * - tt
     - 0.18
     - 0.465
     - 3.5e-07
   * - ss_cold
     - 0.04
     - 0.478
     - 1.8e-09
   * - ss_hot
     - 0.25
     - 0.707
     - 1.2e-06
   * - ff_cold
     - 0.07
     - 0.329
     - 4.6e-08
   * - ff_hot
     - 0.47
     - 0.441
     - 6.4e-05

13. Signal strength
===================

rssi sources one tenth of the average photocurrent, above its reading in the
dark, into a load to vss, for the link's receive-power monitor. Two units of
the signal sink's ten (1:5) and a smaller copy of the standing sink, each
degenerated like its sink, feed a 2:1 PMOS difference mirror, whose output is
rssi. A small amplifier drives the mirror's gate so that the signal copy's
drain sits at inr, the level of the sink's own drain, at every corner. The
standing copy is 0.7 of the signal copy's ratio, so the dark reading stays
positive whatever the loop's offset current (about plus or minus 19 uA of
sink current at tt), and the mirror never clips. A PMOS switch in the
mirror's source opens with the enable line, so rssi and its copies draw
nothing in power-down.

The table gives the error of rssi(I) - rssi(0) against I/10 into 10 kohm, the
worst of 50, 200 and 500 uA over 30 mismatch samples at each corner, with the
range of the dark reading, from the rssi bench of the CI run (limit 10%).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error (%)
     - Sample
     - Dark reading (uA)
   * - tt
     - 2.53
     - 3
     - 1.60 to 5.47
   * - ss_cold
     - 2.75
     - 3
     - 1.49 to 5.54
   * - ss_hot
     - 2.02
     - 3
     - 1.57 to 4.95
   * - ff_cold
     - 3.26
     - 3
     - 1.70 to 6.28
   * - ff_hot
     - 2.60
     - 3
     - 1.73 to 5.91

The curves below give the mean rssi over the 30 samples against average
photocurrent at each corner, with every sample's dark reading as a dot, drawn
by ``make rssi-plot`` from the same run. rssi reaches about 0.54 V at 500 uA
into 10 kohm, inside its compliance of 0 to 1.0 V.

.. image:: rssi.png

14. Layout
==========

The input RGC with its replica (cell frontend), the post-amplifier and the
buffer are drawn in Magic by layout/frontend.tcl, postamp.tcl and buffer.tcl,
from the kit's device generators with hand-placed wires. Every matched pair
is two equal halves placed common-centroid, as a cross-quad or an A B B A
row, with a shorted dummy at each end, and every script prints a centroid
offset of 0.000 um in x and y for each of its pairs. M4 and M4r sit in four
isolated p-wells in deep n-well with their bodies on outs and outr, and the
post-amplifier's first pair in one with its body on s1, each ring tied to
vdd. Every wire and via that carries DC current is sized from the kit's
current densities at the current of the worst corner, which each script
writes beside the width, with the resistance and the drop at ff_hot of every
supply path. Those drops reach about 10 mV in the frontend, 7.9 mV in the
post-amplifier and 8.9 mV in the buffer from a port to the farthest device,
against 1 mV a strap in the layout rules, and no capacitance-only extraction
shows them. They stay open until the blocks are repaired. The frontend also
holds its local references: the vb3 diode pair on the diagonal of the M3
quad with its sources on the M3 halves' own vss lines, the vbp diode beside
an XMB half on that half's own vdd line, the vb3 filter and the vbp MIM, and
the power-down devices, with the g1 and g1r holds as a mirrored pair at the
ends of the R1 row. The DC loop, the bias core and the slice are schematics.

The figures below come from ``signoff run`` on signoff/frontend.toml,
postamp.toml and buffer.toml in the CI run, each of which ended in SIGNOFF
PASS. DRC is clean in Magic's full rules and in the KLayout deck, and the
block rows are met on Magic's extracted netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - frontend
     - postamp
     - buffer
   * - area (um2)
     - 19335
     - 7920
     - 2380
   * - LVS
     - 39 devices and 9 ports match
     - 16 devices and 7 ports match
     - 5 devices and 7 ports match
   * - extracted wiring capacitance (fF)
     - 1668
     - 1236
     - 185
   * - block row and limit
     - frontend_ac.bw_mhz, at least 1000 MHz
     - postamp_ac.bw_mhz, at least 1400 MHz
     - buffer_ac.bw_mhz, at least 4000 MHz
   * - block row, worst (corner) and range
     - 1416 MHz (ss_hot), 1416 to 1999 MHz
     - 1474 MHz (ff_hot), 1474 to 1675 MHz
     - 6714 MHz (ss_hot), 6714 to 11593 MHz
   * - wells (scripts/wells.py)
     - every node of 21 reaches a device or a port
     - every node of 14 reaches a device or a port
     - every node of 7 reaches a device or a port
   * - planted fault
     - layout_no_deep_nwell, caught by LVS
     - none
     - none

The wiring capacitance of the nets that set the bandwidth is given below, the
sum of every extracted capacitor on the net (scripts/netcap.py on the
netlists of the same run). Signal and replica nets agree within 3.3%. inr
also carries the dummy photodiode's own plate, whose parasitics came to
10.5 fF in a scratch extraction of the plate alone on an earlier drawing (not
a make target), so inr without them is about 72.4 fF, 2.1% above in. The
column before gives the frontend as drawn before its local references and
holds were added.

.. list-table::
   :header-rows: 1

   * - Block
     - Net pair
     - Capacitance (fF)
     - Mismatch (%)
     - Before the references (fF)
     - First drawn frontend (fF)
   * - frontend
     - in, inr
     - 70.9, 82.9
     - 16.94 (2.1 without the dummy's plate)
     - 70.1, 82.4
     - 97.4, 124.2
   * - frontend
     - outs, outr
     - 67.8, 67.7
     - 0.24
     - 67.8, 67.6
     - 95.9, 95.9
   * - frontend
     - g1, g1r
     - 124.6, 124.8
     - 0.19
     - 122.0, 122.6
     - 142.1, 142.2
   * - frontend
     - g4, g4r
     - 32.5, 31.5
     - 3.28
     - 32.2, 31.2
     - 51.3, 51.5
   * - postamp
     - inp, inn
     - 29.5, 30.2
     - 2.32
     - 29.5, 30.2
     - not drawn then
   * - postamp
     - o1n, o1p
     - 32.1, 32.3
     - 0.75
     - 32.1, 32.3
     - not drawn then
   * - postamp
     - outp, outn
     - 17.6, 17.5
     - 0.42
     - 17.6, 17.5
     - not drawn then
   * - buffer
     - inp, inn
     - 15.6, 15.6
     - 0.09
     - 15.6, 15.6
     - not drawn then
   * - buffer
     - outp, outn
     - 49.7, 49.8
     - 0.18
     - 49.7, 49.8
     - not drawn then

The last column gives the first drawn frontend (tree c0f7d69), whose mirrored
pairs reached tracks run to the cell's edges. Of the frontend's outs, 33.1 fF
is now the p-well to deep n-well junction of M4's wells, which Magic extracts
as a capacitor to vdd. The ports of the drawn blocks are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Function
   * - frontend
     - vdd, vss
     - supplies; vdd also ties the deep n-well rings
   * - frontend
     - in, inr
     - signal and replica inputs (the replica's 200 fF dummy is inside)
   * - frontend
     - outs, outr
     - signal and replica outputs to the post-amplifier
   * - frontend
     - ifr, ibp
     - currents from the slice into the local vb3 and vbp diodes
   * - frontend
     - en
     - the channel's enable line from the slice
   * - postamp
     - inp, inn, outp, outn
     - differential input from outs and outr, output to the buffer
   * - postamp, buffer
     - ib
     - bias current from the slice, into the reference diode
   * - buffer
     - inp, inn, outp, outn
     - follower inputs, and the channel outputs into 150 fF each

The picture below shows the three drawn blocks at one scale, made by ``make
doc/layout.png`` from the layouts of the same tree.

.. image:: layout.png

15. Behavioural model
=====================

model/camtia.va is a Verilog-A model of the whole channel, compiled by
OpenVAF into build/camtia.osdi by ``make build``. Its pins are those of
section 3, and its input takes a bare current source, because the photodiode
capacitance is part of the input pole pair. In the small signal the
differential output is

    v = i H_hp(s) a_in/(1 + s/(q_in w_in) + s^2/w_in^2) Z(s) a_pa/(1 + s/(q_pa w_pa) + s^2/w_pa^2) a_buf/(1 + s/w_buf)

with the DC loop as a first-order high-pass H_hp at f_hp and the load Z(s) as
the active inductor (R + sL)/(1 + s tau) in parallel with C. The frontend's
static curve i (1 + k2 i + k3 i^2) and the post-amplifier's limit
v_sat tanh(v/v_sat) are the compression. The input noise density is
i_white^2 + i_rise^2 (f/1 GHz)^2, and the post-amplifier adds a white input
noise e_pa.

The bench model (scripts/model.py, in signoff/camtia.toml) runs the block
decks frontend_ac, postamp_ac, buffer_ac and dcloop_ac and the channel's ac
deck on the same netlist at its corner, and fits every parameter from them.
The load is fitted to the impedance measured at outs (M4 with M5, with M1's
drain and the post-amplifier input across it), and the input pole pair to the
frontend's transfer over that fitted load. The static curves come from DC
sweeps of the frontend and the post-amplifier, the noise from the frontend's
noise density above 100 MHz and the post-amplifier's, and f_hp from the
integrator's unity-gain frequency, the sink's gm and the model's
transimpedance. The bench fails when the compiled model's bandwidth departs
by more than 1% from that of its equations. The parameters fitted at tt in
the CI run are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - From
   * - a_in, f0_in, q_in
     - 0.998, 2182 MHz, 0.721
     - frontend_ac, transfer over the fitted load
   * - R, L, tau, C of the load
     - 232.1 ohm, 2.54 nH, 36.5 ps, 347 fF
     - frontend_ac, impedance at outs
   * - k2, k3 of the frontend curve
     - 0.544 /mA, 0.684 /mA^2
     - frontend_ac, DC sweep of +-300 uA
   * - a_pa, f0_pa, q_pa
     - 9.98, 2358 MHz, 0.858
     - postamp_ac, gain from the pins
   * - v_sat
     - 0.740 V
     - postamp_ac, DC sweep
   * - a_buf, f_buf
     - 0.849, 9007 MHz
     - buffer_ac
   * - f_hp
     - 21.0 kHz
     - dcloop_ac
   * - i_white, i_rise, e_pa
     - 23.9 pA/rtHz, 14.3 pA/rtHz, 2.68 nV/rtHz
     - frontend_ac and postamp_ac noise

The model's fitted zero lies above its pole at tt (L/R of 11 ps against tau
of 36 ps), so the load of this design is not inductive in the band. M5 is wider
than a peaking design would use, to hold the peaking at ss_cold.

The model bench was run at every corner by ``make model-corners``, although
its rows are judged at tt only. The table compares it with the channel on
the same netlist at each corner (the channel's noise is the noise row's).
The record stays within 10% at every corner, 7.9% worst at ss_cold. The row
model_agreement is judged at tt, where it is met with 4.1%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel bandwidth (MHz)
     - Model bandwidth (MHz)
     - Error (%)
     - Channel noise (uA rms)
     - Model noise (uA rms)
   * - tt
     - 1343
     - 1398
     - 4.1
     - 0.911
     - 0.898
   * - ss_cold
     - 1378
     - 1486
     - 7.9
     - 0.867
     - 0.869
   * - ss_hot
     - 1216
     - 1271
     - 4.5
     - 0.956
     - 0.947
   * - ff_cold
     - 1586
     - 1619
     - 2.1
     - 0.874
     - 0.857
   * - ff_hot
     - 1133
     - 1158
     - 2.2
     - 0.968
     - 0.947

Its peaking is under 0.01 dB at every corner, while the channel's reaches
0.86 dB at ss_cold, the corner of the largest bandwidth error (7.9%).

``make eye-model`` runs the eye of the eye bench on the model fitted at tt,
once without noise and once with the model's input noise (0.898 uA rms) added
as a PWL of Gaussian samples every 0.5 ns, seed 7. The eye opens 97.9 mV
without noise, against 97.6 mV on the transistors, and 91.4 mV with noise.

``make linearity-model`` sweeps THD at 100 MHz on 300 uA average against the
input amplitude, on the model fitted at tt. The table compares it with the dr
bench of the CI run on the transistors at tt.

.. list-table::
   :header-rows: 1

   * - Input (uA pk-pk)
     - 100
     - 200
     - 300
     - 450
     - 600
   * - THD, transistors (%)
     - 1.38
     - 2.73
     - 4.00
     - 5.67
     - 7.09
   * - THD, model (%)
     - 1.33
     - 2.58
     - 3.70
     - 5.23
     - 6.91

THD reaches 3% at 236 uA pk-pk on the model, which gives a dynamic range of
39.4 dB against the model's 0.898 uA of noise. The transistors give 38.7 dB
at tt. The frontend curve was fitted over +-300 uA, so the model is valid up
to 600 uA pk-pk.

.. image:: thd.png

16. Sign-off status
===================

In the CI run, ``signoff run`` ended in SIGNOFF PASS on every configuration:
camtia.toml, with the planted faults bias_startup_dead and
postamp_second_pair_width caught; modes.toml, with the planted fault
dcloop_pullup_polarity caught by the input-clamp row; and frontend.toml,
postamp.toml and buffer.toml. CI took 16 min 1 s. signoff/pending holds the
items below, none of which is a row of a configuration that exists.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - wells
     - signoff passes a deep n-well whose ring is not wired; scripts/wells.py
       stands in and runs in ``make check`` on every drawn block
   * - dcloop-drawn
     - the DC loop is not drawn, so its configuration and row dcloop_margin
       do not exist yet
   * - bias-drawn
     - the bias core is not drawn, so its configuration and row bias_startup
       do not exist yet
   * - slice-drawn
     - the slice is not drawn, so its configuration and row slice_copies do
       not exist yet
   * - layout-repairs
     - the supply drops of the drawn blocks, the Kelvin connection of the
       post-amplifier's and buffer's reference diodes, the post-amplifier's
       vdd label, the well check's test of the ring's net, the ring ties and
       the post-amplifier's via3 arrays are not repaired yet
   * - macro
     - the channel macro is not drawn, so its configuration and row
       channel_function do not exist yet
   * - array
     - the four-channel array with shared bias is not built
