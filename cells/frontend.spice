* ------------------------------------------------------------------------------
* frontend.spice  input RGC, replica RGC and dummy photodiode
* ------------------------------------------------------------------------------
* Junction areas assume shared diffusion: 0.29 um strips, drain on the inner
* strips.

.subckt frontend vdd vss in inr outs outr vb3 vb5 vbp

* ---------------------------------------------------------------- signal RGC
* wide common gate, Vdsat near 0.09 V frees the headroom for XMB
XM1    outs g1   in   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=90  nf=18 ad=13.05 as=14.5  pd=95.22 ps=105.8
* booster in weak inversion, holds in near 0.67 V at ss_cold
XM2    g1   in   vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=220 nf=44 ad=31.9  as=33.35 pd=232.8 ps=243.3
* Booster current source, 24 times the bias block's vbp diode. L of 1 um
* keeps the mirror within 7.5% at the 0.12 V left to it at ss_cold.
XMB    g1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1    W=360 nf=72 ad=52.2  as=53.65 pd=380.9 ps=391.5
* Booster load, 442 ohm at tt, gm2 R1 of 1.18 to 1.29 over the corners.
* Drawn as two parallel 1.41 um strips (the halves of the common-centroid
* row), written as one resistor of their summed width, which LVS merges to.
XR1    g1   c1   vss       sky130_fd_pr__res_high_po w=2.82 l=2.58
* DC block for R1, bottom plate on vdd, corner 120 to 160 MHz; two plates
* because the MIM generator stops at 30 um a side
XC1a   c1   vdd            sky130_fd_pr__cap_mim_m3_1 w=30 l=21.6
XC1b   c1   vdd            sky130_fd_pr__cap_mim_m3_1 w=30 l=21.6
* 16 fingers of the W=2 L=1 bias unit, 400 uA at low gm/ID for low noise
XM3    in   vb3  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=32  nf=16 ad=4.64  as=5.22  pd=36.64 ps=41.22
* Active-inductor device in an isolated p-well (deep n-well) with its body on
* outs. L of 1 um has a lower threshold than 0.5 um in this kit, which keeps
* outs up at ss_cold with gm4 near 4.3 mS.
XM4    vdd  g4   outs outs sky130_fd_pr__nfet_01v8 L=1    W=80  nf=16 ad=11.6  as=13.05 pd=84.64 ps=95.22
* Triode gate resistor, about 145 ohm with vb5 at vss. It is wider than gm4 R5
* of 1.5 would ask, because M1's drain adds to outs and the channel peaks at
* ss_cold with a 16 um M5. Four fingers, so that it splits into equal halves.
XM5    g4   vb5  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=20  nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

* ---------------------------------------------------------------- replica RGC
* same devices as the signal side
XM1r   outr g1r  inr  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=90  nf=18 ad=13.05 as=14.5  pd=95.22 ps=105.8
XM2r   g1r  inr  vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=220 nf=44 ad=31.9  as=33.35 pd=232.8 ps=243.3
XMBr   g1r  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1    W=360 nf=72 ad=52.2  as=53.65 pd=380.9 ps=391.5
XR1r   g1r  c1r  vss       sky130_fd_pr__res_high_po w=2.82 l=2.58
XC1ar  c1r  vdd            sky130_fd_pr__cap_mim_m3_1 w=30 l=21.6
XC1br  c1r  vdd            sky130_fd_pr__cap_mim_m3_1 w=30 l=21.6
XM3r   inr  vb3  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=32  nf=16 ad=4.64  as=5.22  pd=36.64 ps=41.22
XM4r   vdd  g4r  outr outr sky130_fd_pr__nfet_01v8 L=1    W=80  nf=16 ad=11.6  as=13.05 pd=84.64 ps=95.22
XM5r   g4r  vb5  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=20  nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
* dummy photodiode, 200 fF, bottom plate on vdd like the photodiode's cathode
XCpd   inr  vdd            sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends frontend
