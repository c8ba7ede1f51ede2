# bias: mult= has no effect on the kit transistors

The first beta-multiplier test used `mult=4` on the ratio device. The kit's nfet_01v8 and pfet_01v8 subcircuits use mult only in the mismatch term and do not pass it to the device, so the ratio was 1 and the loop had no gain. The ratio device is now four repeated instances (xmn2a to xmn2d). Other blocks should use nf= or repeated instances, never mult=, for a current ratio.

Shown by a scratch ngspice run of the beta-multiplier core (not kept in the project), which gave 0.55 uA instead of about 6 uA.
