* ------------------------------------------------------------------------------
* slice.spice  channel current copies and enable line
* ------------------------------------------------------------------------------
* junction areas: diffusion 0.29 um at the ends, 0.28 um between fingers
*
* Every copy sits on a gate line of the core and has a series switch in its
* source, so a slice whose channel is off draws nothing from a running core.
* A PMOS copy's switch has its own width, as the core's PMOS on that line
* has, so the switch drops cancel in the ratio. The core's NMOS diodes have
* no switch, so an NMOS copy's switch is four times its width and drops
* 0.35 mV at ff_hot, under 1% of the copy's current. The PMOS switches drop
* about 2.7 mV there. Every switch is l=0.35, because at l=0.15 the switches
* of a channel that is off leaked 19 uA from a running core at ff_hot.
*
* Each 10 uA flat unit is 2.4 uA of beta current (w=8 on n2) and 7.6 uA of
* Vgs/R current (w=20 on pv).
.subckt slice vdd vss en run n1 n2 nv pv ifr ibp ibpa ibbuf ibloop on

* ---------------------------------------------------------------- enable line
* on = en and run; off is its complement
xmap1   off    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmap2   off    run    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xman1   off    en     sa     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xman2   sa     run    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the pull-ups and holds of the whole channel
xmop    on     off    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon    on     off    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- frontend reference
* ifr, 50 uA flat into the frontend's vb3 diode, five units
xmfb    ifr    n2     sfb    vdd  sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.6 as=6.8 pd=2.8 ps=11.4
xsfb    sfb    off    vdd    vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=10 ad=5.6 as=6.8 pd=2.8 ps=11.4
xmfv    ifr    pv     sfv    vdd  sky130_fd_pr__pfet_01v8 w=100 l=2 nf=25 ad=14.6 as=14.6 pd=11.3 ps=11.3
xsfv    sfv    off    vdd    vdd  sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=25 ad=14.6 as=14.6 pd=11.3 ps=11.3

* ---------------------------------------------------------------- booster reference
* Two thirds constant-gm copy of the beta current and one third Vgs/R copy,
* sunk from the frontend's vbp diode. The constant-gm current alone spreads
* 2.01:1 over the corners, and the booster mirror loses another 7.5% at ss_cold.
xmn9    ibp    n1     s9     vss  sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=7.58 ps=7.58
xs9     s9     on     vss    vss  sky130_fd_pr__nfet_01v8 w=26 l=0.35 nf=4 ad=3.64 as=5.525 pd=1.12 ps=8.18
xmn10   ibp    nv     s10    vss  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs10    s10    on     vss    vss  sky130_fd_pr__nfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* ---------------------------------------------------------------- current outputs
* 100 uA of beta-multiplier current alone. It goes as T/R of res_high_po,
* so the post-amplifier's gm follows 1/R of its loads.
xmab    ibpa   n2     sab    vdd  sky130_fd_pr__pfet_01v8 w=320 l=2 nf=80 ad=44.8 as=46 pd=342.4 ps=351
xsab    sab    off    vdd    vdd  sky130_fd_pr__pfet_01v8 w=320 l=0.35 nf=80 ad=44.8 as=46 pd=342.4 ps=351
* 100 uA, flat
xmbb    ibbuf  n2     sbb    vdd  sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=11.2 as=12.4 pd=5.6 ps=14.2
xsbb    sbb    off    vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=20 ad=11.2 as=12.4 pd=5.6 ps=14.2
xmbv    ibbuf  pv     sbv    vdd  sky130_fd_pr__pfet_01v8 w=200 l=2 nf=50 ad=28 as=29.2 pd=14 ps=22.6
xsbv    sbv    off    vdd    vdd  sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=50 ad=28 as=29.2 pd=14 ps=22.6
* 20 uA, flat
xmlb    ibloop n2     slb    vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.24 as=3.44 pd=1.12 ps=9.72
xslb    slb    off    vdd    vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.24 as=3.44 pd=1.12 ps=9.72
xmlv    ibloop pv     slv    vdd  sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.6 as=6.8 pd=2.8 ps=11.4
xslv    slv    off    vdd    vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=10 ad=5.6 as=6.8 pd=2.8 ps=11.4

* wire loads (estimated)
cw_ifr    ifr    vss  20f
cw_ibp    ibp    vss  20f
cw_ibpa   ibpa   vss  10f
cw_ibbuf  ibbuf  vss  10f
cw_ibloop ibloop vss  20f
cw_on     on     vss  50f
.ends
