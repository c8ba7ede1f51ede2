# layout: metal3 too close to the C1 plates

The C1 row first failed capm.11 in Magic (MiM cap to unrelated metal3, 1.34 um) and capm.2b_a in KLayout (bottom plate to metal3, 1.2 um), and Magic added met3.3c. The c1 and c1r trunks ended 0.95 um above the plates, and a metal3 strip that joined the four bottom plates to each other and to the vdd rails left notches between the plates.

The plates now stand 1.5 um apart with nothing between them, and their bottom plates are joined on metal4 below the row, from the via3 strip that the generator draws on each plate's right edge. The vdd rails run outside the row (x = 68 um, 1.7 um from the outer plates' capm) and meet that metal4 line through 2 x 2 via3 arrays. The top-plate lines sit 2.2 and 3.6 um above the cap layer, so the trunks end at least 1.75 um from it.
