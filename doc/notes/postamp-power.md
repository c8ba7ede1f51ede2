# postamp: supply power at ff_hot

## 1. Failure

With the post-amplifier on beta-multiplier current, the power row read 20.34 mW at ff_hot against its 21 mW limit, up from 18.25 mW. The row is judged at every corner, not at tt alone, and the frontend's booster sources are still to be added.

    signoff sim signoff/camtia.toml power --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out /tmp/noise/final

## 2. Cause

The beta-multiplier current at ff_hot is 1.37 times its tt value, so the post-amplifier drew 4.47 mA there instead of 3.0 mA. The second stage carried 2 mA of it at tt, more than its noise share needs.

## 3. Fix

The second stage runs at 0.75 mA a side (tails of 600 um), with 490 ohm loads that keep the 0.37 V drop for the follower headroom and 215 ohm of degeneration that keeps the gain. The source-peaking capacitor went from 0.45 to 0.34 pF so that its zero stays where it was, since the larger resistor alone raised ss_cold peaking from 0.21 to 0.52 dB. Power is now 13.78 mW at tt and 19.08 mW at ff_hot, and the post-amplifier draws 3.80 mA at ff_hot.
