# layout: stacked vias and line corners

The same DRC run reported metal3 under its minimum area (met3.6, 0.24 um2) at every point where a via3 sits on a via2, and metal3 and metal4 width (met3.1, met4.1) at the corners of the ifr crossing and the vb5 line. A via2 and a via3 stacked at one point leave only their own pads on metal3, 0.43 by 0.34 um, and a 0.3 um line that ends on the centre line of another leaves a 0.15 um step at the corner.

Every via2 to via3 stack now carries a 0.5 um metal3 square, and lines that meet at a corner run half their width past each other. Both decks are clean.
