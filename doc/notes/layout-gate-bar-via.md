# layout: drain via against the gate bar in the crossing row

The first DRC of the redrawn frontend reported metal1 spacing (met1.2 in Magic, m1.2 in KLayout) in the bottom row of the M2 quad. In that row the two halves send their lines across the centre gap to opposite trunks, so each line was given its own height, and the left half's drain line sat at 2.25 um above the cell centre. At L = 0.5 um and 1 um the generator puts the gate contacts at 2.535 um, and the via1 pad on the drain strip came 0.125 um from the gate bar.

The crossing rows of M2 now use drain lines at 1.8 and 0.9 um and gate lines at 0 and -0.9 um, still 0.9 um apart in the gap. M1 and M5 (L = 0.15 um) keep 2.25 um, because their gate contacts sit at 2.69 um and above. Both decks are clean.
