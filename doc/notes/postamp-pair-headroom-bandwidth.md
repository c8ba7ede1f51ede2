# postamp: first pair headroom against frontend bandwidth

## 1. Case

A second review of the plan held that the first pair cannot have both its tail headroom and a 4 GHz frontend output. With outs at 0.88 V at ss_cold, a tail Vdsat of 0.1 V and a pair at L of 0.5 um with body effect, the pair would need about 350 um for 8 mS a side, about 0.4 pF on outs, and the channel would fall to about 650 MHz at ss_hot. The suggested fix was a level shift of about 0.2 V on the pair's gates.

## 2. Check

The case was checked with the shortest runs that decide it, before and after the noise work. postamp_ac at ss_cold gives the tail margin and the pair's input capacitance, ac at ss_hot the channel bandwidth, and the noise bench's operating point at ss_cold gives outs and the pair's gm in the channel. The table gives the figures.

| figure at the corner | case | first cut | now |
|---|---|---|---|
| outs in the channel, ss_cold | 0.88 V | 0.871 V | 0.871 V |
| tail_margin in postamp_ac, ss_cold | below 0.05 V | 0.063 V | 0.085 V |
| tail margin in the channel, ss_cold | | 0.057 V | 0.077 V |
| pair gm a side in the channel, ss_cold | 8 mS | 8.2 mS | 9.4 mS |
| cin_ff, ss_cold | 400 fF | 183 fF | 349 fF |
| ac.bw_mhz, ss_hot | 650 MHz | 1320 MHz | 1252 MHz |

    signoff sim signoff/camtia.toml postamp_ac --corner ss_cold -j 1 --out /tmp/noise/base_pa
    signoff sim signoff/camtia.toml ac noise --corner ss_cold,ss_hot -j 2 --out /tmp/noise/base_all
    signoff sim signoff/camtia.toml postamp_ac ac noise --corner ss_cold,ss_hot -j 2 --out /tmp/noise/final3

The case does not hold for this design. Its premises are those of the plan, not of the cell. The pair is at minimum L in isolated p-wells with the body on the source, so there is no body effect. The tail reference runs below 1 uA per square, so the tail Vdsat is 0.054 V at ss_cold, not 0.1 V. The pair works near gm/ID of 23 at ss_cold, with 0.74 V of Vgs against a threshold of 0.78 V at 0.6 V of Vds, so 8 to 9 mS a side takes 160 to 240 um at L of 0.15 um rather than 350 um at 0.5 um.

## 3. Result

No level shift was added. The wider pair that the noise work needed raised the input capacitance to 343 to 372 fF over the corners, which is close to the 0.4 pF the case assumed, but the channel keeps 1252 MHz at ss_hot because the pair is short and cascoded. The frontend's own output section was budgeted with about 200 fF on outs, so its figure is the one that moves. The frontend_ac bench, which loads outs with this cell, gives a frontend bandwidth of 1455 MHz at ss_hot and 2015 MHz at tt, against 1627 and 2297 MHz with the first cut's pair.
