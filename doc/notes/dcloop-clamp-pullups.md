# dcloop: clamp pull-ups too weak to follow a supply ramp

With run held low until the core runs, the vctl and vsink pull-ups (w=0.42 l=0.5) still could not lift vctl and its 20 pF Miller capacitor during a 10 us ramp. Their gates see only the supply, which is near the PMOS threshold until the core starts at 1.2 to 1.4 V, and vctl had reached 0.16 V at ss_cold when they were released. The sink never clamped, and in rose above vdd again after the ramp.

Both pull-ups are now w=2 l=0.15. After a 10 us ramp with 500 uA the input stays at its operating level (0.58 to 0.67 V). After a 1 us ramp it is still above 1 V for up to 4 us at ss_hot, which a wider pull-up (w=6) does not change. The drains add about 1 fF to vsink and vctl, against the 2 pF of the filter capacitor.

Shown by `signoff sim signoff/modes.toml wakeup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 3 --out build/run/pd` (v_in_max_0_v and v_in_max_500_v).
