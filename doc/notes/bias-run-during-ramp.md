# bias: run high during a supply ramp before the core runs

run is high when su is low and en is high, and su is lifted only by the weak start-up pull-up, which conducts little below about 1 V of supply. In a 10 us ramp with en high, su stayed at 0.1 to 0.25 V, so run and the slice's enable line followed the supply from 0.7 to 1 V on, about 2 us before the core started. The clamp pull-ups were released before the core ran, and with 500 uA in stayed 0.5 to 0.6 V above vdd (2.31 V at ss_cold) for 10 to 15 us after the ramp.

A 128 fF MIM from su to vdd now carries su up with the supply, so run stays low until nv releases the start-up. run rises 0.12 to 0.25 us after en, and a copy of the startup bench with en tied high through 2 kohm and its probe on the frontend's reference diode reads 0.11 to 0.52 us, against 0.30 to 0.65 us before.

Shown by `signoff sim signoff/modes.toml wakeup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 3 --out build/run/pd` (v_in_max_500_v and t_run_0_us).
