# buffer: metal2 spacing at the gate lines and the ib pads

The first draw of the buffer failed DRC in both decks. Magic reported met2.2 (50 places) and met2.3b, and KLayout the matching m2.2 and m2.3ab.

The follower drain straps were carried at their full 0.92 um height out to the vdd rails, and the gate lines of the followers land on their tracks through via2 pads 0.34 um tall. Those pads came 0.105 um from the strap, under the 0.14 um spacing of metal2. Outside the devices the strap is now 0.1 um lower (0.82 um, 2.3 mA for 1.8 mA with ib 20% high).

The vss plate over the two sink rows is wider than 3 um, so metal2 next to it needs 0.28 um. The ib via pads at the sinks' outer edges were 0.265 um from it. The plate is now held 0.2 um inside the source straps, which keep their full width under the via columns.

Magic's full rules and the KLayout deck are then clean, and LVS matches.
