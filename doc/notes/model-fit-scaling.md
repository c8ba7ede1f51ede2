# model: fits that lost their small terms, a load that is not inductive below 5 GHz, and the fit window

## 1. Result

scripts/fit.py fits each block curve with an iterated linear fit whose columns are scaled to unit norm, fits the load over the whole sweep as (R + sL)/(1 + s tau) in parallel with C, and fits each low-pass up to 1.5 times its own -3 dB frequency. The model bench then read 1448 MHz against the channel's 1377 MHz at tt (5.2%), from

    signoff sim signoff/camtia.toml model --corner tt --out build/signoff/dev-model

## 2. Failures

The first fit put the response times the denominator into numpy's lstsq as it was. The columns s H and s^2 H are 1e10 and 1e20 times the constant column, and lstsq treated the constant column as noise: a_in, a_pa and i_white came out near 1e-28 and f_hp near 1e-52. The columns are now divided by their norms before the solve and the solution is scaled back.

The load was first fitted as (R + sL) in parallel with C up to 4 GHz. The fit gave L of -1 nH. The impedance at outs is 233 ohm falling as an RC to 206 ohm at 1 GHz, with C between 398 and 466 fF. M5 at about 150 ohm is below 1/gm4 at tt, so the active inductor's zero (1/(Cgs4 R5)) lies above its pole (gm4/Cgs4) and the device is not inductive in the band. A positive L only appears with the pole in the form, (R + sL)/(1 + s tau), and with the sweep up to 20 GHz. At tt the fit gives R 234 ohm, L 1.9 nH, tau 37 ps and C 329 fF, within 6% of the measured impedance up to 10 GHz.

The input pole pair is the transfer over the fitted load. Fitted up to 1.5, 2, 2.5 and 3 GHz it gave a model bandwidth of 1528, 1363, 1270 and 1158 MHz, against 1377 MHz on transistors. Levy's method alone weights the high frequencies. Twelve rounds of Sanathanan and Koerner's reweighting now converge on the relative error itself, and the window is tied to each block's own -3 dB frequency (1.5 times), not to a number chosen for this corner.
