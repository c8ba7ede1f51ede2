# bias: vb5 diode does not fit the supply

The first-cut vb5 reference (pfet w=1 l=2 at 10 uA) needs 1.70 to 1.79 V from source to gate over the corners, which is more than vdd at ss (1.71 V). Its nfet sink ran in triode, and vb5 came out at 0.12 to 0.25 V with less than 10 uA in the diode. The frontend measured up to 1.4 dB of extra peaking from that level (the note "frontend: vb5 reference") and asked for vb5 at vss.

vb5 is now tied to vss through a 10 kohm res_high_po, and the diode, its sink and its filter were removed, which saves 10 uA. M5 draws no gate current, so vb5 reads 0 V at every corner.

Shown by `signoff sim signoff/camtia.toml bias_start --corner ss_cold --out build/signoff/dcloop` (v_vb5 was 0.12 V, now 0).
