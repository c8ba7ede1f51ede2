# layout: R1 split into equal halves

R1 was one 1.41 x 0.7 um strip, which cannot sit in an A B B A row. Two halves in series (0.35 um each) would pass LVS, since series strips merge into one of 0.7 um, but each strip carries its own head resistance of about 221 ohm (generic model) or 255 ohm (the 1p41 model that Magic extracts), so R1 would grow from 416 to 670 ohm in the extracted netlist.

R1 is therefore two parallel 1.41 um strips of 2.58 um, and the schematic gives it as one res_high_po of w = 2.82 um and l = 2.58 um, which is how LVS merges parallel strips (widths add, lengths equal). frontend_op gives 442 ohm at tt (439 before), 500 ohm at ss_cold (494) and 381 ohm at ff_hot (382). By the 1p41 model's own figures (255 ohm a head, 230 ohm/um), the extracted pair is 424 ohm at tt against 416 ohm for the old single strip.
