# postamp: input capacitance of the first pair

## 1. Failure

A private run of the postamp_ac deck with a plain resistor-loaded first stage (no cascode, pair W of 100 um) gave 153 fF on each input at a stage gain of only 1.75, and the capacitance grew with every step toward the target gain.

## 2. Cause

The overlap and fringe Cgd of nfet_01v8 is about 0.44 fF/um, independent of L, and the Miller effect multiplies it by (1 + A1). The pair width itself is set by headroom, because the 0.87 V input common mode at ss_cold allows only about 3 uA per um of width.

## 3. Fix

A cascode on the first stage leaves Cgd multiplied by about 2. With the 160 um pair of the first cut cin_ff was 183 to 198 fF. The pair is now 240 um for noise (doc/notes/postamp-noise.md), and its sources are joined, which removes the bootstrap of Cgs through the degeneration, so cin_ff is 343 to 372 fF:

    signoff sim signoff/camtia.toml postamp_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out /tmp/noise/final3

The channel bandwidth at ss_hot went from 1320 to 1252 MHz with it, against the 700 MHz limit and the 900 MHz stretch. The frontend's output section was budgeted with about half this load, so the frontend_ac bench, which loads outs with this cell, now gives 1455 MHz at ss_hot instead of 1627 MHz (doc/notes/postamp-pair-headroom-bandwidth.md).
