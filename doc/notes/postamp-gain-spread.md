# postamp: gain spread over corners with a fixed ib

## 1. Failure

With the ideal 100 uA bench source the gain runs from 4.8 (ff_hot) to 10.1 (ss_cold), with 7.4 at tt:

    cd /work/main && signoff sim signoff/camtia.toml postamp_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/signoff/postamp

## 2. Cause

Both loads are res_high_po, which is 11 to 16% high at the ss corners and 12 to 15% low at the ff corners, and the gain of both stages follows RL. The first pair runs in weak to moderate inversion, so its gm/ID falls as 1/T. Strong degeneration would hold the gain at RL/Rs, but the noise of the degeneration resistor and the load headroom rule it out.

## 3. Fix

The fix belongs in the origin of ibpa. A current proportional to T/R of res_high_po (the beta multiplier's PTAT/R current) holds gm times RL. Runs with ib scaled that way for each corner (--at ib_scale=0.70 at ss_cold, 1.03 at ss_hot, 0.92 at ff_cold and 1.35 at ff_hot, build/signoff/postamp_origin) give gains from 6.1 to 8.5. v_ocm then stays between 1.28 and 1.60 V, because the drop I RL only grows with temperature. A current proportional to 1/R alone gives 5.4 to 9.3.
