camtia startup: bias current after a fast and a slow supply ramp
.include ../cells/camtia.spice

.param tramp=1u
vdd    vdd  0    pwl(0 0 {tramp} {vdd})
xdut   vdd  0    in   outp outn camtia
cpd    vdd  in   200f
cloadp outp 0    150f
cloadn outn 0    150f

.control
* the frontend reference diode of the bias carries the flat current
save @m.xdut.xbias.xmr3a.msky130_fd_pr__nfet_01v8[id]

* 1 us ramp
tran 10n 21u uic
let iref = @m.xdut.xbias.xmr3a.msky130_fd_pr__nfet_01v8[id]
meas tran ifast avg iref from=19u to=21u
let target = 0.9*ifast
meas tran tfast when iref=target cross=last
let t_fast_us = (tfast - 1u)*1e6
let i_final_ua = ifast*1e6
* kept as variables, since the next run opens a new plot
set fast = $&t_fast_us
set final = $&i_final_ua

* 100 us ramp
alterparam tramp=100u
reset
save @m.xdut.xbias.xmr3a.msky130_fd_pr__nfet_01v8[id]
tran 10n 120u uic
let iref = @m.xdut.xbias.xmr3a.msky130_fd_pr__nfet_01v8[id]
meas tran islow avg iref from=118u to=120u
let target = 0.9*islow
meas tran tslow when iref=target cross=last
let t_slow_us = (tslow - 100u)*1e6

* a current already up at the end of the ramp counts as no delay
let t_fast_us = $fast
let i_final_ua = $final
let t_start_us = t_fast_us
if t_slow_us > t_start_us
  let t_start_us = t_slow_us
end
if t_start_us < 0
  let t_start_us = 0
end
print t_fast_us t_slow_us t_start_us i_final_ua
.endc
.end
