camtia recovery: DC loop after a 0 to 500 uA photocurrent step
* ------------------------------------------------------------------------------
* recovery.sp  DC loop recovery from a photocurrent step
* ------------------------------------------------------------------------------
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

* The step time is RECOVERY_START of scripts/stimulus.py.
ipd vdd in dc 0 pwl(0 0 1u 0 1.001u 500u)

.control
optran 1 1 1 1u 1m 0

* ---------------------------------------------------------------- zero photocurrent
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

* ---------------------------------------------------------------- step
* The integrator slews at about 5 mV/us, so vctl needs some 80 us to reach its
* 500 uA level. A 20 ns step follows the loop, not the channel's edges.
save outp outn xdut.xloop.vctl
tran 10n 300u 0 20n
let vdiff = v(outp)-v(outn)
let vctl = v(xdut.xloop.vctl)
set wr_singlescale
set wr_vecnames
wrdata recovery.dat vdiff vctl

* end of the record, judged by the residual step
let last = length(time) - 1
let residual_mv = 1000*vdiff[last]
let vctl = vctl[last]
print residual_mv vctl
.endc
.end
