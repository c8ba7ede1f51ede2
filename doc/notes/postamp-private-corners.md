# postamp: private runs disagreed with the sign-off runs

## 1. Failure

Private ngspice runs that loaded sky130.lib.spice with the ss section gave tail_margin = 0.055 V at ss_cold, while the sign-off run of the same cell gave 0.042 V:

    cd /work/main && signoff sim signoff/camtia.toml postamp_ac --corner ss_cold --out build/signoff/postamp

## 2. Cause

The library's ss section carries nominal resistors and capacitors, but the sign-off corners put res and cap high at ss and low at ff. The sign-off runs also use ngspice's hsa compatibility mode, which changes the operating point of the sky130 devices.

## 3. Fix

Private sweeps now include the header that signoff writes at the top of each run.sp (build/signoff/OUT/spec/BENCH/CORNER/run.sp) and set ngbehavior=hsa in .spiceinit. The two then agree to four digits.
