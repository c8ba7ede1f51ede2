camtia noise: input-referred noise 1 MHz to 1 GHz
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

ipd vdd in dc 0 ac 1

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

* the last argument keeps each device's integrated noise in noise2
noise v(outp,outn) ipd dec 40 1e6 1e9 1
setplot noise2
let in_rms_ua = inoise_total*1e6
print in_rms_ua

* M3, M4 and M5 of each side, input-referred
let in_m3_ua  = inoise_total.m.xdut.xfe.xm3.msky130_fd_pr__nfet_01v8*1e6
let in_m3r_ua = inoise_total.m.xdut.xfe.xm3r.msky130_fd_pr__nfet_01v8*1e6
let in_m4_ua  = inoise_total.m.xdut.xfe.xm4.msky130_fd_pr__nfet_01v8*1e6
let in_m4r_ua = inoise_total.m.xdut.xfe.xm4r.msky130_fd_pr__nfet_01v8*1e6
let in_m5_ua  = inoise_total.m.xdut.xfe.xm5.msky130_fd_pr__pfet_01v8*1e6
let in_m5r_ua = inoise_total.m.xdut.xfe.xm5r.msky130_fd_pr__pfet_01v8*1e6
print in_m3_ua in_m4_ua in_m5_ua in_m3r_ua in_m4r_ua in_m5r_ua
.endc
.end
