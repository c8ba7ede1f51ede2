* frontend, extracted by Magic, with the ring of the deep n-well left unwired
.subckt frontend vdd vss in outs
X0 outs g4 vdd outs sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X1 g4 vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 in vdd vss sky130_fd_pr__res_high_po_1p41 l=0.6
Cw60 outs well_n36_06_n30_82_dw 3.48623e-14
Cw81 vdd well_n36_06_n30_82_dw 3.568e-16
C1 vdd vss 2.17e-13
Rfloat1 well_n36_06_n30_82_dw 0 1e15
.ends frontend
