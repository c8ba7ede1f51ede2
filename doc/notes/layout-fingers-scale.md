# layout: extracted value with a scale suffix

After the redraw, `make extracted` stopped in scripts/fingers.py with "cannot read 'ps=1.0798k'". Magic gives the area and perimeter of the shared vdd diffusion in the XMB quad to one shorted dummy, whose source perimeter passed 1000 um, and writes such values with a k suffix. The old layout stayed just below (950 um), so the reader had only ever seen plain numbers.

fingers.py now reads the SPICE scale suffixes (f, p, n, u, m, k, meg, g), and tests/test_fingers.py checks a netlist with k values. The merged netlist then holds the twelve transistors with the widths and finger counts of the schematic, and the 36 shorted dummies are left out.
