bias_start  bias start-up after a 1 us and a 100 us supply ramp
* ------------------------------------------------------------------------------
* bias_start.sp  core and slice start-up, currents and references
* ------------------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/slice.spice

* ---------------------------------------------------------------- fast ramp
* en follows the supply through the output resistance of its driving gate
vdd1   vdd1   0      pwl(0 0 1u {vdd})
ren1   vdd1   en1    2k
xb1    vdd1   0      en1  n1a  n2a  nva  pva  run1 bias
xs1    vdd1   0      en1  run1 n1a  n2a  nva  pva  ifr1 ibp1 ipa1 ibu1 ilo1 on1 slice

* ---------------------------------------------------------------- slow ramp
vdd2   vdd2   0      pwl(0 0 100u {vdd})
ren2   vdd2   en2    2k
xb2    vdd2   0      en2  n1b  n2b  nvb  pvb  run2 bias
xs2    vdd2   0      en2  run2 n1b  n2b  nvb  pvb  ifr2 ibp2 ipa2 ibu2 ilo2 on2 slice

* ---------------------------------------------------------------- stand-ins
* the receiving diodes of the frontend, post-amplifier, buffer and DC loop,
* the outputs of the fast copy read through zero-volt sources
vfr1   ifr1   dfr1   0
xdfa1  dfr1   dfr1   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfb1  dfr1   dfr1   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbp1   dbp1   ibp1   0
xdbp1  dbp1   dbp1   vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
vpa1   ipa1   dpa1   0
xdpa1  dpa1   dpa1   0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.2 as=12.7 pd=84.5 ps=95.1
vbu1   ibu1   dbu1   0
xdbu1  dbu1   dbu1   0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.6 ps=21.2
vlo1   ilo1   dlo1   0
xdlo1  dlo1   dlo1   0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=3.08 ps=3.08
xdfa2  ifr2   ifr2   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfb2  ifr2   ifr2   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp2  ibp2   ibp2   vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xdpa2  ipa2   ipa2   0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.2 as=12.7 pd=84.5 ps=95.1
xdbu2  ibu2   ibu2   0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.6 ps=21.2
xdlo2  ilo2   ilo2   0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=3.08 ps=3.08

* frontend M3 pair on the vb3 diode, 16 units a side, drains held at 0.6 V
vfs1   0      ds1    -0.6
vfr1r  0      dr1    -0.6
xm3s1  ds1    dfr1   0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.28 pd=4.64 ps=9.28
xm3r1  dr1    dfr1   0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.28 pd=4.64 ps=9.28
vfs2   0      ds2    -0.6
vfr2r  0      dr2    -0.6
xm3s2  ds2    ifr2   0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.28 pd=4.64 ps=9.28
xm3r2  dr2    ifr2   0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.28 pd=4.64 ps=9.28

.save i(vfs1) i(vfs2) i(vfr1) i(vbp1) i(vpa1) i(vbu1) i(vlo1) i(vdd1) v(vdd1) v(dfr1) v(run1) v(on1)
.save @m.xb1.xmsua.msky130_fd_pr__pfet_01v8[id] @m.xb1.xmsi.msky130_fd_pr__nfet_01v8[id]

.control
tran 20n 150u 0 20n uic

* final values, the mean over the last 10 us of each copy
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

* the run line and the enable line must have risen after the fast ramp
let runhigh = vecmin(v(run1) + 10 * (1 - late)) gt 0.9 * vecmax(v(vdd1))
let onhigh  = vecmin(v(on1) + 10 * (1 - late)) gt 0.9 * vecmax(v(vdd1))

let i_fe    = ife * 1e6
let i_fr    = mean(i(vfr1) * late) / nlate * 1e6
let i_bp    = mean(i(vbp1) * late) / nlate * 1e6
let i_pa    = mean(i(vpa1) * late) / nlate * 1e6
let i_buf   = mean(i(vbu1) * late) / nlate * 1e6
let i_loop  = mean(i(vlo1) * late) / nlate * 1e6
let v_3     = mean(v(dfr1) * late) / nlate
let i_su    = abs(@m.xb1.xmsua.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xb1.xmsi.msky130_fd_pr__nfet_01v8[id])
let i_leak  = mean(i_su * late) / nlate * 1e6
let i_bias  = -mean(i(vdd1) * late) / nlate * 1e6

* A core that never starts leaves run low, and its currents reach 90% of
* their own near-zero end at once. It is given the whole window, so that the
* row fails with a figure rather than voiding the run.
if runhigh and onhigh
  echo "t_start_us = $&tstart"
else
  echo "bias_start: run or the enable line is low after the ramp"
  echo "t_start_us = 150"
end
echo "t_start_fast_us = $&tfast"
echo "t_start_slow_us = $&tslow"
echo "i_fe_ua = $&i_fe"
echo "ifr_ua = $&i_fr"
echo "ibp_ua = $&i_bp"
echo "ibpa_ua = $&i_pa"
echo "ibbuf_ua = $&i_buf"
echo "ibloop_ua = $&i_loop"
echo "v_vb3 = $&v_3"
echo "i_leak_ua = $&i_leak"
echo "i_bias_ua = $&i_bias"
.endc
.end
