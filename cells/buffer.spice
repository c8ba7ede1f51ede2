* ------------------------------------------------------------------------------
* buffer.spice  source followers driving the receiver inputs
* ------------------------------------------------------------------------------
* Junction areas assume shared diffusion: 0.29 um end strips, 0.28 um between
* fingers, drain on the inner strips.

.subckt buffer vdd vss inp inn outp outn ib

* ---------------------------------------------------------------- bias
* ib reference
xmd     ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=10  l=0.5  nf=2   ad=1.4  as=2.9  pd=10.6 ps=21.2
* sinks, 1.5 mA each
xmsa    outp  ib    vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=0.5  nf=30  ad=21   as=22.5 pd=158  ps=169
xmsb    outn  ib    vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=0.5  nf=30  ad=21   as=22.5 pd=158  ps=169

* ---------------------------------------------------------------- followers
* wide enough to hold outp and outn above 0.3 V at ss_cold
xmfa    vdd   inp   outp  vss   sky130_fd_pr__nfet_01v8 w=56  l=0.15 nf=8   ad=7.84 as=9.94 pd=58.2 ps=72.8
xmfb    vdd   inn   outn  vss   sky130_fd_pr__nfet_01v8 w=56  l=0.15 nf=8   ad=7.84 as=9.94 pd=58.2 ps=72.8

* ---------------------------------------------------------------- wire loads (estimated)
cw_outp outp  vss   10f
cw_outn outn  vss   10f

.ends
