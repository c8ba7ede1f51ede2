# model: noise sources that ngspice's .noise does not show

## 1. Result

The model's input noise density is i_white^2 + i_rise^2 (f/1 GHz)^2, made by a white_noise and a flicker_noise with exponent -2 on the input branch. The post-amplifier's white input noise is a white_noise on an internal 1 ohm node. All three show in .noise, and model_ac prints each one integrated at the output. At tt the model reads 0.906 uA rms from 1 MHz to 1 GHz (signoff sim signoff/camtia.toml model --corner tt).

## 2. Failures

The rising part was first a white noise voltage on an internal node, fed to the input as c ddt(V). It compiled, and ngspice listed the source, but its output contribution was exactly zero at every frequency. The same node structure without ddt (the post-amplifier noise) works. The rising part is now flicker_noise(i_rise^2/1e18, -2), which gives a density that rises as f^2 and shows in .noise.

With the summary flag, ngspice also writes each source's input-referred total (inoise_total_nchan_input and the like). These read 1.7 mA for the white part at tt while the whole input noise is 0.9 uA, so the bench prints the per-source totals at the output (onoise_total_nchan_*), and only the total input noise, inoise_total, is input-referred.
