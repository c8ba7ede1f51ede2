# noise: contribution lists follow the cells

## 1. Failure

After the post-amplifier's degeneration resistor was split and then removed, the noise bench stopped with `RHS "p_postamp + inoise_total_r.xdut.xpa.xrs1.rbody^2" invalid`, and signoff voided the run.

## 2. Cause

The bench adds each group from a list of named noise vectors. A device that is renamed or removed leaves a name that ngspice cannot find, and ngspice prints an error instead of a zero.

## 3. Fix

The lists name exactly the devices of the committed cells. A change of device names in frontend.spice, dcloop.spice or postamp.spice needs the same change in benches/noise.sp, and a void noise run with this message points there. The remainder row (bias, buffer, integrator and vctl filter) needs no list, and a scratch run that named all of those devices matched it at tt.
