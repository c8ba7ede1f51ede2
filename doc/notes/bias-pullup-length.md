# bias: start-up pull-up longer than the model bins

A single l=30 pfet for the start-up pull-up stopped ngspice ("could not find a valid modelname"), because l=20 is the longest pfet_01v8 bin. The pull-up is two w=0.5 l=20 pfets in series, which also halves the leakage to 0.23 to 0.44 uA.

Shown by `signoff sim signoff/camtia.toml bias_start --corner tt --out build/signoff/dcloop`.
