camtia wakeup: output settling after en rises and after a supply ramp with en high
* ------------------------------------------------------------------------------
* wakeup.sp  wake-up from power-down and from a supply ramp
* ------------------------------------------------------------------------------
.include powerdown.inc

.param light=0
ipd    vdd  in   dc {light*1u}

.save outp outn in xdut.run

.control
* ---------------------------------------------------------------- four cases
* en rises 10 us after the ramp's end, when the power-down state has settled.
* In the supply case en follows the ramp and the time counts from its end.
set tmax = 1u
set worst = 0
set void = 0
foreach ramp 0 1
  foreach light 0 500
    alterparam light=$light
    alterparam enramp=$ramp
    if $ramp eq 1
      set case = supply
      alterparam ten=1
      let tevent = 10u
    else
      set case = en
      alterparam ten=20u
      let tevent = 20u
    end
    reset
    let tstop = tevent + 400u
    tran 10n $&tstop 0 $tmax

    * final value, proved by the last 50 us
    let vd = v(outp) - v(outn)
    let last = time ge (tstop - 50u)
    let vfinal = mean(vd*last)/mean(last)
    let drift = vecmax(vd*last - 10*(1 - last)) - vecmin(vd*last + 10*(1 - last))
    if drift gt 1m
      echo "error: wakeup $case at $light uA still moves $&drift V over the last 50 us"
      set void = 1
    end

    * last time outside 10 mV of the final value
    let away = abs(vd - vfinal) gt 10m
    let t = (vecmax(time*away) - tevent)*1e6
    if t lt 0
      let t = 0
    end
    echo "t_{$case}_{$light}_us = $&t"
    if t gt $worst
      set worst = $&t
    end

    * time from en rising to run high, half the lowest supply
    if $ramp eq 0
      let up = (v(xdut.run) gt 0.855)*(time ge tevent)
      let trun = (vecmin(time*up + (1 - up)) - tevent)*1e6
      echo "t_run_{$light}_us = $&trun"
    end

    * highest input after the ramp, which the clamp holds down
    if $ramp eq 1
      let after = time ge tevent
      let vin = vecmax(v(in)*after)
      echo "v_in_max_{$light}_v = $&vin"
    end
  end
end

* a case that has not settled voids the run, since no figure is printed
if $void eq 0
  echo "t_wake_us = $worst"
end
.endc
.end
