camtia startup: bias current after a fast and a slow supply ramp
* ------------------------------------------------------------------------------
* startup.sp  bias start-up against the live operating point
* ------------------------------------------------------------------------------
.include ../cells/camtia.spice

* The op command takes the dc value and the transient starts from the ramp's
* zero. The transient must not use uic, which would load the node sets below
* as initial voltages and kick a dead bias alive.
.param tramp=1u
vdd    vdd  0    dc {vdd} pwl(0 0 {tramp} {vdd})
xdut   vdd  0    in   outp outn en  rssi camtia
ren    vdd  en   2k
cpd    vdd  in   200f
cloadp outp 0    150f
cloadn outn 0    150f
rrssi  rssi 0    10k

* live state, tt values at zero photocurrent
.nodeset v(in)=0.65 v(xdut.inr)=0.65 v(xdut.outs)=0.99 v(xdut.outr)=0.99
.nodeset v(xdut.xfe.vb3)=0.91 v(xdut.n1)=0.64 v(xdut.n2)=0.67
.nodeset v(xdut.xbias.x)=1.11 v(xdut.xbias.g)=0.81 v(xdut.xbias.y)=0.65
.nodeset v(xdut.xloop.vctl)=1.25 v(xdut.xloop.vsink)=1.25

.control
optran 1 1 1 1u 1m 0

* ---------------------------------------------------------------- live operating point
* The slice's two ifr copies carry the flat current into the frontend's vb3
* diode. They are schematic devices, which the extracted frontend's are not.
op
let i_live_ua = (@m.xdut.xslice.xmfb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xslice.xmfv.msky130_fd_pr__pfet_01v8[id])*1e6
set live = $&i_live_ua

* ---------------------------------------------------------------- 1 us ramp
save @m.xdut.xslice.xmfb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xslice.xmfv.msky130_fd_pr__pfet_01v8[id]
tran 10n 21u
let iref = (@m.xdut.xslice.xmfb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xslice.xmfv.msky130_fd_pr__pfet_01v8[id])*1e6
let late = time ge 19u
let i_end_fast_ua = mean(iref*late)/mean(late)
let t_fast_us = vecmax(time*(iref lt 0.9*$live))*1e6 - 1
set endfast = $&i_end_fast_ua
set fast = $&t_fast_us

* ---------------------------------------------------------------- 100 us ramp
alterparam tramp=100u
reset
save @m.xdut.xslice.xmfb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xslice.xmfv.msky130_fd_pr__pfet_01v8[id]
tran 10n 120u
let iref = (@m.xdut.xslice.xmfb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xslice.xmfv.msky130_fd_pr__pfet_01v8[id])*1e6
let late = time ge 118u
let i_end_slow_ua = mean(iref*late)/mean(late)
let t_slow_us = vecmax(time*(iref lt 0.9*$live))*1e6 - 100

* ---------------------------------------------------------------- checks and figures
let i_live_ua = $live
let i_end_fast_ua = $endfast
let t_fast_us = $fast

* A ramp that ends more than 5% away from the live current has not started
* within its run, so it is given the whole 20 us after the ramp. A bias stuck
* near zero would otherwise reach 90% of its own end at once. The row then
* fails with a figure, because a run without one counts as an error.
if abs(i_end_fast_ua - i_live_ua) gt 0.05*i_live_ua
  echo "startup: the 1 us ramp ends at $&i_end_fast_ua uA against $&i_live_ua uA live"
  let t_fast_us = 20
end
if abs(i_end_slow_ua - i_live_ua) gt 0.05*i_live_ua
  echo "startup: the 100 us ramp ends at $&i_end_slow_ua uA against $&i_live_ua uA live"
  let t_slow_us = 20
end
print i_live_ua i_end_fast_ua i_end_slow_ua t_fast_us t_slow_us

* a current already up at the end of the ramp counts as no delay
if i_live_ua lt 1
  echo "error: the operating point with node sets is not live, $&i_live_ua uA"
else
  let t_start_us = t_fast_us
  if t_slow_us gt t_start_us
    let t_start_us = t_slow_us
  end
  if t_start_us lt 0
    let t_start_us = 0
  end
  print t_start_us
end
.endc
.end
