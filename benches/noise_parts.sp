camtia noise_parts: input-referred noise and the share of each device
* ------------------------------------------------------------------------------
* noise_parts.sp  input-referred noise and its contributions
* ------------------------------------------------------------------------------
* The noise2 vectors carry schematic instance names, so this deck runs with
* --schematic (make blocks).  The noise bench gives the drawn core's total.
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

* ---------------------------------------------------------------- frontend devices
* Each poly resistor is a head and a body, so a resistor is two entries.
let in_m1_ua   = inoise_total.m.xdut.xfe.xm1.msky130_fd_pr__nfet_01v8*1e6
let in_m2_ua   = inoise_total.m.xdut.xfe.xm2.msky130_fd_pr__nfet_01v8*1e6
let in_m3_ua   = inoise_total.m.xdut.xfe.xm3.msky130_fd_pr__nfet_01v8*1e6
let in_m4_ua   = inoise_total.m.xdut.xfe.xm4.msky130_fd_pr__nfet_01v8*1e6
let in_m5_ua   = inoise_total.m.xdut.xfe.xm5.msky130_fd_pr__pfet_01v8*1e6
let in_mb_ua   = inoise_total.m.xdut.xfe.xmb.msky130_fd_pr__pfet_01v8*1e6
let in_r1_ua   = sqrt(inoise_total_r.xdut.xfe.xr1.rbody^2 + inoise_total_r.xdut.xfe.xr1.rhead^2)*1e6
let in_m1r_ua  = inoise_total.m.xdut.xfe.xm1r.msky130_fd_pr__nfet_01v8*1e6
let in_m2r_ua  = inoise_total.m.xdut.xfe.xm2r.msky130_fd_pr__nfet_01v8*1e6
let in_m3r_ua  = inoise_total.m.xdut.xfe.xm3r.msky130_fd_pr__nfet_01v8*1e6
let in_m4r_ua  = inoise_total.m.xdut.xfe.xm4r.msky130_fd_pr__nfet_01v8*1e6
let in_m5r_ua  = inoise_total.m.xdut.xfe.xm5r.msky130_fd_pr__pfet_01v8*1e6
let in_mbr_ua  = inoise_total.m.xdut.xfe.xmbr.msky130_fd_pr__pfet_01v8*1e6
let in_r1r_ua  = sqrt(inoise_total_r.xdut.xfe.xr1r.rbody^2 + inoise_total_r.xdut.xfe.xr1r.rhead^2)*1e6
print in_m1_ua in_m2_ua in_m3_ua in_m4_ua in_m5_ua in_mb_ua in_r1_ua
print in_m1r_ua in_m2r_ua in_m3r_ua in_m4r_ua in_m5r_ua in_mbr_ua in_r1r_ua

* ---------------------------------------------------------------- groups
* Every group is a list of noise2 vectors, added in power.
set frontend = ( inoise_total.m.xdut.xfe.xm1.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xfe.xm1r.msky130_fd_pr__nfet_01v8 )
set frontend = ( $frontend inoise_total.m.xdut.xfe.xm3.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xfe.xm3r.msky130_fd_pr__nfet_01v8 )
set frontend = ( $frontend inoise_total.m.xdut.xfe.xm4.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xfe.xm4r.msky130_fd_pr__nfet_01v8 )
set frontend = ( $frontend inoise_total.m.xdut.xfe.xm5.msky130_fd_pr__pfet_01v8 inoise_total.m.xdut.xfe.xm5r.msky130_fd_pr__pfet_01v8 )

* booster M2, R1 and its current source XMB of both sides
set booster = ( inoise_total.m.xdut.xfe.xm2.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xfe.xm2r.msky130_fd_pr__nfet_01v8 )
set booster = ( $booster inoise_total_r.xdut.xfe.xr1.rbody inoise_total_r.xdut.xfe.xr1.rhead )
set booster = ( $booster inoise_total_r.xdut.xfe.xr1r.rbody inoise_total_r.xdut.xfe.xr1r.rhead )
set booster = ( $booster inoise_total.m.xdut.xfe.xmb.msky130_fd_pr__pfet_01v8 inoise_total.m.xdut.xfe.xmbr.msky130_fd_pr__pfet_01v8 )

set sink = ( inoise_total.m.xdut.xloop.xmsk.msky130_fd_pr__nfet_01v8 )
set sink = ( $sink inoise_total_r.xdut.xloop.xrsk0.rbody inoise_total_r.xdut.xloop.xrsk0.rhead )
set sink = ( $sink inoise_total_r.xdut.xloop.xrsk1.rbody inoise_total_r.xdut.xloop.xrsk1.rhead )
set sink = ( $sink inoise_total_r.xdut.xloop.xrsk2.rbody inoise_total_r.xdut.xloop.xrsk2.rhead )
set sink = ( $sink inoise_total_r.xdut.xloop.xrsk3.rbody inoise_total_r.xdut.xloop.xrsk3.rhead )
set sink = ( $sink inoise_total_r.xdut.xloop.xrsk4.rbody inoise_total_r.xdut.xloop.xrsk4.rhead )
set sink = ( $sink inoise_total_r.xdut.xloop.xrsk5.rbody inoise_total_r.xdut.xloop.xrsk5.rhead )

