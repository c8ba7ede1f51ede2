# noise: schematic target of 0.9 uA rms

## 1. Result

The channel's input-referred noise from 1 MHz to 1 GHz fell from 0.95 to 1.06 uA rms to 0.89 to 0.99 uA rms. The 1.2 uA limit holds with 17% margin at the worst corner, but the 0.9 uA target is met only at ff_cold. The figures come from the noise bench:

    signoff sim signoff/camtia.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out /tmp/noise/final3

The table gives the groups that the bench prints, in uA rms, before and after the work below.

| group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| total, first cut | 0.992 | 0.981 | 1.062 | 0.954 | 1.061 |
| total, now | 0.925 | 0.931 | 0.991 | 0.889 | 0.974 |
| M1, M3, M4, M5 of both sides | 0.796 | 0.797 | 0.846 | 0.777 | 0.841 |
| booster M2 and R1 of both sides | 0.227 | 0.226 | 0.279 | 0.170 | 0.225 |
| post-amplifier, first cut | 0.485 | 0.475 | 0.518 | 0.463 | 0.532 |
| post-amplifier, now | 0.358 | 0.384 | 0.383 | 0.339 | 0.369 |
| standing sink, first cut | 0.173 | 0.152 | 0.175 | 0.169 | 0.193 |
| standing sink, now | 0.088 | 0.075 | 0.090 | 0.084 | 0.101 |
| signal sink | 0.173 | 0.153 | 0.176 | 0.170 | 0.194 |
| bias, buffer, integrator and vctl filter | 0.067 | 0.062 | 0.056 | 0.077 | 0.085 |

The last row is the remainder of the total. A scratch run at tt that added up every device of the bias, the buffer, the integrator and the vctl filter by name gave the same 0.067 uA.

## 2. Attempts

Attempt 1 worked on the post-amplifier's first stage. Current and pair width went up by 1.5 (675 uA a side, 240 um), at the same current density so that the tail keeps its headroom, and the degeneration between the split tails went from 84 to 28 ohm. The total fell to 0.946 uA at tt and 1.016 uA at ss_hot, The pair's input capacitance rose to 304 to 322 fF (183 to 198 fF before) and the channel bandwidth at ss_hot fell from 1320 to 1116 MHz. A factor of 2 (900 uA a side) gave only 0.012 uA more, for 430 fF on outs and 1001 MHz, because above a few hundred MHz the frontend's output impedance falls and the pair's capacitance adds noise of its own. The 1.5 step was kept.

Attempt 2 worked on the sinks. The standing sink needs no range, so its degeneration went from 250 ohm to 2.05 kohm (0.25 V at 120 uA), with the replica and the integrator's bias copy scaled alike. Its noise halved. The signal sink must reach 800 uA with in at 0.55 V, and every width and degeneration that keeps that range at ss_hot (15 to 80 um, 250 to 500 ohm) left it between 0.157 and 0.181 uA. Only 750 ohm reached 0.141 uA, at 565 uA of range. The signal sink was left as it was.

Attempt 3 returned to the post-amplifier once its bias was made constant-gm (doc/notes/postamp-gain-spread.md). The beta-multiplier current is 0.71 of its tt value at ss_cold, which raised the post-amplifier's share there from 0.355 to 0.403 uA. The sources of the first pair were then joined, which removes the degeneration resistor's noise and makes the tail noise common mode, and the first-stage loads went from 416 to 520 ohm to lift the first-stage gain over the second stage and the loads. The channel gain is set again by the second stage's degeneration. The second stage then went to 0.75 mA a side to hold power at ff_hot (doc/notes/postamp-power.md), which cost about 0.002 uA. This is the committed design. A pair at L of 0.25 um (0.943 uA at tt, 460 fF) and a second pair 1.5 times wider (0.001 uA less) were also run and not kept.

## 3. Remaining gap

The frontend devices alone give 0.78 to 0.85 uA, and with the booster 0.80 to 0.89 uA, so the target cannot be reached from the post-amplifier and the sinks. The total is 0.025 uA above the target at tt, 0.031 at ss_cold, 0.091 at ss_hot and 0.074 at ff_hot.

The next lever is M3. M3 and M3r were degenerated with about 540 ohm of res_high_po (w=2.85, l=3.5), and the vb3 reference pair with 8 times that (4.3 kohm, w=0.69, l=8) so that the mirror ratio holds, in a scratch run of the noise bench with the other cells as committed. M3 fell from 0.30 to 0.10 to 0.14 uA a side. The table gives the totals.

| corner | in_rms_ua | M3 Vds - Vdsat | M3 current |
|---|---|---|---|
| tt | 0.852 | 0.17 V | 398 uA |
| ss_cold | 0.860 | 0.18 V | 368 uA |
| ss_hot | 0.929 | 0.05 V | 366 uA |
| ff_cold | 0.811 | 0.28 V | 441 uA |
| ff_hot | 0.903 | 0.13 V | 443 uA |

M3 is then close to triode at ss_hot, and the body effect of its raised source takes about 8% of its current at the ss corners, which M4's linearity needs back. The change belongs to frontend.spice and the Vgs/R part of bias.spice. A smaller resistor with a wider M3, or the reference on a matched resistor ratio with more drop, are the owners' choices. The hot corners still need about 0.03 uA from the booster or M5 after that.
