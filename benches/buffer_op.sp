buffer_op  buffer device table and strip currents
* ------------------------------------------------------------------------------
* buffer_op.sp  buffer device table and strip currents
* ------------------------------------------------------------------------------
* The device probes name schematic instances, so this deck runs with
* --schematic (make blocks).  buffer_ac gives the figures of the drawn buffer.
.include ../cells/buffer.spice

* ---------------------------------------------------------------- supplies and bias
* the bias point of buffer_ac
.param vicm     = {vdd - 0.40}
.param ib_scale = 1
vdd     vdd   0     {vdd}
vcm     cm    0     {vicm}
ibf     vdd   ibbf  {100u*ib_scale}
vinp    inp   cm    0
vinn    inn   cm    0

xdut    vdd   0     inp   inn   outp  outn  ibbf  buffer

.control
optran 1 1 1 1u 1m 0
op

* device table
let v_outp       = v(outp)
let sink_margin  = v(outp) - @m.xdut.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let sinkb_margin = v(outn) - @m.xdut.xmsb.msky130_fd_pr__nfet_01v8[vdsat]
let fol_margin   = v(vdd) - v(outp) - @m.xdut.xmfa.msky130_fd_pr__nfet_01v8[vdsat]
let vgs_fol      = v(inp) - v(outp)
let i_fol_ma     = @m.xdut.xmfa.msky130_fd_pr__nfet_01v8[id]*1e3
let i_sink_ma    = @m.xdut.xmsa.msky130_fd_pr__nfet_01v8[id]*1e3
let i_ib_ua      = @m.xdut.xmd.msky130_fd_pr__nfet_01v8[id]*1e6
print v_outp sink_margin sinkb_margin fol_margin vgs_fol i_fol_ma i_sink_ma i_ib_ua

* inner diffusion strips carry two fingers: the follower has 8, the sink 30
let strip_fol_ma  = 2*i_fol_ma/8
let strip_sink_ma = 2*i_sink_ma/30
print strip_fol_ma strip_sink_ma
.endc

.end
