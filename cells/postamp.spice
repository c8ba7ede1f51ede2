* ------------------------------------------------------------------------------
* postamp.spice  two-stage resistor-loaded post-amplifier
* ------------------------------------------------------------------------------
* Junction areas assume shared diffusion: 0.29 um end strips, 0.28 um between
* fingers, drain on the inner strips.

.subckt postamp vdd vss inp inn outp outn ib

* ---------------------------------------------------------------- bias
* ib is beta-multiplier current, so gm follows 1/R of the loads. The
* reference runs below 1 uA per square so that the first-stage tail stays
* saturated at ss_cold.
xmd     ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=80   l=0.5  nf=16  ad=11.2  as=12.7  pd=84.48  ps=95.04

* ---------------------------------------------------------------- first stage
* tail, 13.5 times the reference, 1.24 mA at tt (its Vds is below the diode's)
xmt1    s1    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1080 l=0.5  nf=216 ad=151.2 as=152.7 pd=1140   ps=1151
* Input pair in one isolated p-well (deep n-well) with the body on the source.
* It sets the post-amplifier's noise, so it carries most of the current and
* has no degeneration. Minimum L gives the most current per um of gate at
* the 0.87 V input common mode of ss_cold and the least capacitance.
xm1a    d1a   inp   s1    s1    sky130_fd_pr__nfet_01v8 w=240  l=0.15 nf=48  ad=33.6  as=35.1  pd=253.4  ps=264
xm1b    d1b   inn   s1    s1    sky130_fd_pr__nfet_01v8 w=240  l=0.15 nf=48  ad=33.6  as=35.1  pd=253.4  ps=264
* Cascodes with the gate on vdd take Cgd of the pair out of the Miller path
* and hold the pair at 0.6 V or more of Vds, where drain-induced barrier
* lowering adds to the tail headroom.
xmc1a   o1n   vdd   d1a   vss   sky130_fd_pr__nfet_01v8 w=60   l=0.15 nf=12  ad=8.4   as=9.9   pd=63.36  ps=73.96
xmc1b   o1p   vdd   d1b   vss   sky130_fd_pr__nfet_01v8 w=60   l=0.15 nf=12  ad=8.4   as=9.9   pd=63.36  ps=73.96
* Loads, 515 ohm, as high as the second pair's tail headroom allows. Each is
* drawn as two 1.41 um strips side by side (A B B A), written as one resistor
* of their summed width, which LVS merges to.
xrl1a   vdd   o1n   vss         sky130_fd_pr__res_high_po w=2.82 l=3.3
xrl1b   vdd   o1p   vss         sky130_fd_pr__res_high_po w=2.82 l=3.3

* ---------------------------------------------------------------- second stage
* split tails, 0.75 mA each
xmt2a   s2a   ib    vss   vss   sky130_fd_pr__nfet_01v8 w=600  l=0.5  nf=120 ad=84    as=85.5  pd=633.6  ps=644.2
xmt2b   s2b   ib    vss   vss   sky130_fd_pr__nfet_01v8 w=600  l=0.5  nf=120 ad=84    as=85.5  pd=633.6  ps=644.2
* pair crossed so that outp follows inp
xm2a    outp  o1n   s2a   vss   sky130_fd_pr__nfet_01v8 w=44   l=0.15 nf=8   ad=6.16  as=7.81  pd=46.24  ps=57.84
xm2b    outn  o1p   s2b   vss   sky130_fd_pr__nfet_01v8 w=44   l=0.15 nf=8   ad=6.16  as=7.81  pd=46.24  ps=57.84
* degeneration, 215 ohm, sets the channel gain
xrs2    s2a   s2b   vss         sky130_fd_pr__res_high_po w=5.73 l=2.5
* source peaking, 0.34 pF
xcs2    s2a   s2b               sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* loads, 490 ohm, 0.37 V drop for the follower headroom, drawn like the first
xrl2a   vdd   outp  vss         sky130_fd_pr__res_high_po w=2.82 l=3.07
xrl2b   vdd   outn  vss         sky130_fd_pr__res_high_po w=2.82 l=3.07

.ends
