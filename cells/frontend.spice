*------------------------------------------------------------------------------
* frontend.spice  input RGC, replica RGC and dummy photodiode
*------------------------------------------------------------------------------

.subckt frontend vdd vss in inr outs outr vb3 vb5

* signal side
* M1 is narrow on purpose. Its higher Vgs leaves less across R1, which holds the
* booster gain and I(M2) down at the fast corners.
* M2 in weak inversion holds in near 0.6 V at ss_cold.
* R1 is kept low to hold the input section's Q under 0.8 at ff_cold.
* M4 sits in its own p-well in deep n-well, body on outs. L = 1 um has a lower
* threshold than 0.5 um, so outs stays up at ss_cold with gm4 near 4.3 mS.
* M5 is triode with vb5 at vss. gm4 R5 near 0.8 keeps the response flat into the
* post-amplifier pair.
XM1    outs g1   in   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=12    nf=4   ad=1.74 as=2.61 pd=13.16 ps=19.74
XM2    g1   in   vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=220   nf=44  ad=31.9 as=33.35 pd=232.8 ps=243.3
XR1    vdd  g1   vss  sky130_fd_pr__res_high_po w=1.41 l=0.6
XM4    vdd  g4   outs outs sky130_fd_pr__nfet_01v8 L=1    W=80    nf=16  ad=11.6 as=13.05 pd=84.64 ps=95.22
XM5    g4   vb5  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=16    nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74

* signal side M3, 16 fingers of the W=2 L=1 bias unit, 25 uA each
XM3    in   vb3  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=32    nf=16  ad=4.64 as=5.28 pd=4.64 ps=9.28

* replica side
XM1r   outr g1r  inr  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=12    nf=4   ad=1.74 as=2.61 pd=13.16 ps=19.74
XM2r   g1r  inr  vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=220   nf=44  ad=31.9 as=33.35 pd=232.8 ps=243.3
XR1r   vdd  g1r  vss  sky130_fd_pr__res_high_po w=1.41 l=0.6
XM4r   vdd  g4r  outr outr sky130_fd_pr__nfet_01v8 L=1    W=80    nf=16  ad=11.6 as=13.05 pd=84.64 ps=95.22
XM5r   g4r  vb5  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=16    nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74

* replica side M3
XM3r   inr  vb3  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=32    nf=16  ad=4.64 as=5.28 pd=4.64 ps=9.28

* dummy photodiode, 10 x 10 um MIM, 200 fF
XCpd  inr  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

*------------------------------------------------------------------------------
* estimated loads, removed once drawn
*------------------------------------------------------------------------------
* p-well to deep n-well junction under M4, about 210 um2 and 70 um
Cpw    outs vss  80f
Cpwr   outr vss  80f
* wiring
Cwin   in   vss  10f
Cwinr  inr  vss  10f
Cwout  outs vss  10f
Cwoutr outr vss  10f
Cwg1   g1   vss  5f
Cwg1r  g1r  vss  5f

.ends frontend
