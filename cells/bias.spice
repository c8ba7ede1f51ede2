* ------------------------------------------------------------------------------
* bias.spice  reference core: beta multiplier, Vgs/R and start-up
* ------------------------------------------------------------------------------
* junction areas: diffusion 0.29 um at the ends, 0.28 um between fingers
*
* n2 and pv are the PMOS gate lines and n1 and nv the NMOS gate lines that the
* channel slices copy. The PMOS on n2 and pv have a series switch of their
* own width and length, as every slice copy has, so the switch drops cancel
* in the ratio. The NMOS diodes have none, because switches in their sources
* sent every operating point of a bench through slow true gmin stepping at
* ff_cold. The slice's NMOS copies take switches four times their width.
.subckt bias vdd vss en n1 n2 nv pv run

* ---------------------------------------------------------------- enable
xmep    enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen    enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- beta multiplier
* weak inversion, 6 uA a branch at tt, ratio 4
xmp1    n1     n2     sp1    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xmp2    n2     n2     sp2    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xsp1    sp1    enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xsp2    sp2    enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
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
* Released by the Vgs/R copy diode, which conducts only once both references
* run. A diode in a slice would restart the injector whenever a channel
* powers down.
xmsd    su     nv     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* Holds su up through a supply ramp, before the weak pull-up conducts, so
* that run stays low until nv releases the start-up. Bottom plate on vdd.
xcsu    su     vdd                sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xmsi    n2     su     si     vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
* injector held off while en is low
xssi    si     en     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* ---------------------------------------------------------------- run
* high once the start-up has released and en is high, low whenever en is low
xmrp1   rn     su     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp2   run    enb    rn     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1   run    su     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrn2   run    enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- Vgs/R
* Vgs of a minimum nfet over R, regulated through xmn5 and xmp4
xmp3    x      n2     sp3    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xsp3    sp3    enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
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
* 10 pF of slice gates off the regulation loop
xmp7    nv     y      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xmn7    nv     nv     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmn8    pv     nv     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmp8    pv     pv     sp8    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7
xsp8    sp8    enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=5 ad=3.4 as=3.4 pd=5.7 ps=5.7

* ---------------------------------------------------------------- power-down
* gate lines to their off rails, so every copy on them is off
xmun2   n2     en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmupv   pv     en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuy    y      en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn1   n1     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdnv   nv     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdx    x      enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads (estimated)
cw_n1     n1     vss  20f
cw_n2     n2     vss  20f
cw_nv     nv     vss  20f
cw_pv     pv     vss  20f
.ends
