# dcloop: step recovery set by the integrator's slew

## 1. Result

After a step of average photocurrent from 0 to 500 uA the differential output comes back within 10 mV of its final value in 55 to 142 us (ff_cold to ss_hot), from

    make recovery JOBS=8

on tree 7031aa8. No row of the specification bounds it, and the datasheet gives it in section 7.

## 2. Cause

The loop's small-signal cutoff is 13 to 29 kHz, which alone would give a recovery of some tens of microseconds. The integrator's first stage runs on a 100 nA tail into 20 pF, so vctl slews at about 5 mV/us, and it must move about 0.41 V (0.84 to 1.25 V at tt) to carry the 500 uA. For the first 40 us at tt the output stays limited at 624 mV while vctl ramps. A larger tail would shorten the ramp, but in weak inversion it raises the integrator's unity-gain frequency, and so the loop cutoff, in proportion. With 28.6 kHz at ff_cold against the 100 kHz limit, at most about three times the current fits. This was not tried, and nothing was changed.
