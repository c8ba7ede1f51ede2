# frontend: measuring f0 and Q of the input section

## 1. Failure

The input section was first measured on -V(g1)/I_pd, taken as the booster's second-order low-pass. It read Q of 1.5 at ss_cold with a booster gain of only 0.74, where the section cannot exceed about 0.7, and Q fell little as A was lowered. This was in the one-side scratch bench, before frontend_ac existed.

## 2. Cause

V(g1) is not a pure low-pass. Cgs1 and Cgd2 couple `in` to `g1`, which gives M2 a right-half-plane zero at gm2/(Cgs1 + Cgd2), near 3 GHz. Its magnitude rises near f0 and its phase lags, so the reading overstated Q. With M2 at 200 um (A of 1.1, read as Q of 1.6 on V(g1)) a pole-zero run put the complex pair at 2.2 GHz with Q of 1.0.

## 3. Fix

frontend_ac measures the transfer from I_pd into M1's channel current, gm1 (V(g1) - V(in)) - gmbs1 V(in) + gds1 (V(outs) - V(in)), built from the operating point's small-signal parameters. A probe inside the cell is not allowed. In the scratch cell a 0 V source in series with M1's drain gave f0 within 9% and the peak within 0.5 dB, the rebuilt current reading slightly high on both. This transfer has a zero near the booster pole, so q reads the response a designer sees rather than the pole pair alone, and the ngspice pz analysis is kept out of the bench because it stopped at its iteration limit.

    signoff sim signoff/camtia.toml frontend_ac --corner ff_cold --out build/signoff/frontend
