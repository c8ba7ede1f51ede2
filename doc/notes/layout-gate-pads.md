# layout: staggered gate contacts of short devices

The first draw of M1 and M5 (L of 0.15 um) left half of their gates unconnected and Magic reported metal1 pieces under the minimum area (met1.6). At minimum length the generator staggers the gate contacts, so alternate fingers have their pad at the bottom even with botc set to 0. The script strapped only the top row.

The script now sorts the gate pads into a top and a bottom row, lays a metal1 bar over each, and joins the two bars at the device's outer edge. A dummy's metal1 plate covers both rows. Magic's full rules and the KLayout deck are clean, and LVS matches the gate of every finger.
