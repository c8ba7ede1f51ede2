# dcloop: input common mode limited at ss_cold

At ss_cold the pfet input pair needs about 0.92 V from gate to source at 50 nA, so the 100 nA tail runs out of headroom when the common mode of sensep and sensen rises above about 0.7 V. With a common mode of 1.0 V the integrator stops and vctl goes to the supply. The pair is w=16 l=0.5 (8 um^2) with its bulk on the tail, which removes the body effect. A w=32 l=0.25 pair gained only 0.1 V and lost 9 dB of gain, so it was not kept.

The table gives the highest common mode at which fu_hz is still within 5% of its value at 0.5 V.

| corner | common mode |
|---|---|
| ss_cold | 0.70 V |
| tt, ss_hot, ff_cold | 0.90 V |
| ff_hot | 1.0 V or more |

The buffer output is lowest at ss_cold, where the followers' Vgs is largest, so the buffer must keep outp and outn at 0.7 V or less there.

Shown by the dcloop_ac deck at ss_cold with vcm set to 0.7, 0.8, 0.9 and 1.0 V (scratch copies of the signoff run deck, not kept in the project).
