* ------------------------------------------------------------------------------
* frontend.spice  input RGC, replica RGC and dummy photodiode
* ------------------------------------------------------------------------------
* Junction areas assume shared diffusion: 0.29 um strips, drain on the inner
* strips.

.subckt frontend vdd vss in inr outs outr ifr ibp en

* ---------------------------------------------------------------- signal RGC
* wide common gate, Vdsat near 0.09 V frees the headroom for XMB
XM1    outs g1   in   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=90  nf=18 ad=13.05 as=14.5  pd=95.22 ps=105.8
* booster in weak inversion, holds in near 0.67 V at ss_cold
XM2    g1   in   vss  vss  sky130_fd_pr__nfet_01v8 L=0.5  W=220 nf=44 ad=31.9  as=33.35 pd=232.8 ps=243.3
* Booster current source, 24 times the local vbp diode. L of 1 um keeps
* the mirror within 7.5% at the 0.12 V left to it at ss_cold.
XMB    g1   ibp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1    W=360 nf=72 ad=52.2  as=53.65 pd=380.9 ps=391.5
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
XMBr   g1r  ibp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1    W=360 nf=72 ad=52.2  as=53.65 pd=380.9 ps=391.5
XR1r   g1r  c1r  vss       sky130_fd_pr__res_high_po w=2.82 l=2.58
XC1ar  c1r  vdd            sky130_fd_pr__cap_mim_m3_1 w=30 l=21.6
XC1br  c1r  vdd            sky130_fd_pr__cap_mim_m3_1 w=30 l=21.6
XM3r   inr  vb3  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=32  nf=16 ad=4.64  as=5.22  pd=36.64 ps=41.22
XM4r   vdd  g4r  outr outr sky130_fd_pr__nfet_01v8 L=1    W=80  nf=16 ad=11.6  as=13.05 pd=84.64 ps=95.22
XM5r   g4r  vb5  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=20  nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
* dummy photodiode, 200 fF, bottom plate on vdd like the photodiode's cathode
XCpd   inr  vdd            sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------- local references
* The references sit beside the devices that copy them, fed by currents from
* the channel's slice, so no bias voltage crosses the die. ifr carries the
* flat reference and ibp the booster reference, both as currents.
* vb3 diode, two of the W=2 L=1 units of M3, 25 uA each
XMR3a  ifr  ifr  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=2   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR3b  ifr  ifr  vss  vss  sky130_fd_pr__nfet_01v8 L=1    W=2   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
* vb3 filter, 50 kohm and 5 pF, 600 kHz; the resistor in four segments and
* the capacitor in four plates, since the MIM generator stops at 30 um a side
XR3a   ifr  r3a  vss       sky130_fd_pr__res_high_po w=0.69 l=26.75
XR3b   r3a  r3b  vss       sky130_fd_pr__res_high_po w=0.69 l=26.75
XR3c   r3b  r3c  vss       sky130_fd_pr__res_high_po w=0.69 l=26.75
XR3d   r3c  vb3  vss       sky130_fd_pr__res_high_po w=0.69 l=26.75
XC3a   vb3  vss            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3b   vb3  vss            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3c   vb3  vss            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3d   vb3  vss            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* vbp diode, three fingers of XMB, 1:24, on ibp
XMP9   ibp  ibp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1    W=15  nf=3  ad=2.9   as=2.9   pd=21.16 ps=21.16
* decoupled to vdd, so supply ripple leaves the booster current alone
XCbp   ibp  vdd            sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* vb5 held at vss, M5 fully on
XR5    vb5  vss  vss       sky130_fd_pr__res_high_po w=0.69 l=20

* ---------------------------------------------------------------- power-down
* en is the channel's enable line, high while the channel runs
XMEp   enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMEn   enb  en   vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
* XMB off, M3 off
XMUbp  ibp  en   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMDfr  ifr  enb  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
XMDb3  vb3  enb  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
* With XMB and M2 off and R1 blocked by C1 nothing else holds the booster
* output, and M1 would conduct from M4 into the clamping sink. The holds are
* minimum size, because g1 and g1r set the bandwidth.
XMH    g1   enb  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHr   g1r  enb  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends frontend
