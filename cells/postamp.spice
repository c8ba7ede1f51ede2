* ------------------------------------------------------------------------------
* postamp.spice  two-stage degenerated resistor-loaded post-amplifier
* ------------------------------------------------------------------------------
* Junction areas assume shared diffusion: 0.29 um end strips, 0.28 um between
* fingers, drain on the inner strips.

.subckt postamp vdd vss inp inn outp outn ib

* ---------------------------------------------------------------- bias
* The reference runs below 1 uA per square so that the first-stage tails
* stay saturated at ss_cold with about 0.12 V across them.
xmd     ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=80  l=0.5  nf=16  ad=11.2 as=12.7 pd=84.5 ps=95.1

* ---------------------------------------------------------------- first stage
* split tails, 450 uA each
xmt1a   s1a   ib    vss   vss   sky130_fd_pr__nfet_01v8 w=360 l=0.5  nf=72  ad=50.4 as=51.9 pd=380  ps=391
xmt1b   s1b   ib    vss   vss   sky130_fd_pr__nfet_01v8 w=360 l=0.5  nf=72  ad=50.4 as=51.9 pd=380  ps=391
* Input pair in isolated p-wells (deep n-well) with the body on the source.
* The inputs sit near 0.88 V at ss_cold, and removing the body effect
* gives the tails about 25 mV more of Vds. Minimum L gives the most current
* per um of gate at that Vgs and the least capacitance.
xm1a    d1a   inp   s1a   s1a   sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32  ad=22.4 as=23.9 pd=169  ps=180
xm1b    d1b   inn   s1b   s1b   sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32  ad=22.4 as=23.9 pd=169  ps=180
* degeneration, 84 ohm
xrs1    s1a   s1b   vss         sky130_fd_pr__res_high_po w=5.73 l=0.2
* source peaking, 0.8 pF
xcs1    s1a   s1b               sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Cascodes with the gate on vdd take Cgd of the pair out of the Miller path
* and hold the pair at 0.6 V or more of Vds, where drain-induced barrier
* lowering adds to the source headroom.
xmc1a   o1n   vdd   d1a   vss   sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8   ad=5.6  as=7.1  pd=42.2 ps=52.8
xmc1b   o1p   vdd   d1b   vss   sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8   ad=5.6  as=7.1  pd=42.2 ps=52.8
* loads, 624 ohm
xrl1a   vdd   o1n   vss         sky130_fd_pr__res_high_po w=1.41 l=1.5
xrl1b   vdd   o1p   vss         sky130_fd_pr__res_high_po w=1.41 l=1.5

* ---------------------------------------------------------------- second stage
* split tails, 1.0 mA each
xmt2a   s2a   ib    vss   vss   sky130_fd_pr__nfet_01v8 w=800 l=0.5  nf=160 ad=112  as=113  pd=845  ps=855
xmt2b   s2b   ib    vss   vss   sky130_fd_pr__nfet_01v8 w=800 l=0.5  nf=160 ad=112  as=113  pd=845  ps=855
* pair crossed so that outp follows inp
xm2a    outp  o1n   s2a   vss   sky130_fd_pr__nfet_01v8 w=44  l=0.15 nf=8   ad=6.16 as=7.81 pd=46.2 ps=57.8
xm2b    outn  o1p   s2b   vss   sky130_fd_pr__nfet_01v8 w=44  l=0.15 nf=8   ad=6.16 as=7.81 pd=46.2 ps=57.8
* degeneration, 84 ohm
xrs2    s2a   s2b   vss         sky130_fd_pr__res_high_po w=5.73 l=0.2
* source peaking, 0.45 pF
xcs2    s2a   s2b               sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* loads, 370 ohm, 0.37 V drop for the follower headroom
xrl2a   vdd   outp  vss         sky130_fd_pr__res_high_po w=2.85 l=1.99
xrl2b   vdd   outn  vss         sky130_fd_pr__res_high_po w=2.85 l=1.99

* ---------------------------------------------------------------- wire loads (estimated)
cw_o1n  o1n   vss   5f
cw_o1p  o1p   vss   5f
cw_outp outp  vss   10f
cw_outn outn  vss   10f

.ends
