# wakeup: trapezoidal ringing on the settled output

With the default trapezoidal integration and a 1 us step limit, the settled differential output alternated between about +34 and -34 mV on every step at ff_hot, and smaller at other corners. The bench's check of the last 50 us then voided the runs, and t_wake_us read the whole 600 us record. Both power-down benches now set method=gear, which removes the ringing at the same step limit. A 200 ns limit with trapezoidal integration also removes it, at about twice the CPU time.

Seen in `signoff sim signoff/modes.toml wakeup --corner ff_hot --schematic --out build/run/wk` before method=gear was set.
