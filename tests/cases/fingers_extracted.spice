* frontend, extracted by Magic
.subckt frontend vdd vss in outs
X0 outs g1 in vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=6 as=0.9 ps=7 w=5 l=0.15
X1 in g1 outs vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=5 l=0.15
X2 outs g1 in vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=5 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=5 l=0.15
X4 outs g4 vdd outs sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.5 ps=5 w=5 l=1
X5 g1 c1 vss sky130_fd_pr__res_high_po_1p41 l=0.7
C0 in vss 3.2e-14
.ends frontend
