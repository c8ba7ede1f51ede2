# layout: a deep n-well with its ring unwired passes signoff

With the vdd tap of each deep n-well ring left out of layout/frontend.tcl, `signoff run signoff/frontend.toml --only drc,lvs,pex` still passed DRC, LVS and extraction. The extracted netlist then holds two well nodes (well_..._dw) tied to outs and outr only through their junction capacitors and to ground through a 1e15 ohm resistor that signoff adds, so the isolated p-wells would float at power-up.

scripts/wells.py reads the extracted frontend after every sign-off run (make check) and fails when any node that is not a port reaches no device terminal, or keeps Magic's well name. It reported both well nodes on that copy and passes on the drawn frontend. The item stays in signoff/pending as a tool row.
