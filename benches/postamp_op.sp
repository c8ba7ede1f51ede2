postamp_op  post-amplifier device table and branch currents
* ------------------------------------------------------------------------------
* postamp_op.sp  post-amplifier device table and branch currents
* ------------------------------------------------------------------------------
* The device probes name schematic instances, so this deck runs with
* --schematic (make blocks).  postamp_ac gives the figures of the drawn block.
.include ../cells/postamp.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/slice.spice

* ---------------------------------------------------------------- supplies and bias
* the same drive and load as postamp_ac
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
rsp     cm    inp   250
rsn     cm    inn   250

xdut    vdd   0     inp   inn   pap   pan   ibpa  postamp
xbuf    vddb  0     pap   pan   outp  outn  ibbf  buffer
cl1     outp  0     150f
cl2     outn  0     150f

.nodeset v(n1)=0.64 v(n2)=0.67 v(xbias.x)=1.11 v(xbias.g)=0.81 v(xbias.y)=0.65

.control
optran 1 1 1 1u 1m 0
op

* ---------------------------------------------------------------- node table
let v_inp        = v(inp)
let v_src1       = v(xdut.s1)
let tail_margin  = v(xdut.s1) - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let v_drain1     = v(xdut.d1a)
let casc_margin  = v(xdut.d1a) - v(xdut.s1) - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let v_o1cm       = (v(xdut.o1p) + v(xdut.o1n))/2
let v_src2       = v(xdut.s2a)
let tail2_margin = v(xdut.s2a) - @m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vdsat]
let v_ocm        = (v(pap) + v(pan))/2
let i_ma         = -i(vdd)*1000
print v_inp v_src1 tail_margin v_drain1 casc_margin v_o1cm v_src2 tail2_margin v_ocm i_ma

* ---------------------------------------------------------------- branch currents
* The layout sizes its wires and vias by these.  An inner diffusion strip
* joins two fingers, so it carries 2/nf of its device's current.
let i_ib_ua     = @m.xdut.xmd.msky130_fd_pr__nfet_01v8[id]*1e6
let i_tail1_ma  = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id]*1e3
let i_tail2a_ma = @m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[id]*1e3
let i_tail2b_ma = @m.xdut.xmt2b.msky130_fd_pr__nfet_01v8[id]*1e3
let i_m1a_ma    = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[id]*1e3
let i_m1b_ma    = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[id]*1e3
let i_m2a_ma    = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id]*1e3
let i_m2b_ma    = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[id]*1e3
let strip_m1_ma = i_m1a_ma*2/48
let strip_mc_ma = i_m1a_ma*2/12
let strip_m2_ma = i_m2a_ma*2/8
let strip_t1_ma = i_tail1_ma*2/216
let strip_t2_ma = i_tail2a_ma*2/120
print i_ib_ua i_tail1_ma i_tail2a_ma i_tail2b_ma i_m1a_ma i_m1b_ma i_m2a_ma i_m2b_ma
print strip_m1_ma strip_mc_ma strip_m2_ma strip_t1_ma strip_t2_ma
.endc

.end
