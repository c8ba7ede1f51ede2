# slice: open switches leaking from a running core

With the core running and one channel's en low (the slice_off bench, which stands for the array's channel-off case), the channel drew 0.04 to 0.7 uA at four corners and 19.4 uA at ff_hot, against about 0.4 uA for the single channel in power-down. In the single channel the core is off too, so every copy's gate sits at its off rail and each copy blocks its own switch. With the core running the copies conduct, and only the open series switches stand between the supply and the channel: 796 um of minimum-length pfet and 38 um of nfet, whose subthreshold leakage at 85 C on the fast corner adds up to the 19 uA.

Every series switch of the slice, and the matching pfet switches of the core, are now l=0.35. The channel then draws 0.47 uA at ff_hot and 0.25 uA at ss_hot from the running core, and the slice's output currents in bias_start moved by less than 0.05%.

Shown by `signoff sim signoff/modes.toml slice_off --corner ff_hot,ss_hot` and `signoff sim signoff/camtia.toml bias_start --corner ff_hot,ss_cold` on copies with l=0.35 and l=0.5 (l=0.5 gave the same leakage).
