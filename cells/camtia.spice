* ------------------------------------------------------------------------------
* camtia.spice  receiver channel top level
* ------------------------------------------------------------------------------
.include frontend.spice
.include dcloop.spice
.include postamp.spice
.include buffer.spice
.include bias.spice

.subckt camtia vdd vss in outp outn

xbias vdd vss vb3  vb5  ibpa  ibbuf ibloop vbp bias
xfe   vdd vss in   inr  outs  outr  vb3    vb5    vbp frontend
xloop vdd vss outp outn in    inr   ibloop dcloop
xpa   vdd vss outs outr pap   pan   ibpa   postamp
xbuf  vdd vss pap  pan  outp  outn  ibbuf  buffer

.ends camtia
