* ------------------------------------------------------------------------------
* powerdown.inc  channel from a supply ramp, with photodiode junction
* ------------------------------------------------------------------------------
.include ../cells/camtia.spice

* Trapezoidal integration rings on the settled outputs at a 1 us step, two
* steps a period, so the power-down benches integrate with gear.
.option method=gear

* The supply ramps from zero, so every run starts from the state that the
* channel reaches by itself and no node set picks one.
.param tramp=10u
vdd    vdd  0    pwl(0 0 {tramp} {vdd})
vchip  vdd  vddc 0
xdut   vddc 0    in   outp outn en rssi camtia

* en from the output resistance of a driving gate on the same supply. It
* follows the ramp when enramp=1 and rises with a 0.5 ns edge at ten.
.param enramp=0 ten=1
ven    endrv 0   pwl(0 0 {tramp} {vdd*enramp} {ten} {vdd*enramp} {ten+0.5n} {vdd})
ren    endrv en  2k

* Photodiode, cathode at vdd. The junction carries no capacitance of its own,
* so the 200 fF stays the photodiode's. Without it an unclamped input would
* rise without bound; with it the input stops about 0.5 V above vdd at 1 mA
* and 27 C, as a real photodiode does in forward bias.
cpd    vdd  in   200f
dpd    in   vdd  pdjunction
.model pdjunction d(is=5p n=1 cjo=0 rs=0)

* receiver inputs and the monitor's load
cloadp outp 0    150f
cloadn outn 0    150f
rrssi  rssi 0    10k
