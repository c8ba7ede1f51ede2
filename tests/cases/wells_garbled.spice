* frontend, extracted by Magic, cut short
.subckt frontend vdd vss in outs
X0 outs g4 vdd sky130_fd_pr__nfet_01v8 w=5 l=1
.ends frontend
