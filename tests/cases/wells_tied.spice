* frontend, extracted by Magic
.subckt frontend vdd vss in outs
X0 outs g4 vdd outs sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X1 g4 vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33
+ w=4 l=0.15
X2 in vdd vss sky130_fd_pr__res_high_po_1p41 l=0.6
X3 in vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 outs vdd 4.39e-14
C1 vdd vss 2.17e-13
C2 g4 outs 1.17e-14
.ends frontend
