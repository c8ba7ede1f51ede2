# frontend: active-inductor peaking and the output pole

## 1. Failure

With gm4 R5 raised toward the budgeted 1.5 (M5 at W=11 um gives 1.16 at tt and 1.60 at ss_cold, with M4 at 80/1 um) the transimpedance peaked by 2.9 dB at tt, 2.7 dB at ss_cold and 3.3 dB at ff_cold, against 1.2 dB for the frontend at ff_cold. The command below shows it once M5 is set to 11 um in cells/frontend.spice.

    signoff sim signoff/camtia.toml frontend_ac --corner ff_cold --out build/signoff/frontend

## 2. Cause

M4 at L=1 um (needed for headroom, see the note "frontend: headroom at ss_cold") has about 410 fF of Cgs4. The active inductor's inductance, about (R5 - 1/gm4) Cgs4/gm4, resonates in band with the 60 fF assumed for the post-amplifier pair, the 80 fF p-well junction and M1's drain. The input section adds its own rise at ff_cold.

## 3. Fix

M5 was widened to 16 um, so gm4 R5 is 0.61 to 1.06 over the corners and the peaking is 0.66 dB at ff_cold and 0.36 dB at tt. A lower R5 also lowers M5's noise. The cost is the output pole (fout_ghz, the -3 dB point of V(outs) over M1's channel current), which is 3.71 GHz at ss_hot and 3.49 GHz at ff_hot, against 4 GHz in the architecture budget. M5 at 11 um would reach 4.06 and 4.26 GHz at those corners. The frontend's own bandwidth is 1.69 GHz or more at every corner, set by the input section.

If the post-amplifier's first pair loads `outs` with more than 60 fF, M5 can be narrowed to get part of the inductive lift back.
