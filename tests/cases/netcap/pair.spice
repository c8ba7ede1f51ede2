* pair, extracted by Magic
.subckt pair vdd vss in inr outs
X0 outs in vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
C0 in vss 2e-14
C1 in vdd 1.0e-14
C2 inr vss 30f
C3 inr in 5f
C4 outs vss 0.1p
.ends pair
