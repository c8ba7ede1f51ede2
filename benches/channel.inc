* ------------------------------------------------------------------------------
* channel.inc  channel under test with photodiode and receiver loads
* ------------------------------------------------------------------------------
.include ../cells/camtia.spice

vdd    vdd  0    {vdd}
xdut   vdd  0    in   outp outn en rssi camtia

* en from vdd through the output resistance of a driving gate
ven    endrv 0   {vdd}
ren    endrv en  2k

* photodiode, cathode at vdd
cpd    vdd  in   200f

* receiver inputs and the monitor's load
cloadp outp 0    150f
cloadn outn 0    150f
rrssi  rssi 0    10k

* operating-point hints, tt values at zero photocurrent; each bench adds vctl
.nodeset v(in)=0.65 v(xdut.inr)=0.65 v(xdut.outs)=0.99 v(xdut.outr)=0.99
.nodeset v(xdut.xfe.vb3)=0.91 v(xdut.n1)=0.64 v(xdut.n2)=0.67
.nodeset v(xdut.xbias.x)=1.11 v(xdut.xbias.g)=0.81 v(xdut.xbias.y)=0.65 v(xdut.ibp)=0.76
