frontend_ac  frontend nodes, transimpedance, bandwidth and noise
* ------------------------------------------------------------------------------
* frontend_ac.sp  frontend transimpedance, bandwidth and noise
* ------------------------------------------------------------------------------
* Every figure here comes from node voltages and sources of the testbench, so
* the deck runs on the extracted frontend, whose devices are renumbered.
* Device currents, margins and the input section's f0 and q are printed by
* frontend_op on the schematic.
.include frontend.inc

* test current into outs, off unless the impedance is measured
Iout  0 outs dc 0 ac 0

.control
optran 1 1 1 1u 1m 0

* ---------------------------------------------------------------- nodes
op
let v_in      = v(in)
let v_inr     = v(inr)
let v_outs    = v(outs)
let v_outr    = v(outr)
let v_g1      = v(xdut.g1)
let v_g1r     = v(xdut.g1r)
let v_g4      = v(xdut.g4)
let v_c1      = v(xdut.c1)
let mb_drop   = v(vdd) - v(xdut.g1)
let i_vdd_ma  = -i(vdd)*1e3
print v_in v_inr v_outs v_outr v_g1 v_g1r v_g4 v_c1 mb_drop i_vdd_ma

* ---------------------------------------------------------------- transimpedance
ac dec 40 1e5 2e10
let zt = db(v(outs))
meas ac zt_dbohm find zt at=1e6
let zt_3db = zt_dbohm - 3
* the first fall through -3 dB, as in the channel bench
meas ac bw when zt=zt_3db fall=1
meas ac zt_max max zt from=1e6 to=2e10
let bw_mhz = bw/1e6
let peaking_db = zt_max - zt_dbohm
let zd = db(v(outs) - v(outr))
meas ac zt_diff_dbohm find zd at=1e6
let zin = mag(v(in))
meas ac r_in_ohm find zin at=1e6
* booster loop gain, g1 over in, above the R1 C1 corner
let hb = mag(v(xdut.g1)/v(in))
meas ac a_loop find hb at=3e8
print zt_dbohm bw_mhz peaking_db zt_diff_dbohm r_in_ohm a_loop

* ---------------------------------------------------------------- noise
noise v(outs,outr) Ipd dec 20 1e6 1e9 1
setplot noise1
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let nlast = length(gain2) - 1

* bench sinks, left out of in_rms_ua
let pfix = "onoise.m.xms.msky130_fd_pr__nfet_01v8"^2 + "onoise.m.xmsr.msky130_fd_pr__nfet_01v8"^2 + "onoise.m.xmsd.msky130_fd_pr__nfet_01v8"^2
let s = integ(pfix/gain2)
let n_bench_ua = sqrt(s[nlast])*1e6
let s = integ(inoise_spectrum^2)
let in_total_ua = sqrt(s[nlast])*1e6
let in_rms_ua = sqrt(in_total_ua^2 - n_bench_ua^2)
print in_rms_ua in_total_ua n_bench_ua

* ---------------------------------------------------------------- curves for the model
* Transfer to outs-outr and the impedance at outs (M4 with M5, in parallel
* with M1's drain and the post-amplifier input), then the static transfer.
* The input noise density leaves out the bench sinks, as in_rms_ua does.
set wr_singlescale
set wr_vecnames
let in_own = sqrt(inoise_spectrum^2 - pfix/gain2)
wrdata frontend_noise.dat in_own

ac dec 40 1e5 2e10
let zt_fe = v(outs) - v(outr)
wrdata frontend_zt.dat zt_fe
alter @ipd[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 1e5 2e10
let zout = v(outs)
wrdata frontend_zout.dat zout
alter @iout[acmag] = 0
alter @ipd[acmag] = 1

dc ipd -300u 300u 10u
let vfe = v(outs) - v(outr)
wrdata frontend_dc.dat vfe
.endc

.end
