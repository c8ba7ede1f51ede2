# postamp: via3 on the deep n-well tap

## 1. Failure

The first DRC of the drawn post-amplifier reported one place in both decks, the vdd tap on the top edge of the first pair's deep n-well ring: m3.6 (metal3 area under 0.24 um2) and via3.5 (metal3 enclosure of via3 under 0.09 um on two adjacent edges).

## 2. Cause

The tap is a stack of mcon, via1, via2 and via3 under the vdd vertical. The only metal3 there was the 0.34 um square that the via2 contact carries, which is too small for the via3 on top of it.

## 3. Fix

A 0.6 um metal3 pad is painted under the via3. Magic's full rules and the KLayout deck are clean.
