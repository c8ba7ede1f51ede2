# dcloop: wake-up set by the integrator's slew from power-down

In power-down o1 is held at vss and vctl is pulled to vdd, so the 20 pF Miller capacitor holds the whole supply when en rises. The 100 nA tail must first lift o1 to the threshold of xm6 with vctl pinned at vdd (about 110 us at tt), and then slew vctl down to its operating level. The wakeup bench read 240 to 438 us from en rising (ff_hot to ss_cold, worst at zero photocurrent), which broke the 300 us row at tt, ss_cold and ss_hot. A permanently larger tail would raise the loop cutoff in proportion (see the step-recovery note).

Four more tail units (xmtb) now run through the switch xswb while wk is low. wk is held at vss in power-down and is charged after en by a long copy of pt (12 to 26 nA) into 2.45 pF, so the boost ends 95 to 160 us after en. Wake-up takes 53 to 94 us. xswb is l=0.5, so the boost leaks under 2 pA into the running tail, and the loop cutoff and phase margin are within 0.1% of their values without it.

Shown by `signoff sim signoff/modes.toml wakeup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 3 --out build/run/pd`.
