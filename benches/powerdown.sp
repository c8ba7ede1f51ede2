camtia powerdown: supply current and input clamp with en at vss
* ------------------------------------------------------------------------------
* powerdown.sp  supply current and input clamp in power-down
* ------------------------------------------------------------------------------
.include powerdown.inc

* dark through the current window, then 1 mA
ipd    vdd  in   pwl(0 0 60u 0 61u 1m)

.save vchip#branch in xdut.run xdut.on

.control
tran 10n 80u 0 1u

* The window starts 30 us after the ramp. The last of the charging current
* still flows in it, so the figure reads slightly high.
meas tran i_vdd avg vchip#branch from=40u to=60u
meas tran v_run find v(xdut.run) at=60u
meas tran v_on find v(xdut.on) at=60u
meas tran v_in avg v(in) from=75u to=80u
let i_vdd_ua = i_vdd*1e6
let v_run_v = v_run
let v_on_v = v_on
let v_in_v = v_in
print i_vdd_ua v_run_v v_on_v v_in_v
.endc
.end
