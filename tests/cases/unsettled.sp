camtia unsettled: 500 uA after 10 us of a loop settled at zero
.include ../../benches/channel.inc

* The loop settles at zero photocurrent, then 500 uA arrives and the run
* stops 10 us later, as ngspice's default transient fallback would.
ipd vdd in dc 0 pwl(0 0 10n 500u)

.control
save outp outn xdut.xloop.vctl
tran 10n 10u
let last = length(time) - 1
let residual_mv = 1000*(v(outp)[last] - v(outn)[last])
let vctl = v(xdut.xloop.vctl)[last]
print residual_mv vctl
.endc
.end
