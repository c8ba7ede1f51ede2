camtia thd: 100 MHz, 100 uA pk-pk on 300 uA
.include channel.inc
.nodeset v(xdut.xloop.vctl)=1.11 v(xdut.xloop.vsink)=1.11

ipd vdd in dc 300u sin(300u 50u 100meg)

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

save outp outn
tran 5p 120n 0 5p
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vdiff
.endc
.end
