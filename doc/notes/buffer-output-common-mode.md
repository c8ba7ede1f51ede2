# buffer: output common mode below 0.30 V at ss_cold with ib high

## 1. Failure

With 40 um followers the buffer output common mode was 0.276 V at ss_cold with both ib currents at 120 uA:

    cd /work/main && signoff sim signoff/camtia.toml postamp_ac --corner ss_cold --at ib_scale=1.2 --out build/signoff/postamp_w40

## 2. Cause

The post-amplifier output common mode falls to 1.24 V there, and the followers need about 0.96 V of Vgs, with body effect, at 1.8 mA.

## 3. Fix

The followers were widened to 56 um, which lowers Vgs by about 35 mV and adds about 7 fF to the load on the second stage. v_outcm is now 0.310 V in that case and 0.386 V at nominal ib. The upper end is 0.81 V (ff_hot, ib at 80 uA).
