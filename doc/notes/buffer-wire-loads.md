# buffer: estimated wire loads fail LVS

The first LVS run of the drawn buffer stopped with "the schematic holds ideal elements, which can't be drawn: cw_outp, cw_outn". These were the 10 fF estimates on outp and outn. The group is removed from cells/buffer.spice, because the extracted netlist now carries the wiring. It holds 49.6 fF on outp and 49.7 fF on outn, most of it between the interleaved drain and source strips of the sinks.
