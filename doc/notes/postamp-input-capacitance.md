# postamp: input capacitance of the first pair

## 1. Failure

A private run of the postamp_ac deck with a plain resistor-loaded first stage (no cascode, pair W of 100 um) gave 153 fF on each input at a stage gain of only 1.75, and the capacitance grew with every step toward the target gain.

## 2. Cause

The overlap and fringe Cgd of nfet_01v8 is about 0.44 fF/um, independent of L, and the Miller effect multiplies it by (1 + A1). The pair width itself is set by headroom: the 0.88 V input common mode at ss_cold allows only about 3 uA per um of width, so 450 uA takes 160 um.

## 3. Fix

A cascode on the first stage leaves Cgd multiplied by about 2. cin_ff is now 183 to 198 fF over the corners:

    cd /work/main && signoff sim signoff/camtia.toml postamp_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/signoff/postamp

This is still about twice the load that the frontend's 4 GHz output section assumes, so the item stays open. It can only come down if outs sits higher at ss_cold or the first stage runs at less current, which costs noise.
