# layout: extracted fingers slow the channel transients

With the frontend drawn, Magic writes each finger as a device, 366 transistors where the schematic has 17. The THD transient at tt took 135 s against 21 s on the schematic. At that rate the dynamic-range bench, five such transients, would take about 11 minutes at each corner.

scripts/fingers.py joins fingers that share model, finger width, length and all four nets into one device with nf fingers and the summed junction areas and perimeters, and leaves out the 24 shorted dummies. Every extracted capacitor is kept. camtia.toml simulates that netlist (make extracted). The THD transient then takes 25 s, and the figures agree with the unjoined netlist within 0.4% (bandwidth 1444.2 against 1448.9 MHz, THD 1.306% against 1.306% at tt). frontend.toml keeps Magic's own netlist for its DRC, LVS and bandwidth row.
