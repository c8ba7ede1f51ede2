# dcloop: rssi copy out of saturation at ss_cold

The first cut turned the signal copy round in a diode-connected pfet mirror (w=40 l=1), so the copy's drain (dif) sat one pfet Vsg below the supply. At ss_cold with 500 uA this left dif at 0.385 V against 0.67 V on in, the copy fell out of saturation, and the error at 500 uA was 11.2% without mismatch. At ff_hot dif sat up to 0.43 V above in, and rssi read 3.4 to 3.8% high at every point. The sink itself runs close to the edge of saturation (a unit's gain rises by 2.4% from 0.55 to 0.7 V on its drain at tt), so the copy's drain has to follow in closely at every corner.

A different diode cannot do this. A pfet at 55 uA needs 1.17 V of Vsg at l=0.5 and still 0.91 V at l=0.15 at ss_cold, and each shorter L lifts dif further at ff_hot and adds mismatch. The mirror's gate is now driven by a small amplifier (xmra and xmrb with pfet loads, 0.26 to 0.71 uA a side) that holds dif at inr, the replica input, which the replica RGC keeps at the level of in. dif follows inr within 3 mV without mismatch (6 mV sigma with it), the error without mismatch is 0.73% or less at the five corners, and the mirror's gate keeps 0.22 V at ss_cold and 500 uA. The loop is compensated by 2 pF and 50 kohm across xmpd1. A scratch loop-gain run, broken at xmrb's gate, gave 59 to 78 dB at 10 Hz, a crossing at 0.37 to 0.99 MHz and 97 deg or more of phase margin at 0, 50 and 500 uA at the five corners.

    signoff sim signoff/modes.toml rssi --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --schematic -j 3
