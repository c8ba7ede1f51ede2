dcloop_ac  integrator, filter and sinks of the DC cancellation loop
* ------------------------------------------------------------------------------
* dcloop_ac.sp  integrator gain, sink range and loop estimate
* ------------------------------------------------------------------------------
.include ../cells/dcloop.spice

* ---------------------------------------------------------------- operating copy
* in and inr held at 0.6 V, so the sink currents are the source currents
vdd1   vdd1   0      {vdd}
iib1   0      ib1    20u
vin1   in1    0      0.6
vinr1  inr1   0      0.6
xd     vdd1   0      sensep sensen in1 inr1 ib1 vdd1 rssi1 dcloop
rrs1   rssi1  0      10k

* common mode 0.5 V and a unit differential input
vcm    cm     0      0.5
vsp    sensep cm     dc 0 ac 0.5
vsn    sensen nfb    dc 0 ac -0.5

* DC-only feedback that sets the signal sink to 500 uA. The 1 Gohm and 1 F
* low-pass opens it above a few nHz, so every AC figure is open loop.
berr   nerr   0      v = 0.5 + 1000 * i(vin1)
rlp    nerr   nlp    1g
clp    nlp    0      1
efb    nfb    cm     nlp 0 -10

* ---------------------------------------------------------------- range copy
* vctl driven to its top with in at 0.55 V
vdd2   vdd2   0      {vdd}
iib2   0      ib2    20u
vin2   in2    0      0.55
vinr2  inr2   0      0.6
vsp2   sp2    0      0.6
vsn2   sn2    0      0.5
xr     vdd2   0      sp2 sn2 in2 inr2 ib2 vdd2 rssi2 dcloop
rrs2   rssi2  0      10k

.nodeset v(xd.vctl)=1.0 v(xd.vsink)=1.0 v(xr.vctl)=1.6 v(xr.vsink)=1.6

.control
optran 1 1 1 1u 1m 0

* i_sink_ua reads 500 only when the operating point converged, because a
* transient fallback cannot charge the 1 F feedback capacitor
op
let i_ua          = -i(vdd1) * 1e6
let i_sink_ua     = -i(vin1) * 1e6
let i_stand_ua    = -i(vinr1) * 1e6
let i_sink_max_ua = -i(vin2) * 1e6
let v_vctl        = v(xd.vctl)
let v_vsink       = v(xd.vsink)
let v_vctl_max    = v(xr.vctl)
echo "i_ua = $&i_ua"
echo "i_sink_ua = $&i_sink_ua"
echo "i_stand_ua = $&i_stand_ua"
echo "i_sink_max_ua = $&i_sink_max_ua"
echo "v_vctl = $&v_vctl"
echo "v_vsink = $&v_vsink"
echo "v_vctl_max = $&v_vctl_max"

ac dec 100 1m 100meg
let f      = frequency
let hctl   = mag(v(xd.vctl))
let hf     = mag(v(xd.vsink) / v(xd.vctl))
let gm     = mag(i(vin1) / v(xd.vsink))
let ph     = cph(v(xd.vsink)) * 180 / pi

* integrator DC gain and unity-gain frequency
let a0     = db(hctl[0])
let fu     = vecmax(real(f) * (hctl gt 1))
* vctl filter corner
let fvctl  = vecmax(real(f) * (hf gt 0.7071)) / 1e3
* sink gm at 1 kHz
let gm1k   = vecmax(gm * (real(f) lt 1e3)) * 1e3

* loop crossover with Zt = 1400 ohm, fc = Zt gm_sink fu, and the phase
* of integrator plus filter there (the channel's own poles not included)
let fc     = 1400 * gm1k * 1e-3 * fu
let phfc   = vecmin(ph + 1e4 * (real(f) gt fc))
let pm     = 180 + phfc
let fck    = fc / 1e3
echo "a0_db = $&a0"
echo "fu_hz = $&fu"
echo "gm_sink_ms = $&gm1k"
echo "fvctl_khz = $&fvctl"
echo "fc_khz = $&fck"
echo "ph_fc_deg = $&phfc"
echo "pm_est_deg = $&pm"
.endc
.end
