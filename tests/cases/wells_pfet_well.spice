* frontend, extracted by Magic, with a pfet's tap ring left unwired
.subckt frontend vdd vss g4 outs
X0 g4 vss vdd w_n1844_n1938# sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 outs g4 vdd outs sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
.ends frontend
