camtia eye: PRBS7 at 1.25 Gb/s, 50 uA pk-pk on 50 uA
.include channel.inc
.include prbs7.inc
.nodeset v(xdut.xloop.vctl)=0.89 v(xdut.xloop.vsink)=0.89

xpd vdd in prbs7_source

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

save outp outn
tran 10p 310n 0 10p
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.dat vdiff
.endc
.end
