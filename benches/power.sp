camtia power: supply power at zero photocurrent
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

ipd vdd in dc 0

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

save vdd#branch vdd
tran 1n 1u
let supply = -v(vdd)*i(vdd)
meas tran p_w avg supply from=0 to=1u
let p_mw = p_w*1000
print p_mw
.endc
.end
