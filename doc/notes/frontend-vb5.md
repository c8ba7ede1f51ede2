# frontend: vb5 reference

## 1. Failure

The first-cut reference for vb5 was a diode-connected pfet (W=1 um, L=2 um) fed by 10 uA. It needs more source-gate voltage than the supply gives at ss, so the ideal 10 uA source pulled vb5 to -0.08 V at ss_cold and -0.05 V at ss_hot, and to 0.05 to 0.19 V at the other corners. A diode at M5's own length (L=0.15 um, W=0.42 to 1 um, 10 to 20 uA) was tried to make R5 track gm4, and gave gm4 R5 of 2.2 to 25 over the corners. Both were seen in the one-side scratch bench.

## 2. Cause

The long pfet's threshold is 1.03 V at tt and 1.15 V at ss_cold, and at W/L of 0.5 its overdrive at 10 uA is 0.6 to 0.7 V. A short diode at a few microamps runs near threshold, so R5 follows the threshold difference between a narrow and a wide short device rather than the mobility.

## 3. Fix

vb5 is tied to vss, so M5 is fully on with vdd across its gate. R5 is 149 to 219 ohm and gm4 R5 is 0.61 to 1.06 over the corners. The bias block is asked to hold vb5 at vss. A filter resistor is harmless because M5 draws no gate current, and noise on vb5 does not reach the output because M5 carries no DC current.

The response is sensitive to vb5. The table below is from a copy of frontend_ac in the scratch folder with vb5 as a parameter.

| vb5 (V) | gm4 R5, tt | peaking_db, tt | peaking_db, ss_cold | peaking_db, ff_cold |
|---|---|---|---|---|
| 0 | 0.78 | 0.36 | 0.25 | 0.66 |
| 0.15 | 0.88 | 0.78 | 0.89 | 1.07 |
| 0.25 | 0.97 | 1.24 | 1.69 | 1.50 |
| 0.6 | 1.79 | 4.63 | 9.93 | 4.78 |

A bias block with a diode on vb5 gave 0.12 to 0.25 V (the note "bias: vb5 diode does not fit the supply"), which cost up to 1.4 dB of peaking at ss_cold, and a wider diode (about 0.6 V at tt) does not work with this M5. The bias block now ties vb5 to vss through 10 kohm of res_high_po.

    signoff sim signoff/camtia.toml frontend_ac --corner ss_cold --out build/signoff/frontend
