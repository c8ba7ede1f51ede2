# bias: Vgs/R loop oscillated

The first Vgs/R regulator hung every Vgs/R output leg (about 580 um of l=2 pfet, near 10 pF) on the gate node of its own diode xmp6. That pole sat near 2 MHz, inside a loop whose gain was about 1000 with 1.6 pF on x, so the loop oscillated. The frontend current never settled and start-up read 96 us at ff_cold and 107 us at ss_cold.

The fix copies the Vgs/R current once (xmp7, xmn7, xmn8) onto a second pfet diode (pv) that carries the output legs. xmn5 was made a strong-inversion w=1 l=4 device to lower the loop gain, and the cap on x was raised to 4 pF. Start-up then took 2.0 to 3.4 us at every corner.

Shown by `signoff sim signoff/camtia.toml bias_start --corner ff_cold --out build/signoff/dcloop`.
