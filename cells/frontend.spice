* ------------------------------------------------------------------------------
* frontend.spice  input RGC, replica RGC and dummy photodiode
* ------------------------------------------------------------------------------
* Junction areas assume shared diffusion: 0.29 um end strips, 0.28 um between
* fingers, drain on the inner strips.

.subckt frontend vdd vss in inr outs outr vb3 vb5

* ---------------------------------------------------------------- signal RGC
* common gate, narrow so that Vgs1 takes the headroom R1 would otherwise see
XM1    outs g1   in   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=12  nf=4  ad=1.74 as=2.61  pd=13.16 ps=19.74
* booster in weak inversion, holds in near 0.6 V at ss_cold
XM2    g1   in   vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=220 nf=44 ad=31.9 as=33.35 pd=232.8 ps=243.3
* booster load, 416 ohm, low to hold the input section's Q under 0.8
XR1    vdd  g1   vss       sky130_fd_pr__res_high_po w=1.41 l=0.6
* 16 fingers of the W=2 L=1 bias unit, 400 uA at low gm/ID for low noise
XM3    in   vb3  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=32  nf=16 ad=4.64 as=5.28  pd=4.64  ps=9.28
* Active-inductor device in an isolated p-well (deep n-well) with its body on
* outs. L of 1 um has a lower threshold than 0.5 um in this kit, which keeps
* outs up at ss_cold with gm4 near 4.3 mS.
XM4    vdd  g4   outs outs sky130_fd_pr__nfet_01v8 L=1    W=80  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* Triode gate resistor, 180 ohm with vb5 at vss. gm4 R5 stays at 0.6 to 1.1,
* because at 1.5 the gate capacitance of M4 resonates with the post-amplifier
* input and the channel peaks by 2 to 4 dB.
XM5    g4   vb5  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=16  nf=4  ad=2.32 as=3.48  pd=17.16 ps=25.74

* ---------------------------------------------------------------- replica RGC
* same devices as the signal side
XM1r   outr g1r  inr  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=12  nf=4  ad=1.74 as=2.61  pd=13.16 ps=19.74
XM2r   g1r  inr  vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=220 nf=44 ad=31.9 as=33.35 pd=232.8 ps=243.3
XR1r   vdd  g1r  vss       sky130_fd_pr__res_high_po w=1.41 l=0.6
XM3r   inr  vb3  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=32  nf=16 ad=4.64 as=5.28  pd=4.64  ps=9.28
XM4r   vdd  g4r  outr outr sky130_fd_pr__nfet_01v8 L=1    W=80  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XM5r   g4r  vb5  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=16  nf=4  ad=2.32 as=3.48  pd=17.16 ps=25.74
* dummy photodiode, 200 fF
XCpd   inr  vss            sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------- wire loads (estimated)
* p-well to deep n-well junction under M4, about 210 um2 and 70 um
Cpw    outs vss  80f
Cpwr   outr vss  80f
Cwin   in   vss  10f
Cwinr  inr  vss  10f
Cwout  outs vss  10f
Cwoutr outr vss  10f
Cwg1   g1   vss  5f
Cwg1r  g1r  vss  5f

.ends frontend
