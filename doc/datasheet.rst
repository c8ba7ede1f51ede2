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
inputs. A beta-multiplier bias with start-up feeds every block. The input RGC
with its replica, the post-amplifier and the buffer are drawn and extracted.

Unless a section says otherwise, every figure below comes from one run of
``.ci/run`` on a clean clone of tree 523e6a2 on 2026-12-21, and from the
records made after it in the same clone by ``make crossings model-corners
recovery overload plots`` (plots also makes ``make eye-model`` and ``make
linearity-model``). The channel benches of that run simulate the extracted
frontend, post-amplifier and buffer (Magic's capacitances, fingers joined by
scripts/fingers.py) with the DC loop and the bias as schematics.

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
                [bias: beta multiplier, Vgs/R, start-up] -> every block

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

The table gives every row of the specification with its limit, the least
figure over the corners, the typical (tt) figure, and the worst figure (the
one nearest its limit) with its corner. The figures are those of
build/signoff/camtia/spec/values.csv of the CI run. In the column From,
"extracted" means the extracted frontend, post-amplifier and buffer with the
DC loop and the bias as schematics, and "model" the Verilog-A model of
section 12. signoff's own table marks every row "met on the schematic",
because the DC loop and the bias have no layout yet.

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
     - 64.35
     - 65.85
     - 64.35
     - ss_cold
     - extracted
   * - -3 dB bandwidth (MHz)
     - at least 700
     - 1135
     - 1347
     - 1135
     - ff_hot
     - extracted
   * - in-band peaking (dB)
     - at most 1.5
     - 0.000
     - 0.113
     - 0.859
     - ss_cold
     - extracted
   * - input noise, 1 MHz to 1 GHz (uA rms)
     - at most 1.2
     - 0.869
     - 0.911
     - 0.967
     - ff_hot
     - extracted
   * - THD, 100 uA pk-pk on 300 uA at 100 MHz (%)
     - at most 3
     - 1.07
     - 1.38
     - 1.73
     - ss_cold
     - extracted
   * - output offset at 500 uA, 30 samples a corner (mV)
     - at most 30
     - 0.04
     - 4.37 (largest of 30)
     - 4.64
     - ss_cold, sample 18
     - extracted
   * - power at zero photocurrent (mW)
     - at most 21
     - 13.29
     - 13.29
     - 13.29
     - tt
     - extracted
   * - DC loop cutoff, 0 and 500 uA (kHz)
     - at most 100
     - 12.86
     - 19.23
     - 28.69
     - ff_cold
     - extracted
   * - DC loop phase margin, 0 and 500 uA (deg)
     - at least 60
     - 77.75
     - 78.13
     - 77.75
     - ss_hot
     - extracted
   * - bias start-up after the ramp (us)
     - at most 10
     - 0.58
     - 0.86
     - 1.13
     - ss_cold
     - extracted
   * - eye opening, PRBS7 at 1.25 Gb/s, 50 uA pk-pk on 50 uA, tt (mV)
     - at least 35
     - 97.57
     - 97.57
     - 97.57
     - tt
     - extracted
   * - eye opening, every corner (mV)
     - at least 25
     - 82.51
     - 97.57
     - 82.51
     - ss_cold
     - extracted
   * - model bandwidth (MHz)
     - at least 700
     - 1377
     - 1377
     - 1377
     - tt
     - model
   * - model bandwidth against the channel's (%)
     - at most 10
     - 2.20
     - 2.20
     - 2.20
     - tt
     - model and extracted
   * - bandwidth, stretch row (MHz)
     - at least 900
     - 1135
     - 1347
     - 1135
     - ff_hot
     - extracted
   * - dynamic range, stretch row (dB)
     - at least 36
     - 37.07
     - 38.66
     - 37.07
     - ss_cold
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

The eye at tt on transistors and on the model (section 12) is shown below,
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
     - 19.23
     - 78.13
   * - ss_cold
     - 12.86
     - 81.05
   * - ss_hot
     - 13.67
     - 77.75
   * - ff_cold
     - 28.69
     - 78.33
   * - ff_hot
     - 22.31
     - 78.02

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
     - 91.9
     - 705
     - -0.08
     - 1.255
   * - ss_cold
     - 127.0
     - 559
     - -0.09
     - 1.271
   * - ss_hot
     - 141.9
     - 720
     - -0.09
     - 1.335
   * - ff_cold
     - 55.2
     - 624
     - -0.08
     - 1.187
   * - ff_hot
     - 69.0
     - 808
     - -0.07
     - 1.238

