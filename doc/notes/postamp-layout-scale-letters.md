# postamp: scale letters in the extracted netlist

## 1. Failure

The first `make extracted` of the drawn post-amplifier stopped in scripts/fingers.py:

    error: build/extracted/postamp.spice: cannot read 'ps=2.85266k' in 'X91 vss vss vss vss sky130_fd_pr__nfet_01v8 ...'

## 2. Cause

Magic puts the junction area and perimeter of a whole net on one of its devices. The sources of the 336 tail fingers are all on vss, so one dummy of the second tails took 392.6 um2 and 2852.66 um of perimeter, which Magic writes with a scale letter. fingers.py read plain numbers only.

## 3. Fix

fingers.py reads the SPICE scale letters (t, g, meg, k, m, u, n, p, f), and tests/test_fingers.py reads the line above. The merged netlist then holds 628 fingers in 10 devices, with 20 shorted dummies left out.
