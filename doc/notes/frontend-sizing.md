# frontend sizing

## 1. Design

The frontend holds two identical regulated cascodes. On the signal side the photodiode drives `in`, the common-gate M1 carries the photocurrent to `outs`, and the booster M2 with its load R1 drives M1's gate (`g1`). M3 (16 units of 25 uA) and the cancellation sink pull about 510 uA through M1 and M4. M4 is the active-inductor load, its gate taken to vdd through the triode PMOS M5, so `outs` sits at vdd - Vgs4 and the transimpedance is 1/gm4. The replica is the same circuit, loaded by a 10 x 10 um MIM dummy photodiode of 200 fF.

The sizes below are those in `cells/frontend.spice`. Every figure in this note was printed by the block bench, run one corner at a time as

    cd /work/main && signoff sim signoff/camtia.toml frontend_ac --corner <c> --out build/signoff/frontend

## 2. Device table

The devices of one side are listed below, with the operating point at tt.

| device | type | W / L (um) | fingers | tt operating point | reason |
|---|---|---|---|---|---|
| M1 | nfet_01v8 | 12 / 0.15 | 4 | 508 uA, gm/ID 7.1, Vdsat 0.16 V | narrow, so Vgs1 takes up the headroom that R1 would otherwise see |
| M2 | nfet_01v8 | 220 / 0.5 | 44 | 283 uA, gm/ID 18 | weak inversion, holds `in` at 0.61 V at ss_cold |
| R1 | res_high_po | 1.41 / 0.6 | | 416 ohm | low, so the input section's Q stays at 0.8 or less at ff_cold |
| M3 | nfet_01v8 | 32 / 1 | 16 | 391 uA, gm/ID 5.9 | fingers of the W=2 L=1 unit of the vb3 diode |
| M4 | nfet_01v8 | 80 / 1 | 16 | 508 uA, gm 4.3 mS, gm/ID 8.4 | L of 1 um has a lower threshold than 0.5 um, which lifts `outs` at ss_cold |
| M5 | pfet_01v8 | 16 / 0.15 | 4 | no current, R5 182 ohm | gm4 R5 near 0.8 keeps the response flat |
| Cpd (replica) | cap_mim_m3_1 | 10 / 10 | | 200 fF | dummy photodiode |

M4 sits in an isolated p-well in deep n-well with its body on `outs`. The well junction is entered as an estimated 80 fF on each output (about 210 um2 and 70 um of perimeter), with 10 fF of wiring on `in` and `outs` and 5 fF on `g1`, all in the marked group at the end of the subcircuit.

## 3. Bias and bench fixtures

The bench feeds the block as the bias and DC loop blocks will. Each fixture is listed below.

| node | fixture in frontend_ac | note |
|---|---|---|
| vb3 | two W=2 L=1 nfet units, diode connected, fed by an ideal 50 uA | gives 25 uA a unit; vb3 is 0.88 to 0.93 V |
| vb5 | tied to vss | requested of the bias block, see the note "frontend: vb5 reference" |
| sinks on `in` and `inr` | one W=4 L=1 nfet each, mirrored 1:1 from a diode fed by an ideal 120 uA | standing current only; the real signal sink is larger and adds drain capacitance on `in` |
| photodiode | 200 fF to vss and an AC current source into `in` | |
| post-amplifier load | 60 fF on `outs` and on `outr` when these figures were taken | the bench now loads `outs` and `outr` with the post-amplifier itself, its buffer and 150 fF receiver inputs |

## 4. Figures at the five corners

