# postamp: gain spread over corners with a fixed ib

## 1. Failure

With the ideal 100 uA bench source the gain ran from 4.8 (ff_hot) to 10.1 (ss_cold), with 7.4 at tt. The channel's transimpedance was 61.19 dBohm at ff_hot, 1.19 dB above the 60 dBohm limit against the 1.5 dB that the budget asks for.

## 2. Cause

Both loads are res_high_po, which is 11 to 16% high at the ss corners and 12 to 15% low at the ff corners, and the gain of both stages follows RL. ibpa was a flat sum of beta-multiplier and Vgs/R current. The first pair runs in weak to moderate inversion, so its gm/ID also falls as 1/T.

## 3. Fix

ibpa is now beta-multiplier current alone (xmab in bias.spice, 100 uA at tt). The beta multiplier runs in weak inversion, so its current goes as T/R of res_high_po and holds gm times RL of the first stage. It is 70 uA at ss_cold, 97 uA at ss_hot and ff_cold and 135 uA at ff_hot. The postamp_ac bench now takes ibpa from the bias cell, so the gain it prints includes that spread. The table gives the gain and the channel's transimpedance.

| corner | postamp gain | ac.zt_dbohm |
|---|---|---|
| tt | 9.93 | 65.92 |
| ss_cold | 9.69 | 64.44 |
| ss_hot | 10.82 | 67.68 |
| ff_cold | 10.20 | 64.77 |
| ff_hot | 8.66 | 65.36 |

The gain spread is 1.25 to 1 instead of 2.1 to 1, and the least margin is 4.4 dB at ss_cold. The post-amplifier's current at ff_hot is 1.37 times that at tt, which the power row sees (doc/notes/postamp-power.md).

    signoff sim signoff/camtia.toml postamp_ac ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out /tmp/noise/final3
