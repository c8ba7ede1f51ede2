# layout: metal1 notches at the small devices' gate contacts

The first DRC of the frontend with its local references reported metal1 spacing (met1.2 in Magic, m1.2 in KLayout) at the enable inverter, at both holds and at the vb3 exit of XR3d. At L = 0.15 um the generator draws each gate contact with a metal1 pad 0.29 um wide, and the 0.23 um strap from the pad of XMEn up to the gate bar left a 0.03 um notch under the bar. On the holds (W = 0.42 um) a via1 centred on the gate contact came 0.135 um from the strips' metal1, which ends 0.06 um above the diffusion contacts. The strap from the head of XR3d to its via stack was narrower than the head and met the via pad 0.01 um past the head's edge.

Each strap now takes the width of the pad it leaves (0.29 um at a gate contact, 0.59 um at a resistor head), and the holds' gate vias sit 0.1 um above the contact. Both decks are clean.
