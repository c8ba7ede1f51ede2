# postamp: first-stage tails at ss_cold

## 1. Failure

The first schematic written to cells/postamp.spice had tail_margin = 0.042 V at ss_cold, below the 0.05 V that design review R1 asks for:

    cd /work/main && signoff sim signoff/camtia.toml postamp_ac --corner ss_cold --out build/signoff/postamp

That version had the cascode gates on a 0.86 vdd divider and a 48 um reference diode. Earlier private runs with a common tail and a degeneration resistor in each leg had put the source node lower still.

## 2. Cause

The inputs sit at 0.88 V at ss_cold, and the pair needs about 0.76 V of Vgs there, so the source node is near 0.12 V. Any DC drop on the degeneration and any Vdsat in the tail comes out of that.

## 3. Fix

The tails are split, with the degeneration resistor between the sources, so no DC current crosses it. The reference diode was widened to 80 um (below 1 uA per square), which brings the tail Vdsat down to about 0.06 V. The pair runs at minimum L with its body tied to its source in an isolated p-well. The cascode gates go to vdd, which holds the pair at 0.6 V of Vds or more, where drain-induced barrier lowering lowers its Vgs.

tail_margin is now 0.063 V at ss_cold, and 0.051 V with ib at 120 uA. With the frontend's present outs of 0.868 V at ss_cold (--at vcm=0.868) it is 0.052 V, and 0.040 V with ib at 120 uA as well. A 176 um pair restores 0.050 V in that last case at 17 fF more input capacitance.

The first stage now has one tail of 1080 um and joined sources, since the degeneration was dropped for noise (doc/notes/postamp-noise.md). Its bias is beta-multiplier current, which is 0.71 of its tt value at ss_cold, so the tail has more room there. tail_margin is 0.085 V at ss_cold in postamp_ac, and 0.077 V in the channel with outs at 0.871 V. The bench's ib_scale step is gone, because ib now comes from the bias cell.

