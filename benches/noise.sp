camtia noise: input-referred noise 1 MHz to 1 GHz
* ------------------------------------------------------------------------------
* noise.sp  input-referred noise
* ------------------------------------------------------------------------------
* The share of each device is printed by noise_parts on the schematic.
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

ipd vdd in dc 0 ac 1

.control
optran 1 1 1 1u 1m 0
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

noise v(outp,outn) ipd dec 40 1e6 1e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum

setplot noise2
let in_rms_ua = inoise_total*1e6
print in_rms_ua
.endc
.end
