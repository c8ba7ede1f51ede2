camtia offset: differential output at 500 uA
.include channel.inc
.nodeset v(xdut.xloop.vctl)=1.25 v(xdut.xloop.vsink)=1.25

.param iavg=500u
ipd vdd in dc {iavg}

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
let vos_mv = abs(residual_mv)
print residual_mv vctl vos_mv
.endc
.end
