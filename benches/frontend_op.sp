frontend_op  frontend device table, input section and noise breakdown
* ------------------------------------------------------------------------------
* frontend_op.sp  frontend device table, input section and noise breakdown
* ------------------------------------------------------------------------------
* The device probes name schematic instances, so this deck runs with
* --schematic (make blocks).  frontend_ac gives the figures of the drawn core.
.include frontend.inc

.control
optran 1 1 1 1u 1m 0

* ---------------------------------------------------------------- device table
op
let v_in      = v(in)
let v_inr     = v(inr)
let v_outs    = v(outs)
let v_outr    = v(outr)
let v_g1      = v(xdut.g1)
let v_g1r     = v(xdut.g1r)
let v_g4      = v(xdut.g4)
let m1_margin = v(outs) - v(in) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m1r_margin = v(outr) - v(inr) - @m.xdut.xm1r.msky130_fd_pr__nfet_01v8[vdsat]
let m3_margin = v(in) - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let i_m4_ua   = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id]*1e6
let i_m4r_ua  = @m.xdut.xm4r.msky130_fd_pr__nfet_01v8[id]*1e6
let i_m2_ua   = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]*1e6
let i_m1_ua   = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let i_m3_ua   = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]*1e6
let i_m3r_ua  = @m.xdut.xm3r.msky130_fd_pr__nfet_01v8[id]*1e6
let i_vdd_ma  = -i(vdd)*1e3
let gm1       = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmb1      = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let gds1      = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm2       = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]
let gm4       = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gm]
let gm4_ms    = gm4*1e3
let gmid4     = gm4/@m.xdut.xm4.msky130_fd_pr__nfet_01v8[id]
let r5_ohm    = 1/@m.xdut.xm5.msky130_fd_pr__pfet_01v8[gds]
let gm4_r5    = gm4*r5_ohm
let r1_ohm    = @r.xdut.xr1.rhead[resistance] + @r.xdut.xr1.rbody[resistance]
let a_boost   = gm2*r1_ohm
let i_mb_ua   = abs(@m.xdut.xmb.msky130_fd_pr__pfet_01v8[id])*1e6
let mb_drop   = v(vdd) - v(xdut.g1)
let mb_margin = mb_drop - abs(@m.xdut.xmb.msky130_fd_pr__pfet_01v8[vdsat])
let v_vbp     = v(vdd) - v(ibp)
let i_bp_ua   = abs(@m.xdut.xmp9.msky130_fd_pr__pfet_01v8[id])*1e6
let vdsat_mb  = @m.xdut.xmb.msky130_fd_pr__pfet_01v8[vdsat]
let c_g1_ff   = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xm2.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xmb.msky130_fd_pr__pfet_01v8[cdd])*1e15 + 5

* device capacitance on in, photodiode and sink left out, Miller on M2 not counted
let c_m2_ff   = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[cgg]*1e15
let c_m1_ff   = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[css] + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[capbs])*1e15
let c_m3_ff   = (@m.xdut.xm3.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xm3.msky130_fd_pr__nfet_01v8[capbd])*1e15
let c_in_ff   = c_m2_ff + c_m1_ff + c_m3_ff + 10
print v_in v_inr v_outs v_outr v_g1 v_g1r v_g4 m1_margin m1r_margin m3_margin
print i_m1_ua i_m3_ua i_m3r_ua i_m4_ua i_m4r_ua i_m2_ua i_mb_ua i_vdd_ma gm4_ms gmid4 r5_ohm gm4_r5
print a_boost r1_ohm mb_drop mb_margin v_vbp i_bp_ua vdsat_mb c_g1_ff
print c_in_ff c_m2_ff c_m1_ff c_m3_ff

* ---------------------------------------------------------------- input section
ac dec 40 1e5 2e10
* input section, from the transfer of Ipd into M1's channel current. That current
* is rebuilt from the operating point's gm, gmbs and gds because no probe may sit
* inside the cell. f0 is where its phase reaches -90 deg, q is |H(f0)|/|H(0)|.
let hc   = op1.gm1*(v(in) - v(xdut.g1)) + op1.gmb1*v(in) + op1.gds1*(v(in) - v(outs))
let hmag = mag(hc)
let hph  = 180/pi*cph(hc)
meas ac h0 find hmag at=1e6
meas ac f0 when hph=-90
meas ac hf0 find hmag at=f0
meas ac hpk max hmag from=1e6 to=2e10
let f0_ghz = f0/1e9
let q = hf0/h0
let in_peaking_db = db(hpk/h0)

