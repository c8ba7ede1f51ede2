# frontend: channel peaking at ss_cold with the wide M1

With M1 at 90 um and M5 at 16 um the channel peaked by 1.69 dB at ss_cold against the 1.5 dB limit, where the first cut had 0.20 dB. M1's drain junction and Cgd add about 60 fF to `outs`, which lowers the output pole with the active inductor from 3.5 to 3.1 GHz at ss_cold and lets the inductor ring in band. M5 was widened to 20 um (five fingers of 4 um), which lowers R5 to about 150 ohm at tt and gm4 R5 to 0.62. The channel then peaks by 0.95 dB at ss_cold.

    signoff sim signoff/camtia.toml ac --corner ss_cold --out /tmp/<name>/ac
