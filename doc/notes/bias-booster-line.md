# bias: booster gate line

The bias block has a new output, vbp, for the frontend's booster sources XMB and XMBr. xmn9 copies the beta multiplier's n1 current (6.2 uA at tt) into xmp9, three fingers of 5 um at L=1 um, the same finger as XMB, so each booster carries 24 times that current. vbp is decoupled to vdd by a 30 x 30 um MIM capacitor. A line decoupled to vss would let 10 mV of supply ripple drive about 40 uA into each booster's drain.

The first copy at L=0.5 um lost 16% of its current at ss_cold, because the diode sees 1.16 V from source to drain and XMB 0.13 V (the note "frontend: booster current source and its spread"). L=1 um cut that to 7.5%.

    signoff sim signoff/camtia.toml frontend_ac bias_start --corner ss_cold --out /tmp/<name>/ss_cold
