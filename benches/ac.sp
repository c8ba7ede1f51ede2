camtia ac: transimpedance, bandwidth and peaking
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

ipd vdd in dc 0 ac 1

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl
let outcm_v = (v(outp)+v(outn))/2
print outcm_v

ac dec 40 1e5 2e10
let zdb = db(v(outp)-v(outn))
meas ac zt_dbohm find zdb at=1e6
let zlow = zt_dbohm - 3
* the first fall through -3 dB, so a dip in band cannot be skipped
meas ac bw_hz when zdb=zlow fall=1
meas ac zpeak max zdb from=1e6 to=2e10
let bw_mhz = bw_hz/1e6
let peaking_db = zpeak - zt_dbohm
* a response that only falls has no peaking; sampling can leave it a hair below 0
if peaking_db < 0
  let peaking_db = 0
end
print bw_mhz peaking_db

set wr_singlescale
set wr_vecnames
wrdata ac.dat zdb
.endc
.end
