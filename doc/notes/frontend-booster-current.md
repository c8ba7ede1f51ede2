# frontend: booster current source and its spread

## 1. Failure

The booster current is set by XMB, a PMOS source mirrored from the bias block's vbp diode, which carries a copy of the beta multiplier's constant-gm current. The target is a booster current within 2:1 over the five corners. Three attempts missed it, each measured with

    signoff sim signoff/camtia.toml frontend_ac --corner <c> --out /tmp/<name>/<c>

| attempt | M1 | XMB | i_m2_ua, ss_cold to ff_hot | spread | XMB margin at ss_cold (V) |
|---|---|---|---|---|---|
| 1 | 30 / 0.15 um | 100 / 0.5 um | 61 to 197 | 3.2 | -0.029, triode |
| 2 | 90 / 0.15 um | 180 / 0.5 um | 87 to 198 | 2.27 | 0.039 |
| 3 | 60 / 0.15 um, body on `in` | 180 / 0.5 um | 90 to 199 | 2.19 | 0.114 |
| 4 (kept) | 90 / 0.15 um | 360 / 1 um | 95 to 203 | 2.14 | 0.036 |

## 2. Cause

The vbp diode itself carries 4.3 uA at ss_cold and 8.6 uA at ff_hot, a spread of 2.01. A constant-gm current follows T/R, and the temperature (233 K to 358 K) and the res_high_po corners together give that ratio before any mirror error. The mirror then loses current at ss_cold, where the diode sees 1.16 V from source to drain and XMB only 0.13 V. At L=0.5 um this drain-induced shift cost 16% at ss_cold against 4% at ff_hot. At L=1 um it costs 7.5% against 1.7%.

The headroom at ss_cold is 1.71 V = Vgs2 (0.67 V at 95 uA) + Vgs1 + V_XMB. A 30 um M1 needs 0.98 V of Vgs1 with its body effect, which left XMB in triode (attempt 1). At 90 um Vgs1 is 0.92 V and XMB keeps 36 mV above its Vdsat.

## 3. Fix

Attempt 3 tied M1's body to `in` in an isolated p-well and gave XMB 0.11 V of margin, but M1's drain junction then couples `outs` back into `in`, and q of the input section rose to 0.93 to 0.99 at every corner. That attempt was dropped.

The kept design has M1 at 90 um and XMB at L=1 um. Its spread is 2.14, so the 2:1 target is missed by 7%. Meeting it needs a reference flatter than constant-gm, for example a fifth of the vbp diode's current taken from the Vgs/R copy (xmn7). That keeps gm2 R1 within 1 to 1.5, since it moves by only 1.13 to 1.33 now, but it is no longer a ratio of resistors and was not done in this cut.

## 4. Reference with a flat share

A fifth attempt takes one third of the vbp diode's current from the Vgs/R copy (xmn10 on nv, w=3 l=2) and two thirds from the beta multiplier (xmn9, w=6.5 l=2). The diode then carries 4.58 uA at ss_cold and 7.70 uA at ff_hot, and the booster current runs from 101 uA (ss_cold) to 182 uA (ff_hot), a spread of 1.80. gm2 R1 stays between 1.16 and 1.29, and XMB keeps 31 mV above its Vdsat at ss_cold. Measured with `signoff sim signoff/camtia.toml frontend_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`.
