# frontend: noise of one side above budget

## 1. Failure

The input-referred white density of M3, M4 and M5 of one side is 17.1 to 18.3 pA/rtHz at 100 MHz over the five corners, against 14 pA/rtHz in the architecture budget. Integrated from 1 MHz to 1 GHz, both sides of the frontend give 0.77 to 0.89 uA rms (0.89 uA at ss_hot), without the bench's sinks and vb3 diode. frontend_ac prints d_side_pa, d_m3_pa, d_m4_pa, d_m5_pa and in_rms_ua.

    signoff sim signoff/camtia.toml frontend_ac --corner ss_hot --out build/signoff/frontend

## 2. Cause

The kit's channel noise is about twice the long-channel value. At tt M4 gives 12.9 pA/rtHz (12.4 of it thermal) with gm4 of 4.3 mS, where 4kT gm4 alone would give 8.4 pA/rtHz. M3 gives 9.6 pA/rtHz at gm/ID of 5.9 (gm3 of 2.3 mS), and M5 gives 7.4 pA/rtHz. M4 alone therefore nearly fills the 14 pA/rtHz of the architecture, whatever M3 and M5 do.

## 3. Fix

This cut leaves the noise as it is. A longer M4 (L=1.5 um, W=90 um) brings one side to 16.5 to 17.6 pA/rtHz and raises the transimpedance by 1 dB, but lowers the output pole to 2.7 GHz at ff_hot. M3 would need longer units (gm/ID near 3) to drop to about 7 pA/rtHz, which changes the vb3 reference as well. The plan's own fallback, low-pass filtering the replica output before the post-amplifier, removes the replica's half of in_rms_ua, about 0.55 uA in quadrature.

The channel's noise row should be checked with the post-amplifier and sinks in place before the frontend is changed.
