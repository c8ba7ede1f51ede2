# frontend: headroom at ss_cold

## 1. Failure

The first cut used M4 at W=20 um and L=0.5 um. At ss_cold `outs` sat at 0.750 V and M1's Vds - Vdsat was -3 mV, so M1 left saturation. A 35 um M4 at the same length raised `outs` only to 0.829 V with a margin of 77 mV. It was seen in the one-side scratch bench that came before frontend_ac, and frontend_ac now prints the same figures as v_outs and m1_margin:

    signoff sim signoff/camtia.toml frontend_ac --corner ss_cold --out build/signoff/frontend

## 2. Cause

The kit's nfet_01v8 at L=0.5 um has a threshold of 0.70 V at ss and -40 C (0.62 V at tt), against the 0.64 V in the architecture's headroom table. With gm/ID near 7.7, Vgs4 was 0.88 to 0.96 V at ss_cold, so `outs` could not reach 0.88 V at 1.71 V.

## 3. Fix

M4 went to L=1 um and W=80 um. This kit's nfet has a lower threshold at 1 um than at 0.5 um (0.665 V against 0.70 V at ss_cold), so Vgs4 fell to 0.84 V at the same gm4. M1 was narrowed to 12 um at 0.15 um, which lowers the booster current and with it `in` to 0.61 V. `outs` is now 0.868 V and M1's margin 0.123 V at ss_cold, and 0.114 V at ss_hot.

The fix costs gain. gm4 is 4.3 mS at tt instead of 4 mS, so the transimpedance is 47.3 dBohm at tt and 45.8 dBohm at ff_cold. Holding 48 dBohm at tt needs gm4 near 4.0 mS. In the scratch sweep that was M4 at W=64 um, which took `outs` 24 mV lower at ss_cold and M1's margin under 0.1 V. A longer M4 (L=1.5 um, W=90 um) gives 48.3 dBohm at tt with a margin of 0.103 V, but its Cgs4 moves the output pole down to 2.7 GHz at ff_hot.
