# postamp: input noise above the 3 nV/rtHz floor

## 1. Failure

vn_nv is 3.0 to 3.2 nV/rtHz at the cold corners, 3.7 at tt, and 4.3 at ss_hot and ff_hot:

    cd /work/main && signoff sim signoff/camtia.toml postamp_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/signoff/postamp

## 2. Cause

A per-device breakdown at ss_hot and 100 MHz (noise with one point per summary) puts 59% in the first pair, of which about a quarter is flicker noise even at 100 MHz. The first-stage loads add 13%, the degeneration resistor 11%, the second stage 10% and the split tails 6%. The kit gives the short-channel pair a thermal noise factor of 2.5 to 2.8 in moderate inversion, against about 1.3 in weak inversion, so the review's estimate for 1 mA a side is optimistic for this model.

## 3. Fix

Not fixed in the first cut. Lower noise needs more first-stage current at the same current density, which raises the input capacitance in proportion, so the stage stops at 450 uA a side. The bench's source resistors are noiseless, so vn_nv is the amplifier's own noise with the buffer included. Note that inoise_spectrum is already in V/rtHz. An early version of the bench took its square root and printed a meaningless value.
