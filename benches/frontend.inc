* ------------------------------------------------------------------------------
* frontend.inc  frontend under test with its bias, sinks and post-amplifier load
* ------------------------------------------------------------------------------
.include ../cells/frontend.spice
.include ../cells/postamp.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/slice.spice

vdd   vdd 0 {vdd}
Xdut  vdd 0 in inr outs outr ifr ibp on frontend

* photodiode, cathode at vdd as in the channel
Ipd   0 in dc 0 ac 1
Cpd   vdd in 200f

* cancellation sinks at the standing current
Isink 0 gsink 120u
XMsd  gsink gsink 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs   in    gsink 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsr  inr   gsink 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* post-amplifier load, with its buffer and receiver inputs, on a supply of its own
vddl  vddl 0 {vdd}
Ipa   vddl ibpa 100u
Ibf   vddl ibbf 100u
Xpa   vddl 0 outs outr pap pan ibpa postamp
Xbuf  vddl 0 pap pan outp outn ibbf buffer

* Core and slice on the second supply, so that i(vdd) stays the frontend's
* own; the slice's ifr, ibp and enable line feed the frontend, and its other
* outputs go to stand-in diodes.
Xbias  vddl 0 vddl n1 n2 nv pv run bias
Xslice vddl 0 vddl run n1 n2 nv pv ifr ibp iba ibb ibl on slice
XMda  iba iba 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMdb  ibb ibb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMdl  ibl ibl 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Clp   outp 0 150f
Cln   outn 0 150f

.nodeset v(in)=0.6 v(inr)=0.6 v(outs)=0.95 v(outr)=0.95 v(xdut.g1)=1.45 v(xdut.g1r)=1.45
.nodeset v(n1)=0.64 v(n2)=0.67 v(xbias.x)=1.11 v(xbias.g)=0.81 v(xbias.y)=0.65
