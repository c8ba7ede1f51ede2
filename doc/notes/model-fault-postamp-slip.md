# model: a post-amplifier slip that moves the model's bandwidth

## 1. Failure

The planted fault that must move a figure of the model typed the post-amplifier's estimated output wire loads in pF. A drawn block loses its wire loads, so once the post-amplifier was drawn the patch no longer applied.

## 2. Cause and candidates

The replacement must be a slip that exists in the drawn block too, so it is a size typed wrong, and it must take model.bw_mhz below 700 MHz at tt. Slips of the degeneration resistor xrs2 and the source capacitor xcs2 were tried first, on the schematic post-amplifier without its wire loads (model bench at tt; clean, 1377.6 MHz on the model and 1400.5 MHz on the channel).

| slip | model.bw_mhz | channel bw (MHz) |
|------|--------------|------------------|
| xrs2 l 2.5 to 25 | 1478.9 | 2635 |
| xrs2 w 5.73 to 0.69 | 1470.1 | 2734 |
| xrs2 l 2.5 to 0.5 | 1200.6 | 1201 |
| xrs2 l 2.5 to 0.25 | 1176.3 | 1183 |
| xrs2 w 5.73 to 57.3 | 1097.8 | 1131 |
| xcs2 w 13 to 1.3 | 1241.8 | 1229 |
| xcs2 w 13 to 3 | 1267.9 | 1251 |
| xcs2 3 by 3 | 1233.5 | 1222 |
| xcs2 w 13 to 130 | 1496.9 | 1680 |
| xcs2 130 by 130 | 1422.7 | 1682 |
| xm2a, xm2b w 44 to 144 | 1008.0 | 1076 |
| xmc1a, xmc1b w 60 to 600 | 848.0 | 922 |
| xm2a, xm2b w 44 to 440 | 436.4 | 470 |

A larger degeneration resistor or source capacitor moves the source zero down and peaks the channel, and a smaller one loses the peaking and part of the gain, so none of them halves the bandwidth. A wider second pair loads o1n and o1p, which the 520 ohm first-stage loads drive, and leaves the bias where it was.

## 3. Fix

The fault postamp_second_pair_width types xm2a and xm2b 440 um wide, in cells/postamp.spice and in the device table of layout/postamp.tcl, and `make extracted` redraws and extracts the block before the model bench runs. On the drawn post-amplifier the model reads 386 MHz against 1377 MHz clean, and model_bandwidth fails.
