camtia supply: input-referred supply ripple at zero photocurrent
* ------------------------------------------------------------------------------
* supply.sp  supply ripple at the input, AC of 10 mV on vdd
* ------------------------------------------------------------------------------
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

ipd vdd in dc 0 ac 1

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

* ---------------------------------------------------------------- transimpedance
ac dec 10 1e6 1e8
let zt = mag(v(outp)-v(outn))
meas ac zt1 find zt at=1e6
meas ac zt100 find zt at=1e8
* kept as variables, since the next run opens a new plot
set zt1 = $&zt1
set zt100 = $&zt100

* ---------------------------------------------------------------- 10 mV on vdd
* the photocurrent source is turned off so that only the supply drives the channel
alter @ipd[acmag] = 0
alter @vdd[acmag] = 10m
ac dec 10 1e6 1e8
let vout = mag(v(outp)-v(outn))
meas ac v1 find vout at=1e6
meas ac v100 find vout at=1e8
let zt_1mhz_kohm = $zt1/1e3
let zt_100mhz_kohm = $zt100/1e3
let ripple_1mhz_ua = v1/$zt1*1e6
let ripple_100mhz_ua = v100/$zt100*1e6
print zt_1mhz_kohm zt_100mhz_kohm ripple_1mhz_ua ripple_100mhz_ua
.endc
.end
