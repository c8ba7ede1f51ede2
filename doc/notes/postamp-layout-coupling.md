# postamp: wiring capacitance of the signal pairs

## 1. Failure

The first extraction of the drawn post-amplifier (signoff extract, capacitors summed by net) gave unequal loads on the two sides of each pair, and postamp_ac on it read 1456 MHz at ff_hot against the 1400 MHz row, with 418 fF of input capacitance:

| net pair   | first draw (fF) | coupling between the twins (fF) |
|------------|-----------------|---------------------------------|
| inp, inn   | 31.1, 25.6      | 0.4                             |
| o1n, o1p   | 31.8, 28.1      | 4.0                             |
| outp, outn | 17.3, 15.4      | 3.1                             |

## 2. Cause

In an A B B A row the A line runs over the whole row and the B line over its middle only, so the A net of every pair carried more metal3. The drain bands were ordered as the nets came: o1n next to o1p and outp next to outn, so each pair coupled across 0.3 um over 10 to 20 um, which a differential signal sees twice. The d1a band lay 0.3 um under the inp gate line, and d1a swings about twice the input in the opposite sense, so its 10 fF counted about three times at the input.

## 3. Fix

The two lines of each signal pair in a row are drawn over one span. The bands are ordered so that each gate line faces a net that moves with it (s2a under o1n, d1b under inp), the twins of a pair sit at the far ends of the band stack, and the bands of the first pair and the cascodes start 0.45 um or more lower. The extraction then gives inp 29.4, inn 30.1, o1n 32.0, o1p 32.3, outp 17.5 and outn 17.5 fF, and postamp_ac reads 1475 MHz at ff_hot with 405 fF at the input. About 3.7 fF remains between o1n and o1p and 3.6 fF between outp and outn, from the interdigitated load strips and their heads.

Moving the cascode bands apart gained less than 1 fF on o1n and o1p: the 12 fF from o1n to d1a is mostly the cascode's own drain and source strips, which the model of the transistor does not hold. The schematic without wire loads reads 1736 MHz at ff_hot, so the drawn block loses about 15%, most of it at o1n and o1p (bw1_mhz 2939 to 2251 MHz) and the rest at the inputs.
