# buffer: input wiring on the post-amplifier's outputs

In the cross-quad each follower's two halves sit in opposite corners, so inp and inn must cross the block. The first draw took the gate lines out at the outer edges to side tracks and crossed them over the full width. That put 21.9 fF of wiring on inp and raised the buffer's input capacitance in buffer_ac from 31 fF to 51 fF at tt. It sits on the post-amplifier's outputs, which set the channel's bandwidth.

The gate lines now leave at the inner edges and cross between the two columns, over the middle gap. The wiring on inp and inn is 15.6 fF, and cin_ff is 43.7 fF at tt. The channel's ac bench at tt gives 1358 MHz with the extracted buffer, against 1377 MHz with the schematic buffer and its 10 fF estimates.
