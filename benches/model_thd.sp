model_thd  channel model, THD against input level at 100 MHz
* ------------------------------------------------------------------------------
* model_thd.sp  channel model THD against input level
* ------------------------------------------------------------------------------
* camtia_fit.inc is placed beside the deck by scripts/records.py. Levels are
* pk-pk in uA on 300 uA average, as in the dr bench, and stay inside the
* +-300 uA over which the frontend curve is fitted.
.include camtia_fit.inc
.param iavg=300u ipp=100u

ipd    0      in     dc {iavg} sin({iavg} {ipp/2} 100meg)
nchan  in     outp   outn   0 camtia_fit
cloadp outp   0      150f
cloadn outn   0      150f

.control
set wr_singlescale
set wr_vecnames
foreach level 50 100 150 200 250 300 350 400 450 500 550 600
  alterparam ipp={$level}u
  reset
  tran 5p 120n 0 5p
  let vdiff = v(outp)-v(outn)
  wrdata thd_{$level}.dat vdiff
end
.endc
.end
