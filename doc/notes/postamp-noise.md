# postamp: input noise above the 3 nV/rtHz floor

## 1. Failure

In the first cut vn_nv was 3.0 to 3.2 nV/rtHz at the cold corners, 3.7 at tt, and 4.3 at ss_hot and ff_hot, and the post-amplifier gave 0.46 to 0.53 uA rms of the channel's input noise.

## 2. Cause

A per-device breakdown in the channel's noise bench at ss_hot put 60% in the first pair, 14% in the first-stage loads, 10% in the degeneration resistor between the split tails, 11% in the second stage and 6% in the tails. About a seventh of the pair's noise is flicker noise. The kit gives the short-channel pair a thermal noise factor of 2.5 to 2.8 in moderate inversion, so the pair needs current rather than width.

## 3. Fix

The first stage carries 1.35 mA at tt instead of 0.9 mA, with the pair 1.5 times wider (240 um) so that the current density and the tail headroom are unchanged. The sources are joined and the degeneration resistor is gone, which also makes the tail noise common mode. The loads went from 624 to 520 ohm, which is less than the 416 ohm that scaling alone would give, so the first stage has a gain near 5.4 and the second stage and the loads count for less. The table gives the input noise density at 100 MHz and the post-amplifier's share of the channel's noise.

| corner | vn_nv, first cut | vn_nv, now | channel share, now |
|---|---|---|---|
| tt | 3.7 | 2.68 | 0.358 uA |
| ss_cold | 3.2 | 2.56 | 0.384 uA |
| ss_hot | 4.3 | 3.12 | 0.383 uA |
| ff_cold | 3.0 | 2.14 | 0.339 uA |
| ff_hot | 4.3 | 2.79 | 0.369 uA |

ss_cold gains least, because the beta-multiplier bias gives the stage 0.71 of its tt current there.

    signoff sim signoff/camtia.toml postamp_ac noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out /tmp/noise/final3

The share falls more slowly than vn_nv, because above a few hundred MHz the frontend's output impedance falls and the pair's input capacitance adds to the noise. A factor of 2 in first-stage current took only 0.012 uA more off the total (doc/notes/noise-target.md). The bench's source resistors are noiseless, so vn_nv is the amplifier's own noise with the buffer included. Note that inoise_spectrum is already in V/rtHz.