Recovery is set by the integrator's slew, not by the loop's small-signal
cutoff. Its 100 nA tail charges 20 pF at about 5 mV/us, and vctl must move
about 0.41 V to sink the 500 uA. The output stays limited near 620 mV for
about 30 us at tt before it falls. A link that steps its average power must
allow up to 150 us for the loop to recover.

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
     - 1153
     - 1259
     - 120
     - 1.240 to 1.265
   * - ss_cold
     - 800
     - 992
     - 122
     - 1.260 to 1.281
   * - ss_hot
     - 1095
     - 1330
     - 144
     - 1.318 to 1.352
   * - ff_cold
     - 1049
     - 1132
     - 83
     - 1.175 to 1.195
   * - ff_hot
     - 1361
     - 1456
     - 115
     - 1.218 to 1.247

The output limits and the eye stays open at every corner. vctl stays at least
0.15 V from both rails, so the loop keeps its range. The limited output is
not symmetric, so the mean output is 83 to 144 mV and the loop is still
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
     - 84
     - 41.6
     - 0.043
     - 179
     - 34.9
     - 0.091
   * - ss_cold
     - 178
     - 35.0
     - 0.108
     - 317
     - 30.0
     - 0.189
   * - ss_hot
     - 98
     - 40.2
     - 0.041
     - 451
     - 26.9
     - 0.185
   * - ff_cold
     - 108
     - 39.3
     - 0.063
     - 53
     - 45.5
     - 0.031
   * - ff_hot
     - 83
     - 41.6
     - 0.045
     - 72
     - 42.9
     - 0.039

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
     - 0.562
     - 0.489
     - 0.423
     - 0.724
     - 0.630

11. Layout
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
writes beside the width. The DC loop and the bias are schematics.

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
     - 19 devices and 9 ports match
     - 16 devices and 7 ports match
     - 5 devices and 7 ports match
   * - extracted wiring capacitance (fF)
     - 1254
     - 1236
     - 185
   * - block row and limit
     - frontend_ac.bw_mhz, at least 1000 MHz
     - postamp_ac.bw_mhz, at least 1400 MHz
     - buffer_ac.bw_mhz, at least 4000 MHz
   * - block row, worst (corner) and range
     - 1377 MHz (ff_hot), 1377 to 1892 MHz
     - 1473 MHz (ff_hot), 1473 to 1675 MHz
     - 6714 MHz (ss_hot), 6714 to 11593 MHz
   * - wells (scripts/wells.py)
     - every node of 15 reaches a device or a port
     - every node of 14 reaches a device or a port
     - every node of 7 reaches a device or a port
   * - planted fault
     - layout_no_deep_nwell, caught by LVS
     - none
     - none

The wiring capacitance of the nets that set the bandwidth is given below, the
sum of every extracted capacitor on the net (scripts/netcap.py on the
netlists of the same run). Signal and replica nets agree within 3.2%. inr
also carries the dummy photodiode's own plate, whose parasitics came to
10.5 fF in a scratch extraction of the plate alone (not a make target), so
inr without them is 71.9 fF, 2.6% above in.

