# postamp: load resistors split into strips

## 1. Failure

The loads (w = 2.85 um) must be split into two equal halves for the A B B A placement. The generator draws res_high_po only at its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), so a half of 2.85 um cannot be drawn. Two series halves of 2.85 um would each carry a head of about 115 ohm, so the load would rise from 510 to about 650 ohm at the same body length.

## 2. Cause

The kit's model gives each res_high_po one head of 345.8/(w + 0.156) ohm and a body of 317.4 (l + 0.247)/w ohm, so the head does not scale with a series split but does with a parallel one.

## 3. Fix

Each load is two parallel strips of 1.41 um at the schematic's length, in one generator cell of six strips (dummy, A, B, B, A, dummy). The schematic writes each load as one res_high_po of the summed width (w = 2.82 um), which LVS reaches by adding the widths of parallel strips. At tt the schematic reads about 516 ohm for the first load and the two extracted strips 510 ohm, because the head term of the narrower strips is not exactly half. The area and mismatch of each load are those of the 2.85 um device before.
