camtia loop: DC cancellation loop at 0 and 500 uA
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

.param iavg=0
ipd vdd in dc {iavg} ac 1

.control
optran 1 1 1 1u 1m 0
set wr_singlescale
set wr_vecnames

op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl
ac dec 40 100 1e9
let h = v(outp)-v(outn)
wrdata loop_0.dat h

alterparam iavg=500u
reset
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl
ac dec 40 100 1e9
let h = v(outp)-v(outn)
wrdata loop_500.dat h
.endc
.end