* standing sink with its gate reference and filter
set stand = ( inoise_total.m.xdut.xloop.xmst.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xloop.xmrep.msky130_fd_pr__nfet_01v8 )
set stand = ( $stand inoise_total_r.xdut.xloop.xrrep.rbody inoise_total_r.xdut.xloop.xrrep.rhead )
set stand = ( $stand inoise_total_r.xdut.xloop.xrgs.rbody inoise_total_r.xdut.xloop.xrgs.rhead )
set stand = ( $stand inoise_total_r.xdut.xloop.xrst0.rbody inoise_total_r.xdut.xloop.xrst0.rhead )
set stand = ( $stand inoise_total_r.xdut.xloop.xrst1.rbody inoise_total_r.xdut.xloop.xrst1.rhead )
set stand = ( $stand inoise_total_r.xdut.xloop.xrst2.rbody inoise_total_r.xdut.xloop.xrst2.rhead )
set stand = ( $stand inoise_total_r.xdut.xloop.xrst3.rbody inoise_total_r.xdut.xloop.xrst3.rhead )
set stand = ( $stand inoise_total_r.xdut.xloop.xrst4.rbody inoise_total_r.xdut.xloop.xrst4.rhead )
set stand = ( $stand inoise_total_r.xdut.xloop.xrst5.rbody inoise_total_r.xdut.xloop.xrst5.rhead )

set postamp = ( inoise_total.m.xdut.xpa.xmd.msky130_fd_pr__nfet_01v8 )
set postamp = ( $postamp inoise_total.m.xdut.xpa.xmt1.msky130_fd_pr__nfet_01v8 )
set postamp = ( $postamp inoise_total.m.xdut.xpa.xm1a.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xpa.xm1b.msky130_fd_pr__nfet_01v8 )
set postamp = ( $postamp inoise_total.m.xdut.xpa.xmc1a.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xpa.xmc1b.msky130_fd_pr__nfet_01v8 )
set postamp = ( $postamp inoise_total.m.xdut.xpa.xmt2a.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xpa.xmt2b.msky130_fd_pr__nfet_01v8 )
set postamp = ( $postamp inoise_total.m.xdut.xpa.xm2a.msky130_fd_pr__nfet_01v8 inoise_total.m.xdut.xpa.xm2b.msky130_fd_pr__nfet_01v8 )
set postamp = ( $postamp inoise_total_r.xdut.xpa.xrs2.rbody inoise_total_r.xdut.xpa.xrs2.rhead )
set postamp = ( $postamp inoise_total_r.xdut.xpa.xrl1a.rbody inoise_total_r.xdut.xpa.xrl1a.rhead )
set postamp = ( $postamp inoise_total_r.xdut.xpa.xrl1b.rbody inoise_total_r.xdut.xpa.xrl1b.rhead )
set postamp = ( $postamp inoise_total_r.xdut.xpa.xrl2a.rbody inoise_total_r.xdut.xpa.xrl2a.rhead )
set postamp = ( $postamp inoise_total_r.xdut.xpa.xrl2b.rbody inoise_total_r.xdut.xpa.xrl2b.rhead )

let p_frontend = 0
foreach name $frontend
  let p_frontend = p_frontend + $name^2
end
let p_booster = 0
foreach name $booster
  let p_booster = p_booster + $name^2
end
let p_sink = 0
foreach name $sink
  let p_sink = p_sink + $name^2
end
let p_stand = 0
foreach name $stand
  let p_stand = p_stand + $name^2
end
let p_postamp = 0
foreach name $postamp
  let p_postamp = p_postamp + $name^2
end

* bias, buffer, integrator and vctl filter
let p_rest = inoise_total^2 - p_frontend - p_booster - p_sink - p_stand - p_postamp
let in_frontend_ua = sqrt(p_frontend)*1e6
let in_booster_ua  = sqrt(p_booster)*1e6
let in_sink_ua     = sqrt(p_sink)*1e6
let in_stand_ua    = sqrt(p_stand)*1e6
let in_postamp_ua  = sqrt(p_postamp)*1e6
let in_rest_ua     = sqrt(abs(p_rest))*1e6
print in_frontend_ua in_booster_ua in_sink_ua in_stand_ua in_postamp_ua in_rest_ua
.endc
.end
