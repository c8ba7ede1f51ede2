# dcloop: sink noise above the 6 pA/rtHz budget

The standing sink's gate filter was first 0.1 Mohm and 2 pF (800 kHz), so the resistor noise reached the sink and gave 35 pA/rtHz at 1 MHz. It is now 0.5 Mohm and 10 pF (30 kHz), which gives 17 pA/rtHz at 1 MHz and 5.2 pA/rtHz white at 120 uA.

The white floor is still above budget. Both sinks at the standing current give about 7.4 pA/rtHz together, against 6, and the channel noise of the sink transistor is 90% of it. Lower noise needs a lower gm at 120 uA, that is a smaller W/L or more degeneration, and either one costs range at 0.55 V on in. The sink (w=15 l=0.5 over 250 ohm) reaches 888 uA at ss_hot and 1120 uA at ss_cold, so about 10% of range is left to trade. A longer sink (w=30 l=1) was tried and lowered only the flicker part. The signal sink's vctl filter (80 kohm and 2 pF, corner held above 500 kHz) adds kT/C noise of about 0.08 uA rms at 500 uA.

Shown by a scratch .noise run at tt (not kept in the project, the sink current read through a current-controlled source, 1 MHz to 1 GHz), which gave 0.17 uA rms for the standing sink and 0.22 uA rms for the signal sink at 500 uA. In the channel noise deck at tt (signoff sim signoff/camtia.toml noise --corner tt) the two sink transistors give 0.16 uA rms each, 0.23 uA with the rest of the block, of 0.99 uA in total, against about 0.19 uA planned.

The standing sink has no range to keep, so its degeneration is now 2.05 kohm (six res_high_po of w=0.69 l=25, 0.25 V at 120 uA), with the replica and the integrator's bias copy on the same unit resistor so that both still carry 20 uA. Its share of the channel noise fell from 0.15 to 0.19 uA to 0.075 to 0.10 uA, and the transistor now gives less of it than its resistors. Vds - Vdsat of the standing sink is 0.14 V or more at every corner, least at ss_hot. The signal sink was swept from 15 to 80 um and 250 to 750 ohm, and every size that keeps 800 uA of range at ss_hot with in at 0.55 V stayed between 0.157 and 0.181 uA, so it is unchanged (doc/notes/noise-target.md).

    signoff sim signoff/camtia.toml noise dcloop_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out /tmp/noise/final3