* load seen by M1, the output pole with the active inductor
let zl = db(v(outs)/hc)
meas ac zl0 find zl at=1e6
let zl_3db = zl0 - 3
meas ac fout when zl=zl_3db cross=last
let fout_ghz = fout/1e9
print f0_ghz q in_peaking_db fout_ghz

* ---------------------------------------------------------------- noise breakdown
noise v(outs,outr) Ipd dec 20 1e6 1e9 1
setplot noise1
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let nlast = length(gain2) - 1

let p = "onoise.m.xdut.xm3.msky130_fd_pr__nfet_01v8"^2
let s = integ(p/gain2)
let n_m3_ua = sqrt(s[nlast])*1e6
let pr = "onoise.m.xdut.xm3r.msky130_fd_pr__nfet_01v8"^2
let s = integ(pr/gain2)
let n_m3r_ua = sqrt(s[nlast])*1e6

let s = integ("onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8"^2/gain2)
let n_m4_ua = sqrt(s[nlast])*1e6
let s = integ("onoise.m.xdut.xm4r.msky130_fd_pr__nfet_01v8"^2/gain2)
let n_m4r_ua = sqrt(s[nlast])*1e6
let s = integ("onoise.m.xdut.xm5.msky130_fd_pr__pfet_01v8"^2/gain2)
let n_m5_ua = sqrt(s[nlast])*1e6
let s = integ("onoise.m.xdut.xm5r.msky130_fd_pr__pfet_01v8"^2/gain2)
let n_m5r_ua = sqrt(s[nlast])*1e6
let s = integ(("onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8"^2 + "onoise.m.xdut.xm1r.msky130_fd_pr__nfet_01v8"^2)/gain2)
let n_m1_ua = sqrt(s[nlast])*1e6
let s = integ(("onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8"^2 + "onoise.m.xdut.xm2r.msky130_fd_pr__nfet_01v8"^2)/gain2)
let n_m2_ua = sqrt(s[nlast])*1e6
let s = integ(("onoise.m.xdut.xmb.msky130_fd_pr__pfet_01v8"^2 + "onoise.m.xdut.xmbr.msky130_fd_pr__pfet_01v8"^2)/gain2)
let n_mb_ua = sqrt(s[nlast])*1e6
let pres = "onoise_r.xdut.xr1.rbody"^2 + "onoise_r.xdut.xr1.rhead"^2 + "onoise_r.xdut.xr1r.rbody"^2 + "onoise_r.xdut.xr1r.rhead"^2
let s = integ(pres/gain2)
let n_r1_ua = sqrt(s[nlast])*1e6

* bench sinks, left out of in_rms_ua
let pfix = "onoise.m.xms.msky130_fd_pr__nfet_01v8"^2 + "onoise.m.xmsr.msky130_fd_pr__nfet_01v8"^2 + "onoise.m.xmsd.msky130_fd_pr__nfet_01v8"^2
let s = integ(pfix/gain2)
let n_bench_ua = sqrt(s[nlast])*1e6
let s = integ(inoise_spectrum^2)
let in_total_ua = sqrt(s[nlast])*1e6
let in_rms_ua = sqrt(in_total_ua^2 - n_bench_ua^2)

* white densities per side at 100 MHz, M3 + M4 + M5
let i100 = 40
let d_side_pa = sqrt((p[i100] + "onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8"[i100]^2 + "onoise.m.xdut.xm5.msky130_fd_pr__pfet_01v8"[i100]^2)/gain2[i100])*1e12
let d_m3_pa = sqrt(p[i100]/gain2[i100])*1e12
let d_m4_pa = sqrt("onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8"[i100]^2/gain2[i100])*1e12
let d_m5_pa = sqrt("onoise.m.xdut.xm5.msky130_fd_pr__pfet_01v8"[i100]^2/gain2[i100])*1e12
print in_rms_ua in_total_ua n_bench_ua n_m3_ua n_m4_ua n_m5_ua n_m3r_ua n_m4r_ua n_m5r_ua n_m1_ua n_m2_ua n_mb_ua n_r1_ua
print d_side_pa d_m3_pa d_m4_pa d_m5_pa
.endc

.end
