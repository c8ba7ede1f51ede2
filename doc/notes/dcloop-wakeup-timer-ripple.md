# dcloop: supply ripple through the wake-up timer

With the wake-up boost in place, the supply bench read 0.46 uA of input-referred ripple at 1 MHz at tt, ten times the 0.04 uA of the channel before power-down was added. The timer's MIM returned wk to vss, so in operation wk sat at the DC level of vdd while vdd rippled. The boost switch xswb, whose gate is wk and whose source is vdd, then saw the ripple as its gate-source voltage and let a modulated current into the integrator's tail. Taking the boost devices out of a copy of the deck brought the ripple back to 0.040 uA, and driving en from vdd in place of its own source changed nothing.

The MIM now returns to vdd, so wk follows the ripple and xswb stays off. The supply bench gives 0.021 to 0.058 uA at 1 MHz and 0.046 to 0.188 uA at 100 MHz over the five corners, and the wake-up row is unchanged (95.5 us worst, at ss_cold). During a wake-up wk is held at vss by xmhwk until the enable line rises, so the timer starts from the same point as before.

Shown by `signoff sim signoff/camtia.toml supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and `signoff sim signoff/modes.toml wakeup` at the same corners.
