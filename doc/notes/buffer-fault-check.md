# buffer: checking the model fault alone

`signoff run signoff/camtia.toml --only faults` first runs every row of the channel clean, at all five corners and on as many cores as the machine has, before it applies a patch. That is about 85 s of wall time and 7 CPU-minutes, far beyond a single fault's row.

To check one fault while working, run its row on a scratch copy with the patch applied by hand, `signoff sim signoff/camtia.toml model --corner tt --out build/sim/NAME` (about 6 s). The whole faults group belongs to the integrator's full run.
