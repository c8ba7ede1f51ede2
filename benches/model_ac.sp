model_ac  channel model, transimpedance, bandwidth and noise
* ------------------------------------------------------------------------------
* model_ac.sp  channel model transimpedance, bandwidth and noise
* ------------------------------------------------------------------------------
* camtia_fit.inc is written beside the deck by scripts/model.py.
.include camtia_fit.inc

ipd    0    in   dc 0 ac 1
nchan  in   outp outn 0 camtia_fit
cloadp outp 0    150f
cloadn outn 0    150f

.control
op

* ---------------------------------------------------------------- transimpedance
ac dec 40 1e5 2e10
let zdb = db(v(outp)-v(outn))
meas ac zt_dbohm find zdb at=1e6
let zlow = zt_dbohm - 3
meas ac bw_hz when zdb=zlow fall=1
meas ac zpeak max zdb from=1e6 to=2e10
let bw_mhz = bw_hz/1e6
let peaking_db = zpeak - zt_dbohm
if peaking_db < 0
  let peaking_db = 0
end
print bw_mhz peaking_db
set wr_singlescale
set wr_vecnames
let zt_model = v(outp)-v(outn)
wrdata model_zt.dat zt_model

* ---------------------------------------------------------------- noise
* Each of the model's three sources is printed at the output, where ngspice
* integrates it; its input-referred totals come out wrong by orders of
* magnitude (1.7 mA for the white part at tt).
noise v(outp,outn) ipd dec 20 1e6 1e9 1
setplot noise2
let in_rms_ua      = inoise_total*1e6
let out_white_uv   = onoise_total_nchan_input*1e6
let out_rising_uv  = onoise_total_nchan_rising*1e6
let out_postamp_uv = onoise_total_nchan_postamp*1e6
print in_rms_ua out_white_uv out_rising_uv out_postamp_uv
.endc
.end
