* ------------------------------------------------------------------------------
* bias.spice  beta multiplier, Vgs/R reference and start-up
* ------------------------------------------------------------------------------
* junction areas: diffusion 0.29 um at the ends, 0.28 um between fingers
.subckt bias vdd vss vb3 vb5 ibpa ibbuf ibloop vbp

* ---------------------------------------------------------------- beta multiplier
* weak inversion, 6 uA a branch at tt, ratio 4
xmp1    n1     n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xmp2    n2     n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xmn1    n1     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmn2a   n2     n1     ns     vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmn2b   n2     n1     ns     vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmn2c   n2     n1     ns     vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmn2d   n2     n1     ns     vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
* about 9.5 kohm
xrb     ns     vss    vss         sky130_fd_pr__res_high_po w=0.69 l=19

* ---------------------------------------------------------------- start-up
* weak pull-up, two l=20 in series because l=20 is the longest model bin
xmsua   su1    vss    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.08 ps=1.08
xmsub   su     vss    su1    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.08 ps=1.08
* released by the flat reference diode
xmsd    su     nref   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmsi    n2     su     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58

* ---------------------------------------------------------------- Vgs/R
* Vgs of a minimum nfet over R, regulated through xmn5 and xmp4
xmp3    x      n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
* short channel so that its threshold tracks the resistor corner
xmn3    x      g      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
* about 110 kohm, 8 uA at tt
xrv     g      vss    vss         sky130_fd_pr__res_high_po w=0.69 l=218
xmp4    g      y      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
* strong inversion, low gm to hold the loop gain down
xmn5    y      x      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmp6    y      y      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
* dominant pole of the Vgs/R loop
xcx     x      vss                sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* copy of the Vgs/R current onto a second pfet gate, which keeps the
* 10 pF of output gates off the regulation loop
xmp7    nv     y      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xmn7    nv     nv     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmn8    pv     nv     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmp8    pv     pv     vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7

* ---------------------------------------------------------------- flat current
* each 10 uA unit is 2.4 uA of beta current (w=8) and 7.6 uA of Vgs/R current (w=20)
* vb3 reference, 2 units of w=2 l=1 at 25 uA each
xmfb    nref   n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.6 as=6.8 pd=2.8 ps=11.4
xmfv    nref   pv     vdd    vdd  sky130_fd_pr__pfet_01v8 w=100 l=2 nf=25 ad=14.6 as=14.6 pd=11.3 ps=11.3
xmr3a   nref   nref   vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmr3b   nref   nref   vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* 50 kohm and 5 pF, 600 kHz
xr3     nref   vb3    vss         sky130_fd_pr__res_high_po w=0.69 l=107
xc3     vb3    vss                sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vb5 held at vss, M5 fully on
xr5     vb5    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=20

* ---------------------------------------------------------------- booster gate line
* Two thirds constant-gm copy of the beta current and one third Vgs/R copy.
* The constant-gm current alone spreads 2.01:1 over the corners, and the
* booster mirror loses another 7.5% at ss_cold.
xmn9    vbp    n1     vss    vss  sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=7.58 ps=7.58
xmn10   vbp    nv     vss    vss  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* three fingers of the booster source XMB, 1:24
xmp9    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* decoupled to vdd, so supply ripple leaves the booster current alone
xcbp    vbp    vdd                sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- current outputs
* 100 uA of beta-multiplier current alone. It goes as T/R of res_high_po,
* so the post-amplifier's gm follows 1/R of its loads.
xmab    ibpa   n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=320 l=2 nf=80 ad=44.8 as=46 pd=342.4 ps=351
* 100 uA, flat
xmbb    ibbuf  n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=11.2 as=12.4 pd=5.6 ps=14.2
xmbv    ibbuf  pv     vdd    vdd  sky130_fd_pr__pfet_01v8 w=200 l=2 nf=50 ad=28 as=29.2 pd=14 ps=22.6
* 20 uA, flat
xmlb    ibloop n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.24 as=3.44 pd=1.12 ps=9.72
xmlv    ibloop pv     vdd    vdd  sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.6 as=6.8 pd=2.8 ps=11.4

* wire loads (estimated)
cw_vb3    vb3    vss  20f
cw_vb5    vb5    vss  20f
cw_ibpa   ibpa   vss  10f
cw_ibbuf  ibbuf  vss  10f
cw_ibloop ibloop vss  20f
cw_vbp    vbp    vss  20f
.ends
