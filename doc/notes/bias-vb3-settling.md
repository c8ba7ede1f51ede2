# bias: vb3 filter set the start-up time

With the vb3 filter at 0.1 Mohm and 5 pF, the filter and the 32 M3 gates set a time constant near 0.65 us at ss_cold. The M3 current reaches 90% only when vb3 is within about 15 mV, so start-up took 3.4 us against the 2 us aim. The filter is now 50 kohm and 5 pF (600 kHz), and start-up takes 1.2 to 2.3 us.

Shown by `signoff sim signoff/camtia.toml bias_start --corner ss_cold --out build/signoff/dcloop`.
