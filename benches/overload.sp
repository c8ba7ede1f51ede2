camtia overload: PRBS7 at 1.25 Gb/s, 1 mA pk-pk on 500 uA
* ------------------------------------------------------------------------------
* overload.sp  eye and DC loop under a full-scale PRBS7 input
* ------------------------------------------------------------------------------
.include channel.inc
.include overload.inc
.nodeset v(xdut.xloop.vctl)=1.25 v(xdut.xloop.vsink)=1.25

* the source holds the 500 uA average until the pattern starts
xpd vdd in overload_source

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

save outp outn xdut.xloop.vctl
tran 10p 310n 0 10p
let vdiff = v(outp)-v(outn)
let vctl = v(xdut.xloop.vctl)
set wr_singlescale
set wr_vecnames
wrdata overload.dat vdiff vctl
.endc
.end
