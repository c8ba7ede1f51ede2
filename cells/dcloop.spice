* ------------------------------------------------------------------------------
* dcloop.spice  DC cancellation integrator and input sinks
* ------------------------------------------------------------------------------
* junction areas: diffusion 0.29 um at the ends, 0.28 um between fingers
.subckt dcloop vdd vss sensep sensen in inr ib en rssi

* ---------------------------------------------------------------- sink reference
* 1/6 replica of the standing sink, 20 uA from ib
xmrep   ib     ib     srep   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=3.08 ps=3.08
xrrep   srep   vss    vss         sky130_fd_pr__res_high_po w=0.69 l=25

* gate filter of the standing sink, 0.5 Mohm and 10 pF, 30 kHz
xrgs    ib     gst    vss         sky130_fd_pr__res_high_po w=0.35 l=525
xcgs    gst    vss                sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ---------------------------------------------------------------- sinks
* Standing sink on inr, 6 replicas, 120 uA. It needs no range, so it is
* degenerated with 2 kohm (0.25 V), where its noise is close to that of the
* resistors alone.
xmst    inr    gst    sst    vss  sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=6 ad=2.1 as=2.85 pd=1.68 ps=7.28
xrst0   sst    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=25
xrst1   sst    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=25
xrst2   sst    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=25
xrst3   sst    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=25
xrst4   sst    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=25
xrst5   sst    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=25

* Signal sink on in, 800 uA at ss_cold with in at 0.55 V. 250 ohm, close to
* the most that keeps 800 uA of range. Ten units of finger and resistor, so
* that the signal-strength copy is made of two of them.
xmsk    in     vsink  ssk    vss  sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10 ad=2.1 as=2.55 pd=2.8 ps=6.4
xrsk0   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk1   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk2   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk3   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk4   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk5   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk6   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk7   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk8   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsk9   ssk    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8

* ---------------------------------------------------------------- integrator bias
* 20 uA copy of the replica, then 20:1 and 10:1 steps down to 100 nA
xmcp    pb     ib     scp    vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=3.08 ps=3.08
xrcp    scp    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=25
xmpb    pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20 ad=2.8 as=3.1 pd=5.6 ps=8.2
xmpc    nb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmnb    nb     nb     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.4 as=1.7 pd=2.8 ps=5.4
xmnc    pt     nb     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmpt    pt     pt     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=1.58 ps=1.58

* ---------------------------------------------------------------- integrator
* 100 nA tail, 5 mV/us into 20 pF
xmtl    tail   pt     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=1.58 ps=1.58
* Weak inversion, bulk on the tail to keep the threshold low. At w*l of
* 8 um^2 the integrator's own offset (3.8 mV sigma on the extracted core)
* left samples above the 10 mV residual that voids a run, so the pair is
* 32 um^2. Its gate rides on the tail, and the channel bandwidth holds.
xmi1    o1a    sensen tail   tail sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=32.6 ps=32.6
xmi2    o1     sensep tail   tail sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=32.6 ps=32.6
* mirror load at the old W/L, four times the area
xml1    o1a    o1a    vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2    o1     o1a    vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage, 1 uA, gm2 about 20 gm1
xm6     vctl   o1     vss    vss  sky130_fd_pr__nfet_01v8 w=20 l=4 nf=20 ad=2.8 as=3.1 pd=5.6 ps=8.2
xm7     vctl   pt     vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=4 nf=10 ad=1.4 as=1.7 pd=2.8 ps=5.4
* Miller capacitor, 20 pF
xcm     o1     vctl               sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ---------------------------------------------------------------- vctl filter
* 80 kohm and 2 pF plus the sink gate, about 800 kHz
xrf     vctl   vsink  vss         sky130_fd_pr__res_high_po w=0.69 l=170
xcf     vsink  vss                sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---------------------------------------------------------------- signal strength
* rssi sources the signal copy less the standing copy. The standing copy is
* 0.7 of the signal copy's ratio, so the dark reading stays positive whatever
* the loop's offset current, and the difference mirror never clips.
* Two units of the sink at 1:5, the 2:1 mirror below making 1:10. One unit's
* threshold mismatch alone gave 1.3% sigma of gain at 50 uA.
xmsc    dif    vsink  ssc    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.42 as=0.87 pd=0.56 ps=4.16
xrsc0   ssc    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
xrsc1   ssc    vss    vss         sky130_fd_pr__res_high_po w=2.85 l=20.8
* standing copy, 0.84 of a standing unit at its current density
xmtc    pst    gst    stc    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xrtc    stc    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=30
* standing copy turned round into dif
xmpt1   pst    pst    ps     vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xmpt2   dif    pst    ps     vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
* Difference mirror, 2:1. Its gate is driven by the amplifier below, not by
* its drain, so dif is free of the pfet threshold. L of 4 um and 240 um^2
* per unit hold the gain to 0.5% sigma, and Vsg stays under 1.5 V at 110 uA
* at ss_cold.
xmpd1   dif    gd     ps     vdd  sky130_fd_pr__pfet_01v8 w=120 l=4 nf=12 ad=16.8 as=19.8 pd=3.36 ps=23.96
xmpd2   rssi   gd     ps     vdd  sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.4 as=11.4 pd=1.68 ps=22.28
* Amplifier holding dif at inr, so the signal copy sees the sink's own drain
* voltage at every corner. The sink sits near the edge of saturation, and a
* diode-connected mirror left dif 0.28 V below in at ss_cold and 0.42 V above
* it at ff_hot. inr takes only a gate, which the replica side can spare.
xmra    gd     inr    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb    ga     dif    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla    ga     ga     ps     vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb    gd     ga     ps     vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller compensation across xmpd1, 2 pF and 50 kohm. The loop crosses at
* 0.4 to 1 MHz with 97 deg or more of phase margin at the five corners.
xrz     gd     cz     vss         sky130_fd_pr__res_high_po w=0.35 l=52
xcc     cz     dif                sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* opens in power-down, where vsink is pulled up and the signal copy conducts
xsps    ps     enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.8 as=4.3 pd=1.12 ps=11.72

* ---------------------------------------------------------------- power-down
* en is the channel's enable line, high while the channel runs
xmep    enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen    enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Integrator off with o1 low, so that an offset cannot drive vctl down
* against the pull-ups. gst follows ib down through its filter and is not
* pulled up, since inr carries no photocurrent. Long holds on o1 and pt keep
* their leakage well below the 50 nA that the first stage runs on.
xmhib   ib     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmho1   o1     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhpt   pt     en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The signal sink clamps in with the bias off, in power-down and after a
* supply ramp until the core runs. w=2 lets vctl, with the 20 pF Miller
* capacitor, follow a 10 us ramp before the core starts near 1.2 V.
xmuc    vctl   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmus    vsink  en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wake-up boost. o1 starts at vss and vctl at vdd, so the 100 nA tail alone
* takes 240 to 440 us to bring the loop in. Four more tail units run until
* wk, charged by a long copy of pt (12 to 26 nA), turns xswb off 95 to 160 us
* after en. xswb is l=0.5, so that it leaks no current into a running tail,
* and the timer's MIM returns to vdd, so that wk follows supply ripple and
* xswb stays off in operation.
xmtb    tail   pt     sb     vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=0.56 as=0.86 pd=1.12 ps=3.72
xswb    sb     wk     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwk    wk     pt     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhwk   wk     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcwk    wk     vdd                sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* wire loads (estimated)
cw_in     in     vss  20f
cw_inr    inr    vss  20f
cw_vctl   vctl   vss  10f
.ends
