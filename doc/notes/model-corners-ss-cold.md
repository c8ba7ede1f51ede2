# model: bandwidth error over 10% at ss_cold

## 1. Failure

`make model-corners` on tree 523e6a2, with the frontend, post-amplifier and buffer extracted, ended with an error: the model's bandwidth was 1526 MHz at ss_cold against the channel's 1384 MHz, 10.3%. The other corners gave 2.2% (tt) to 7.3% (ss_hot). With only the frontend drawn the same record gave 8.6% at ss_cold.

## 2. Cause

The channel peaks 0.86 dB at ss_cold, and the fitted model peaks under 0.01 dB at every corner, so its -3 dB point lies further out. The fitted load at ss_cold has its zero above its pole (L/R of 3.4 ps against tau of 30 ps), so the fit gives the peaking to no stage. The drawn post-amplifier lowered the channel's bandwidth more than the model's at that corner.

## 3. Fix

None yet. The row model_agreement is judged at tt only, where the model is within 2.2%, and the record is written down in the datasheet's model section as missed at ss_cold.

## 4. Later run

After the bias split, `make model-corners` on tree fc51421 gave 7.9% at ss_cold (1378 MHz on the channel) and 2.1 to 4.5% at the other corners, all within 10%, and ended without an error. The channel still peaks 0.86 dB at ss_cold and the model does not, so the cause above stands.
