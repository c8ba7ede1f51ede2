# frontend: booster gain and input section Q

## 1. Failure

The first cut had M1 at W=60 um and R1 at about 970 ohm (l=3 um). The booster gain A = gm2 R1 came out at 2.3 at ss_cold, 4.9 at tt and 6.6 at ff_cold, against 1 to 2 in the architecture budget. The transfer from I_pd into M1's channel peaked by 4.8 dB at tt, and the transimpedance by 3 to 7 dB. It was seen in the one-side scratch bench, and frontend_ac now prints the same figures as a_boost, q and peaking_db:

    signoff sim signoff/camtia.toml frontend_ac --corner ff_cold --out build/signoff/frontend

## 2. Cause

A plain resistor load cannot hold A over corners with `in` at 0.65 V or less at ss_cold. A equals (gm/ID of M2) times the drop on R1, and that drop is vdd - Vgs2 - Vgs1. It was 0.10 V at ss_cold and 0.34 to 0.44 V at the fast corners, because the supply and both thresholds move the same way. M2 must run in weak inversion (gm/ID of 18 to 27) to keep `in` low at ss_cold, so A moves by a factor of three or more whatever R1 is.

## 3. Fix

A could not be held near 1 to 2, so the Q of the input section was held instead. R1 was cut to about 420 ohm at tt (w=1.41 um, l=0.6 um), which shortens the booster time constant, and M1 was narrowed to 12 um, which lowers gm1 and raises Vgs1 so that less voltage is left across R1. Q is now 0.61 to 0.78 over the five corners (0.78 at ff_cold) and f0 is 1.82 GHz at ss_hot. A still spans 0.28 (ss_cold) to 3.5 (ff_hot).

The cost is current. M2 carries 283 uA at tt and 718 uA at ff_hot, and the frontend takes 1.58 mA at tt against 1.45 mA in the power budget. A larger R1 (l=1 um) saves 35 uA a side at tt but lifts Q to 0.90 at ff_cold. M1 at 10 um with R1 at l=0.8 um gives 224 uA and Q of 0.78, at 1.45 GHz of bandwidth at ss_hot instead of 1.69 GHz.
