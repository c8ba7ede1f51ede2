bias_start  bias start-up after a 1 us and a 100 us supply ramp
* ------------------------------------------------------------------------------
* bias_start.sp  bias start-up, currents and references
* ------------------------------------------------------------------------------
.include ../cells/bias.spice

* ---------------------------------------------------------------- fast ramp
vdd1   vdd1   0  pwl(0 0 1u {vdd})
xb1    vdd1   0  vb3a vb5a ipa1 ibu1 ilo1 vbpa bias

* ---------------------------------------------------------------- slow ramp
vdd2   vdd2   0  pwl(0 0 100u {vdd})
xb2    vdd2   0  vb3b vb5b ipa2 ibu2 ilo2 vbpb bias

* ---------------------------------------------------------------- stand-ins
* current outputs into the receiving diodes (postamp, buffer and dcloop
* terminations), read through zero-volt sources
vpa1   ipa1   dpa1  0
xdpa1  dpa1   dpa1  0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.2 as=12.7 pd=84.5 ps=95.1
vbu1   ibu1   dbu1  0
xdbu1  dbu1   dbu1  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.6 ps=21.2
vlo1   ilo1   dlo1  0
xdlo1  dlo1   dlo1  0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=3.08 ps=3.08
xdpa2  ipa2   ipa2  0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.2 as=12.7 pd=84.5 ps=95.1
xdbu2  ibu2   ibu2  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.6 ps=21.2
xdlo2  ilo2   ilo2  0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=3.08 ps=3.08

* frontend M3 pair, 16 units of w=2 l=1 a side, drains held at 0.6 V
vfs1   0      ds1   -0.6
vfr1   0      dr1   -0.6
xm3s1  ds1    vb3a  0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.28 pd=4.64 ps=9.28
xm3r1  dr1    vb3a  0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.28 pd=4.64 ps=9.28
vfs2   0      ds2   -0.6
vfr2   0      dr2   -0.6
xm3s2  ds2    vb3b  0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.28 pd=4.64 ps=9.28
xm3r2  dr2    vb3b  0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.28 pd=4.64 ps=9.28

* M5 pair gates on vb5
xm5s1  vdd1   vb5a  vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xm5r1  vdd1   vb5a  vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xm5s2  vdd2   vb5b  vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xm5r2  vdd2   vb5b  vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

.save i(vfs1) i(vfs2) i(vpa1) i(vbu1) i(vlo1) i(vdd1) v(vb3a) v(vb5a)
.save @m.xb1.xmsua.msky130_fd_pr__pfet_01v8[id] @m.xb1.xmsi.msky130_fd_pr__nfet_01v8[id]

.control
tran 20n 150u 0 20n uic

* final values, the mean over the last 10 us of the fast-ramp copy
let late    = time ge 140u
let nlate   = mean(late)
let ife     = mean(i(vfs1) * late) / nlate
let ifeslow = mean(i(vfs2) * late) / nlate

* last time that each frontend current is below 90 % of its final value
let below1  = i(vfs1) lt 0.9 * ife
let below2  = i(vfs2) lt 0.9 * ifeslow
let tfast   = (vecmax(time * below1) - 1u) * 1e6
let tslow   = (vecmax(time * below2) - 100u) * 1e6
let tfast   = (tfast + abs(tfast)) / 2
let tslow   = (tslow + abs(tslow)) / 2
let tstart  = (tfast + tslow + abs(tfast - tslow)) / 2

let i_fe    = ife * 1e6
let i_pa    = mean(i(vpa1) * late) / nlate * 1e6
let i_buf   = mean(i(vbu1) * late) / nlate * 1e6
let i_loop  = mean(i(vlo1) * late) / nlate * 1e6
let v_3     = mean(v(vb3a) * late) / nlate
let v_5     = floor(mean(v(vb5a) * late) / nlate * 1e4 + 0.5) / 1e4
let i_su    = abs(@m.xb1.xmsua.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xb1.xmsi.msky130_fd_pr__nfet_01v8[id])
let i_leak  = mean(i_su * late) / nlate * 1e6
let i_bias  = -mean(i(vdd1) * late) / nlate * 1e6

echo "t_start_us = $&tstart"
echo "t_start_fast_us = $&tfast"
echo "t_start_slow_us = $&tslow"
echo "i_fe_ua = $&i_fe"
echo "ibpa_ua = $&i_pa"
echo "ibbuf_ua = $&i_buf"
echo "ibloop_ua = $&i_loop"
echo "v_vb3 = $&v_3"
echo "v_vb5 = $&v_5"
echo "i_leak_ua = $&i_leak"
echo "i_bias_ua = $&i_bias"
.endc
.end
