buffer_ac  source-follower buffer gain, bandwidth and bias
* ------------------------------------------------------------------------------
* buffer_ac.sp  source-follower buffer gain, bandwidth and bias
* ------------------------------------------------------------------------------
.include ../cells/buffer.spice
* Runs on the extracted buffer, whose devices are renumbered, so it probes
* nodes and sources only; buffer_op holds the device table.

* ---------------------------------------------------------------- supplies and bias
* Input common mode is the post-amplifier output, vdd less 0.40 V at its
* lowest. ib_scale is 1 for sign-off and steps ib by +-20%.
.param vicm     = {vdd - 0.40}
.param ib_scale = 1
vdd     vdd   0     {vdd}
vcm     cm    0     {vicm}
ibf     vdd   ibbf  {100u*ib_scale}

* ---------------------------------------------------------------- differential drive
vd      vd    0     dc 0 ac 1
einp    inp   cm    vd 0  0.5
einn    inn   cm    vd 0 -0.5

* ---------------------------------------------------------------- buffer and receiver load
xdut    vdd   0     inp   inn   outp  outn  ibbf  buffer
cl1     outp  0     150f
cl2     outn  0     150f

.control
optran 1 1 1 1u 1m 0
op

* node table
let v_incm      = (v(inp) + v(inn))/2
let v_outcm     = (v(outp) + v(outn))/2
let i_ma        = -i(vdd)*1000
print v_incm v_outcm i_ma

* gain and bandwidth into 150 fF
ac dec 40 1e6 5e10
let h   = mag(v(outp) - v(outn))
meas ac a_lf find h at=1e6 > /dev/null
let hn  = h/a_lf
meas ac f_bw when hn=0.70711 fall=1 > /dev/null
let cin = imag(-i(einp)/(v(inp) - v(cm)))/(2*pi*frequency)*1e15
meas ac c_in find cin at=1e8 > /dev/null
let gain    = a_lf
let gain_db = 20*log10(a_lf)
let bw_mhz  = f_bw/1e6
let cin_ff  = c_in
print gain gain_db bw_mhz cin_ff

* gain into 150 fF, for the model
set wr_singlescale
set wr_vecnames
let h_buf = v(outp) - v(outn)
wrdata buffer_gain.dat h_buf
.endc

.end
