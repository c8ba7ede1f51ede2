* ------------------------------------------------------------------------------
* camtia.spice  receiver channel top level
* ------------------------------------------------------------------------------
.include frontend.spice
.include dcloop.spice
.include postamp.spice
.include buffer.spice
.include bias.spice
.include slice.spice

.subckt camtia vdd vss in outp outn en rssi

xbias  vdd vss en   n1   n2   nv    pv     run bias
xslice vdd vss en   run  n1   n2    nv     pv  ifr ibp ibpa ibbuf ibloop on slice
xfe    vdd vss in   inr  outs outr  ifr    ibp on  frontend
xloop  vdd vss outp outn in   inr   ibloop on  rssi dcloop
xpa    vdd vss outs outr pap  pan   ibpa   postamp
xbuf   vdd vss pap  pan  outp outn  ibbuf  buffer

.ends camtia
