* ------------------------------------------------------------------------------
* buffer.spice  source followers driving the receiver inputs
* ------------------------------------------------------------------------------
* Junction areas assume shared diffusion: 0.29 um end strips, 0.28 um between
* fingers. Followers and sinks are drawn as two halves of nf/2 fingers, with
* drains on the odd strips, so a follower half ends in two source strips and
* a sink half in one source and one drain strip.

.subckt buffer vdd vss inp inn outp outn ib

* ---------------------------------------------------------------- bias
* ib reference
xmd     ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=10  l=0.5  nf=2   ad=1.4  as=2.9  pd=10.6 ps=21.2
* sinks, 1.5 mA each
xmsa    outp  ib    vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=0.5  nf=30  ad=22.5 as=22.5 pd=169  ps=169
xmsb    outn  ib    vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=0.5  nf=30  ad=22.5 as=22.5 pd=169  ps=169

* ---------------------------------------------------------------- followers
* wide enough to hold outp and outn above 0.3 V at ss_cold
xmfa    vdd   inp   outp  vss   sky130_fd_pr__nfet_01v8 w=56  l=0.15 nf=8   ad=7.84 as=12.04 pd=58.24 ps=87.44
xmfb    vdd   inn   outn  vss   sky130_fd_pr__nfet_01v8 w=56  l=0.15 nf=8   ad=7.84 as=12.04 pd=58.24 ps=87.44

.ends
