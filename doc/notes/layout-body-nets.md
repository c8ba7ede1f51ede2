# layout: well and body nets lost in the wiring script

The first LVS of the drawn frontend reported every pfet well as a net of its own and the bodies of M4 and M4r on vss. The wiring procedure read the generator's contacts into variables named like the terminals, so the body net was overwritten by a coordinate and the body lines went to tracks named by numbers. DRC could not see it, because each wire was legal.

The contact loop now uses its own names. LVS then matched all ports, with each pfet well on vdd and the isolated p-wells of M4 and M4r on outs and outr. The extracted netlist gives 43.9 fF from each of outs and outr to vdd for the p-well to deep n-well junction, against the 80 fF to vss that the schematic carried as an estimate.
