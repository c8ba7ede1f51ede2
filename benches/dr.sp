camtia dr: THD against input level, and input noise
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

.param iavg=0 ipp=100u
ipd vdd in dc {iavg} ac 1 sin({iavg} {ipp/2} 100meg)

.control
optran 1 1 1 1u 1m 0
set wr_singlescale
set wr_vecnames

* noise at zero photocurrent
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl
noise v(outp,outn) ipd dec 20 1e6 1e9
setplot noise2
let in_rms_ua = inoise_total*1e6
print in_rms_ua

* THD on 300 uA at rising levels
foreach level 100 200 300 450 600
  alterparam iavg=300u
  alterparam ipp={$level}u
  reset
  op
  let residual_mv = 1000*(v(outp)-v(outn))
  let vctl = v(xdut.xloop.vctl)
  print residual_mv vctl
  tran 5p 120n 0 5p
  let vdiff = v(outp)-v(outn)
  wrdata dr_{$level}.dat vdiff
end
.endc
.end