.. list-table::
   :header-rows: 1

   * - Block
     - Net pair
     - Capacitance (fF)
     - Mismatch (%)
     - First drawn frontend (fF)
   * - frontend
     - in, inr
     - 70.1, 82.4
     - 17.5 (2.6 without the dummy's plate)
     - 97.4, 124.2
   * - frontend
     - outs, outr
     - 67.8, 67.6
     - 0.25
     - 95.9, 95.9
   * - frontend
     - g1, g1r
     - 122.0, 122.6
     - 0.42
     - 142.1, 142.2
   * - frontend
     - g4, g4r
     - 32.2, 31.2
     - 3.19
     - 51.3, 51.5
   * - postamp
     - inp, inn
     - 29.5, 30.2
     - 2.32
     - not drawn then
   * - postamp
     - o1n, o1p
     - 32.1, 32.3
     - 0.75
     - not drawn then
   * - postamp
     - outp, outn
     - 17.6, 17.5
     - 0.42
     - not drawn then
   * - buffer
     - inp, inn
     - 15.6, 15.6
     - 0.09
     - not drawn then
   * - buffer
     - outp, outn
     - 49.7, 49.8
     - 0.18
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
     - vb3, vb5, vbp
     - gate lines of the M3 sinks, of the M5 gate resistors (vss) and of the
       booster sources XMB
   * - postamp
     - inp, inn, outp, outn
     - differential input from outs and outr, output to the buffer
   * - postamp, buffer
     - ib
     - bias current from the bias block, into the reference diode
   * - buffer
     - inp, inn, outp, outn
     - follower inputs, and the channel outputs into 150 fF each

The picture below shows the three drawn blocks at one scale, made by ``make
doc/layout.png``.

.. image:: layout.png

12. Behavioural model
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
     - 0.998, 2169 MHz, 0.717
     - frontend_ac, transfer over the fitted load
   * - R, L, tau, C of the load
     - 234.6 ohm, 2.56 nH, 36.8 ps, 348 fF
     - frontend_ac, impedance at outs
   * - k2, k3 of the frontend curve
     - 0.562 /mA, 0.730 /mA^2
     - frontend_ac, DC sweep of +-300 uA
   * - a_pa, f0_pa, q_pa
     - 9.99, 2359 MHz, 0.858
     - postamp_ac, gain from the pins
   * - v_sat
     - 0.740 V
     - postamp_ac, DC sweep
   * - a_buf, f_buf
     - 0.849, 9007 MHz
     - buffer_ac
   * - f_hp
     - 21.5 kHz
     - dcloop_ac
   * - i_white, i_rise, e_pa
     - 23.7 pA/rtHz, 14.5 pA/rtHz, 2.68 nV/rtHz
     - frontend_ac and postamp_ac noise

The model's fitted zero lies above its pole at tt (L/R of 11 ps against tau
of 37 ps), so the load of this design is not inductive in the band. M5 is wider
than a peaking design would use, to hold the peaking at ss_cold.

The model bench was run at every corner by ``make model-corners``, although
its rows are judged at tt only. The table compares it with the channel on
the same netlist at each corner (the channel's noise is the noise row's).
The record exceeds 10% at ss_cold (10.3%), so ``make model-corners`` ends
with an error there. The row model_agreement is judged at tt, where it is
met with 2.2%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel bandwidth (MHz)
     - Model bandwidth (MHz)
     - Error (%)
     - Channel noise (uA rms)
     - Model noise (uA rms)
   * - tt
     - 1347
     - 1377
     - 2.2
     - 0.911
     - 0.893
   * - ss_cold
     - 1384
     - 1526
     - 10.3
     - 0.869
     - 0.879
   * - ss_hot
     - 1222
     - 1311
     - 7.3
     - 0.956
     - 0.953
   * - ff_cold
     - 1584
     - 1522
     - 3.9
     - 0.873
     - 0.829
   * - ff_hot
     - 1135
     - 1079
     - 4.9
     - 0.967
     - 0.923

The model's transimpedance is within 0.5 dB of the channel's at every corner.
Its peaking is under 0.01 dB at every corner, while the channel's reaches
0.86 dB at ss_cold, the corner of the largest bandwidth error (10.3%).

``make eye-model`` runs the eye of the eye bench on the model fitted at tt,
once without noise and once with the model's input noise (0.893 uA rms) added
as a PWL of Gaussian samples every 0.5 ns, seed 7. The eye opens 99.0 mV
without noise, against 97.6 mV on the transistors, and 92.4 mV with noise.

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
     - 2.72
     - 3.99
     - 5.67
     - 7.08
   * - THD, model (%)
     - 1.38
     - 2.66
     - 3.79
     - 5.33
     - 7.02

THD reaches 3% at 229 uA pk-pk on the model, which gives a dynamic range of
39.2 dB against the model's 0.893 uA of noise. The transistors give 38.7 dB
at tt. The frontend curve was fitted over +-300 uA, so the model is valid up
to 600 uA pk-pk.

.. image:: thd.png

13. Sign-off status
===================

In the CI run, ``signoff run signoff/camtia.toml`` ended in SIGNOFF PASS, with
the planted faults bias_startup_dead and postamp_second_pair_width caught,
and ``signoff run`` on signoff/frontend.toml, postamp.toml and buffer.toml
each ended in SIGNOFF PASS. CI took 4 min 1 s. signoff/pending holds the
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
     - the bias is not drawn, so its configuration and row bias_startup do
       not exist yet
   * - modes
     - power-down (en) and signal strength (rssi) are not built, so
       signoff/modes.toml and its four rows do not exist yet
   * - array
     - the four-channel array with shared bias is not built
