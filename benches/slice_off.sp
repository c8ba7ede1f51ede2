slice_off  one channel off beside a running core, and the core off under a running slice
* ------------------------------------------------------------------------------
* slice_off.sp  channel off beside a running core, and core off
* ------------------------------------------------------------------------------
* The blocks are wired as in camtia, but the core and the channel take enables
* and supplies of their own, as in the four-channel array. Both copies start
* from a supply ramp, so no node set picks their state.
.include ../cells/frontend.spice
.include ../cells/dcloop.spice
.include ../cells/postamp.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/slice.spice

.subckt lane vdd vss in outp outn rssi ifr ibp ibpa ibbuf ibloop on
xfe    vdd vss in   inr  outs outr  ifr    ibp on  frontend
xloop  vdd vss outp outn in   inr   ibloop on  rssi dcloop
xpa    vdd vss outs outr pap  pan   ibpa   postamp
xbuf   vdd vss pap  pan  outp outn  ibbuf  buffer
cpd    vdd in   200f
cloadp outp vss 150f
cloadn outn vss 150f
rrssi  rssi vss 10k
.ends

* ---------------------------------------------------------------- channel off, core running
* The slice and the lane have supplies of their own, at the core's voltage,
* so that what the channel draws is read apart from the core.
vca    vca    0      pwl(0 0 1u {vdd})
vsa    vsa    0      pwl(0 0 1u {vdd})
vla    vla    0      pwl(0 0 1u {vdd})
rcea   vca    cena   2k
rlea   0      lena   2k
xba    vca 0 cena   n1a  n2a  nva  pva  runa bias
xsa    vsa 0 lena   runa n1a  n2a  nva  pva  ifra ibpa ipaa ibua iloa ona slice
xla    vla 0 ina    outpa outna rssia ifra ibpa ipaa ibua iloa ona lane

* ---------------------------------------------------------------- core off, channel enabled, 1 mA
vcb    vcb    0      pwl(0 0 1u {vdd})
vlb    vlb    0      pwl(0 0 1u {vdd})
rceb   0      cenb   2k
rleb   vcb    lenb   2k
xbb    vcb 0 cenb   n1b  n2b  nvb  pvb  runb bias
xsb    vcb 0 lenb   runb n1b  n2b  nvb  pvb  ifrb ibpb ipab ibub ilob onb slice
xlb    vlb 0 inb    outpb outnb rssib ifrb ibpb ipab ibub ilob onb lane
ipdb   vlb    inb    pwl(0 0 1u 1m)

.save i(vla) i(vlb) i(vca) i(vsa) v(runa) v(ona) v(runb) v(onb) v(inb)

.control
tran 50n 40u 0 50n

* mean over the last 10 us
let late     = time ge 30u
let nlate    = mean(late)
let i_lane   = -mean((i(vla) + i(vsa)) * late) / nlate * 1e6
let i_core   = -mean(i(vca) * late) / nlate * 1e6
let v_run    = mean(v(runa) * late) / nlate
let v_on     = mean(v(ona) * late) / nlate
let v_run_b  = mean(v(runb) * late) / nlate
let v_on_b   = mean(v(onb) * late) / nlate
let v_in_b   = vecmax(v(inb) * late)
echo "i_channel_off_ua = $&i_lane"
echo "i_core_on_ua = $&i_core"
echo "v_run_core_on = $&v_run"
echo "v_enable_lane_off = $&v_on"
echo "v_run_core_off = $&v_run_b"
echo "v_enable_core_off = $&v_on_b"
echo "v_in_core_off = $&v_in_b"
.endc
.end
