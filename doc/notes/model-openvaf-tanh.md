# model: OpenVAF's tanh in the post-amplifier limit

## 1. Result

The post-amplifier limit is written as v_sat (1 - 2/(exp(2 V(pa)/v_sat) + 1)), which is tanh spelled out. The model bench now also computes the small-signal transimpedance of the model's equations from the fitted parameters in Python and fails when the compiled model's bandwidth differs from it by more than 1%. At tt the two read 1367.4 and 1366.9 MHz, and the model is within 0.7% of the channel (signoff sim signoff/camtia.toml model --corner tt).

## 2. Failure

With v_lim = v_sat tanh(V(pa)/v_sat) fed to the buffer's node, the compiled model read 1448 MHz at tt where its equations give 1366 MHz. Probing the internal nodes at 1 GHz showed the post-amplifier node pa exactly as computed, and the buffer node ob at -285 - 1667j where its equation gives -364 - 1615j. The same source with v_lim = V(pa), with the exp form, or with a further v_lim = v_lim + 0 after the tanh line gave -364 - 1615j. The small-signal derivative of that one tanh expression is wrong in this OpenVAF build. The bench's comparison with the equations is there so that a compiler fault of this kind fails the bench and is not read as a fit error.
