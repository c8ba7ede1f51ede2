# postamp: first-stage pole below 4 GHz at ss_hot

## 1. Failure

bw1_mhz, the first stage from its pins to its outputs, is 2490 MHz at ss_hot and 2740 to 3370 MHz at the other corners:

    cd /work/main && signoff sim signoff/camtia.toml postamp_ac --corner ss_hot --out build/signoff/postamp

## 2. Cause

The stage has a 624 ohm load and a gain of 3.4 into the cascode drains and the gate of the second pair, about 100 fF in all. The gain needed from the stage and its current, which headroom and input capacitance limit, fix the product of the two.

## 3. Fix

Source peaking compensates: a 0.45 pF MIM across the second stage's degeneration puts a zero near the first stage's pole, and a 0.8 pF MIM does the same in the first stage. The cascade from the pins (bw_pin_mhz) is 3070 MHz at ss_hot, which is what two 4.7 GHz poles would give, with no peaking above 0.1 dB at any corner. From the 250 ohm source, bw_mhz is 2200 MHz at ss_hot, because the source resistance and the input capacitance add a pole near 3.4 GHz.

The first stage has since lost its degeneration and with it the 0.8 pF peaking capacitor, which then did nothing, and its loads are 520 ohm with a 240 um pair. bw1_mhz is 2127 MHz at ss_hot and 2228 to 3050 MHz at the other corners, and bw_pin_mhz is 3455 MHz at ss_hot. The second stage's peaking capacitor is 0.34 pF across 215 ohm. From the 250 ohm source bw_mhz is 1948 MHz at ss_hot, and the channel's bandwidth is 1252 MHz there.

