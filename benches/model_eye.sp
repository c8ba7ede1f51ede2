model_eye  channel model, PRBS7 eye with and without input noise
* ------------------------------------------------------------------------------
* model_eye.sp  channel model PRBS7 eye with input noise
* ------------------------------------------------------------------------------
* camtia_fit.inc, prbs7.inc and noise.inc are placed beside the deck by
* scripts/records.py. noise.inc holds vnoise, a seeded PWL in volts that
* gnoise turns into amperes.
.include camtia_fit.inc
.include prbs7.inc
.include noise.inc
.param noise_gain=0

xpd    0      in     prbs7_source
gnoise 0      in     nnoise 0 {noise_gain}
nchan  in     outp   outn   0 camtia_fit
cloadp outp   0      150f
cloadn outn   0      150f

.control
set wr_singlescale
set wr_vecnames

tran 10p 310n 0 10p
let vdiff = v(outp)-v(outn)
wrdata eye_clean.dat vdiff

alterparam noise_gain=1
reset
tran 10p 310n 0 10p
let vdiff = v(outp)-v(outn)
wrdata eye_noise.dat vdiff
.endc
.end
