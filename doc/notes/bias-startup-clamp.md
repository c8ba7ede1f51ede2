# bias: start-up clamped the pfet gates to the nfet diode

The first start-up device (xmsi) was placed from n2 to n1. It held n2 at the level of n1 (0.58 V), which left the pfet mirror below its threshold at ss_cold, and the beta multiplier crept up over about 5 us (t_start 7 us). xmsi now pulls n2 to vss, so the pfet mirror turns fully on, and start-up at ss_cold dropped to 3.4 us.

Shown by `signoff sim signoff/camtia.toml bias_start --corner ss_cold --out build/signoff/dcloop`.
