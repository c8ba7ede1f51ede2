* ------------------------------------------------------------------------------
* channel.inc  channel under test with photodiode and receiver loads
* ------------------------------------------------------------------------------
.include ../cells/camtia.spice

vdd    vdd  0    {vdd}
xdut   vdd  0    in   outp outn camtia

* photodiode, cathode at vdd
cpd    vdd  in   200f

* receiver inputs
cloadp outp 0    150f
cloadn outn 0    150f

* operating-point hints, tt values at zero photocurrent; each bench adds vctl
.nodeset v(in)=0.65 v(xdut.inr)=0.65 v(xdut.outs)=0.99 v(xdut.outr)=0.99
.nodeset v(xdut.vb3)=0.91 v(xdut.xbias.n1)=0.64 v(xdut.xbias.n2)=0.67
.nodeset v(xdut.xbias.x)=1.11 v(xdut.xbias.g)=0.81 v(xdut.xbias.y)=0.65 v(xdut.vbp)=0.76
