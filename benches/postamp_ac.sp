postamp_ac  post-amplifier gain, bandwidth, noise and bias
* ------------------------------------------------------------------------------
* postamp_ac.sp  post-amplifier gain, bandwidth, noise and bias
* ------------------------------------------------------------------------------
* Node voltages only, so the deck runs on the extracted block as well;
* postamp_op holds the device table.
.include ../cells/postamp.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/slice.spice

* ---------------------------------------------------------------- supplies and bias
* Input common mode follows the frontend output, 0.88 V at 1.71 V up to
* 1.10 V at 1.89 V. The post-amplifier takes ibpa from the bias cell, so
* the gain printed at each corner includes the bias current's own spread.
.param vcm = {0.88 + 1.22*(vdd - 1.71)}
vdd     vdd   0     {vdd}
vddb    vddb  0     {vdd}
vddr    vddr  0     {vdd}
vcm     cm    0     {vcm}
xbias   vddr  0     vddr  n1    n2    nv    pv    run   bias
xslice  vddr  0     vddr  run   n1    n2    nv    pv    ifr   ibp   ibpa  ibbf  ibloop on  slice
rfr     ifr   0     10k
rbp     vddr  ibp   100k
rloop   ibloop 0    10k

* ---------------------------------------------------------------- differential drive, 250 ohm
* The source resistors are noiseless, so .noise gives the amplifier's own
* input-referred noise.
vd      vd    0     dc 0 ac 1
einp    sp    cm    vd 0  0.5
einn    sn    cm    vd 0 -0.5
rsp     sp    inp   250 noisy=0
rsn     sn    inn   250 noisy=0

* ---------------------------------------------------------------- post-amplifier and buffer load
xdut    vdd   0     inp   inn   pap   pan   ibpa  postamp
xbuf    vddb  0     pap   pan   outp  outn  ibbf  buffer
cl1     outp  0     150f
cl2     outn  0     150f

.nodeset v(n1)=0.64 v(n2)=0.67 v(xbias.x)=1.11 v(xbias.g)=0.81 v(xbias.y)=0.65

.control
optran 1 1 1 1u 1m 0
op

* node table
let v_inp        = v(inp)
let v_src1       = v(xdut.s1)
let v_drain1     = v(xdut.d1a)
let v_o1cm       = (v(xdut.o1p) + v(xdut.o1n))/2
let v_src2       = v(xdut.s2a)
let v_ocm        = (v(pap) + v(pan))/2
let v_outcm      = (v(outp) + v(outn))/2
let i_ma         = -i(vdd)*1000
let i_buf_ma     = -i(vddb)*1000
print v_inp v_src1 v_drain1 v_o1cm v_src2 v_ocm v_outcm i_ma i_buf_ma

* gain from the source, from the pins, and of the first stage alone
ac dec 40 1e6 2e10
let hsrc = mag(v(pap) - v(pan))
let hpin = hsrc/mag(v(inp) - v(inn))
let h1   = mag(v(xdut.o1p) - v(xdut.o1n))/mag(v(inp) - v(inn))
let hre  = real(v(pap) - v(pan))
meas ac a_src find hsrc at=1e6 > /dev/null
meas ac a_pin find hpin at=1e6 > /dev/null
meas ac a_one find h1   at=1e6 > /dev/null
meas ac a_re  find hre  at=1e6 > /dev/null
let nsrc = hsrc/a_src
let npin = hpin/a_pin
let n1   = h1/a_one
meas ac f_src when nsrc=0.70711 fall=1 > /dev/null
meas ac f_pin when npin=0.70711 fall=1 > /dev/null
meas ac f_one when n1=0.70711   fall=1 > /dev/null
meas ac n_pk  max nsrc > /dev/null
let cin = imag((v(sp) - v(inp))/250/(v(inp) - v(cm)))/(2*pi*frequency)*1e15
meas ac c_in  find cin at=1e8 > /dev/null
let gain       = a_src
let gain_db    = 20*log10(a_src)
let gain1      = a_one
let noninv     = a_re/a_src
let bw_mhz     = f_src/1e6
let bw_pin_mhz = f_pin/1e6
let bw1_mhz    = f_one/1e6
let peaking_db = 20*log10(n_pk)
let cin_ff     = c_in
print gain gain_db gain1 noninv bw_mhz bw_pin_mhz bw1_mhz peaking_db cin_ff

* gain from the pins, for the model
set wr_singlescale
set wr_vecnames
let h_pin = (v(pap) - v(pan))/(v(inp) - v(inn))
wrdata postamp_gain.dat h_pin

* input-referred noise, white density at 100 MHz and 1 MHz to 1 GHz total
noise v(pap,pan) vd dec 40 1e6 1e9
setplot noise1
let vn_nv = inoise_spectrum[80]*1e9
print vn_nv
setplot noise2
let vn_uv = inoise_total*1e6
print vn_uv

* static transfer from the pins, for the model's output limit
dc vd -0.4 0.4 0.01
let vpin = v(inp) - v(inn)
let vpa  = v(pap) - v(pan)
wrdata postamp_dc.dat vpin vpa
.endc

.end
