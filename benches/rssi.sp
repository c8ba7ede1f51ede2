camtia rssi: signal-strength output against average photocurrent
.include channel.inc
.nodeset v(xdut.xloop.vctl)=0.84 v(xdut.xloop.vsink)=0.84

ipd vdd in dc 0

.control
optran 1 1 1 1u 1m 0
save rssi outp outn xdut.xloop.vctl

* dark operating point
op
let residual_mv = 1000*(v(outp)-v(outn))
let vctl = v(xdut.xloop.vctl)
print residual_mv vctl

* A point that does not converge stops the sweep, and the short sweep
* voids the run below.
dc ipd 0 500u 50u
let rssi_ua = 1e6*v(rssi)/@rrssi[resistance]
let points = length(rssi_ua)

if points = 11
  * loop residual at every point, for the post step
  foreach index 0 1 2 3 4 5 6 7 8 9 10
    let residual_mv = 1000*(v(outp)[$index]-v(outn)[$index])
    let vctl = v(xdut.xloop.vctl)[$index]
    print residual_mv vctl
  end

  * rssi above its dark reading against I/10 at 50, 200 and 500 uA
  let dark_ua = rssi_ua[0]
  let err50_pct  = 100*abs((rssi_ua[1]-dark_ua)/5 - 1)
  let err200_pct = 100*abs((rssi_ua[4]-dark_ua)/20 - 1)
  let err500_pct = 100*abs((rssi_ua[10]-dark_ua)/50 - 1)
  print dark_ua err50_pct err200_pct err500_pct

  * A clipped difference mirror still reads its own leakage, tens of pA, so
  * a dark reading under 0.1 uA is taken as clipped and voids the run.
  if dark_ua > 0.1
    let err_pct = err50_pct
    if err200_pct > err_pct
      let err_pct = err200_pct
    end
    if err500_pct > err_pct
      let err_pct = err500_pct
    end
    print err_pct

    set wr_singlescale
    set wr_vecnames
    wrdata rssi.dat rssi_ua
  else
    echo "error: dark reading $&dark_ua uA, the difference mirror clips"
  end
else
  echo "error: the photocurrent sweep stopped after $&points of 11 points"
end
.endc
.end