The node table and the AC and noise figures printed by frontend_ac are given below.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | target |
|---|---|---|---|---|---|---|
| v_in (V) | 0.655 | 0.609 | 0.594 | 0.709 | 0.667 | 0.55 to 0.65 at ss_cold |
| v_outs (V) | 0.992 | 0.868 | 0.900 | 1.081 | 1.113 | about 0.88 at ss_cold |
| v_g1 (V) | 1.682 | 1.700 | 1.649 | 1.708 | 1.626 | vdd or less |
| m1_margin (V) | 0.181 | 0.123 | 0.114 | 0.255 | 0.279 | 0.1 or more |
| i_m4_ua | 508 | 505 | 502 | 512 | 509 | 450 or more |
| i_m2_ua | 283 | 22 | 128 | 509 | 718 | about 200 |
| i_vdd_ma, both sides | 1.58 | 1.06 | 1.26 | 2.04 | 2.45 | 1.45 at tt |
| gm4_ms | 4.29 | 4.99 | 3.80 | 5.13 | 3.92 | about 4 |
| gm4_r5 | 0.78 | 1.06 | 0.83 | 0.76 | 0.61 | near 1.5 in the architecture budget |
| a_boost | 2.15 | 0.28 | 1.09 | 3.41 | 3.51 | 1 to 2 |
| zt_dbohm | 47.3 | 45.9 | 48.3 | 45.8 | 48.1 | 48 at tt |
| bw_mhz | 2509 | 1888 | 1686 | 3547 | 2514 | |
| peaking_db | 0.36 | 0.25 | 0.01 | 0.66 | 0.00 | 1.2 or less with the input section |
| f0_ghz | 2.51 | 1.68 | 1.82 | 3.48 | 3.24 | 1.3 or more at ss_hot |
| q | 0.73 | 0.61 | 0.62 | 0.78 | 0.73 | 0.8 or less at ff_cold |
| fout_ghz | 4.25 | 5.05 | 3.71 | 5.23 | 3.49 | 4 or more |
| r_in_ohm | 93 | 190 | 159 | 57 | 67 | about 110 |
| c_in_ff | 560 | 486 | 526 | 597 | 577 | |
| in_rms_ua, both sides | 0.82 | 0.83 | 0.89 | 0.77 | 0.84 | |
| d_side_pa (M3, M4, M5) | 17.7 | 17.3 | 18.3 | 17.1 | 18.2 | 14 |

The figures are defined as follows. zt_dbohm is V(outs)/I_pd at 1 MHz, bw_mhz is the last -3 dB crossing, and peaking_db is the largest rise above the 1 MHz value. f0_ghz and q describe the input section through the transfer from I_pd to M1's channel current, which is rebuilt from the operating point's gm, gmbs and gds because no probe may sit inside the cell. f0 is where its phase reaches -90 deg and q is |H(f0)|/|H(0)|. fout_ghz is the -3 dB point of V(outs) over that current, which is the output pole with the active inductor and the 60 fF load. c_in_ff adds the capacitance of M2's gate, M1's source and the M3 units and the wiring estimate, without the photodiode, the sink or the Miller share of M2. in_rms_ua integrates the input-referred noise of V(outs, outr) from 1 MHz to 1 GHz, with the bench's sinks and vb3 diode taken out. d_side_pa is the density of M3, M4 and M5 of one side at 100 MHz.

## 5. Open points

Four targets of the architecture are not met by this cut. The booster gain spans 0.28 to 3.5 (the note "frontend: booster gain and input section Q"), the noise of one side is 17 to 18 pA/rtHz against 14 (the note "frontend: noise of one side above budget"), the output pole is 3.5 to 3.7 GHz at the hot corners (the note "frontend: active-inductor peaking and the output pole"), and the transimpedance is 47.3 dBohm at tt and 45.8 dBohm at ff_cold, about 0.7 dB under the architecture at tt (the note "frontend: headroom at ss_cold"). The booster's current also puts the frontend at 1.58 mA at tt, 0.13 mA over its share of the power budget, and at 2.45 mA at ff_hot.

At ss_cold the booster carries only 22 uA and `g1` sits 10 mV under vdd. Should the supply fall further, M2 turns off and M1 becomes a follower from `g1`, so `in` and `outs` both track vdd and M1's margin holds. At 1.62 V the bench still reads a margin of 0.107 V.
