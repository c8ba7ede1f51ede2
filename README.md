# camtia

camtia is a linear optical receiver front end for a 1.25 Gb/s fibre link on
SKY130, drawn at transistor level. A 200 fF photodiode drives a regulated-cascode
(RGC) transimpedance stage whose load is a two-transistor active inductor, and
whose booster runs on a current of its own. A matched replica RGC, loaded by a
200 fF MIM dummy photodiode returned to vdd like the photodiode, sets the
reference of a pseudo-differential channel. A two-stage post-amplifier and two
source followers drive 150 fF receiver inputs, a DC cancellation loop sinks the
average photocurrent at the input and gives the signal strength (rssi), and a
beta-multiplier bias with start-up feeds every block. The bias is a reference
core, which a four-channel array will share, and a slice for the channel,
which sends it currents and turns it off when en is low. The input RGC with
its replica, the post-amplifier and the buffer are drawn and extracted, and
the DC loop, the core and the slice are schematics. The supply is 1.71 to
1.89 V over -40 to 85 C.

## 1. Block diagram

```
              vdd
  photodiode   |        +-----------+     +----------+     +---------+
  200 fF   in  |  outs  |           | pap |          | outp|         |
  --->----+----+--[RGC]-+  postamp  +-----+  buffer  +--+--+  150 fF |
          |   M1-M5, XMB| inp       | pan |  2 x SF  +--|--+  150 fF |
   sink <-+             |           +-----+          | outn|
          |   outr      | inn       |     +----------+  |  |
  inr  +--[replica RGC]-+           |                   |  |
  200 fF MIM dummy (to vdd)---------+   [integrator]<---+--+
   standing sink <------------------------ vctl (signal sink)
                                          copies of both sinks --> rssi
  en --> [core: beta multiplier, Vgs/R, start-up] --n1 n2 nv pv, run-->
         [slice: copies with series switches]  --ifr ibp ibpa ibbuf ibloop,
                                                  enable line--> every block
```

The blocks are hand-written SPICE subcircuits, one a file, listed below.

| Cell | File | Function |
|---|---|---|
| frontend | cells/frontend.spice | input RGC (M1 to M5, booster source XMB, R1 with its MIM return), replica RGC and dummy photodiode, the local vb3 and vbp references fed by ifr and ibp, and the power-down holds; drawn by layout/frontend.tcl |
| dcloop | cells/dcloop.spice | Miller integrator with its wake-up boost, vctl filter, signal sink on in, standing sink on inr, the rssi copies and their difference mirror, and the power-down pull-ups and holds |
| postamp | cells/postamp.spice | cascoded NMOS pair, then a source-degenerated resistor-loaded stage, on beta-multiplier current; drawn by layout/postamp.tcl |
| buffer | cells/buffer.spice | two NMOS source followers; drawn by layout/buffer.tcl |
| bias | cells/bias.spice | reference core: beta multiplier, Vgs/R reference and its copy, start-up released by the Vgs/R copy diode, the run line, and en switches |
| slice | cells/slice.spice | the channel's current copies (ifr, ibp, ibpa, ibbuf, ibloop), each with a series switch, and the enable line, en and run |
| camtia | cells/camtia.spice | top level, one core and one slice on the pin en, ports vdd vss in outp outn en rssi |

camtia has no clock and no state. Its one control input, en, must be driven
by a gate on vdd with a logic edge, because an en that rises slowly can leave
the bias core stalled. en switches bias currents on and off through
transistors, so the channel contains no logic, and no logic bench, OpenROAD
flow or logic fault applies.

## 2. Results

The table below is copied from build/signoff/camtia/spec/table.md and
build/signoff/modes/spec/table.md of the runs `signoff run
signoff/camtia.toml` and `signoff run signoff/modes.toml` (signoff 1.6c,
ngspice 45) that `make check` made in `.ci/run` on a clean clone of tree
fc51421 on 2026-12-22 (16 min 1 s in all). Every channel bench of those
runs simulated the extracted frontend, post-amplifier and buffer (Magic's
capacitances, fingers joined) with the DC loop, the bias core and the slice
as schematics, and the model rows come from the Verilog-A model fitted to
those netlists. signoff marks each row "met on the schematic", because three
of the six cells have no layout, and its note names them (bias, slice and
dcloop). The column Netlist says where each figure comes from.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| transimpedance at 1 MHz | at least 60 | 64.39 | dBohm | ss_cold | three blocks extracted | met |
| -3 dB bandwidth | at least 700 | 1133 | MHz | ff_hot | three blocks extracted | met |
| in-band peaking | at most 1.5 | 0.86 | dB | ss_cold | three blocks extracted | met |
| input noise, 1 MHz to 1 GHz | at most 1.2 | 0.968 | uA rms | ff_hot | three blocks extracted | met |
| THD, 100 uA pk-pk on 300 uA at 100 MHz | at most 3 | 1.74 | % | ss_cold | three blocks extracted | met |
| output offset at 500 uA, 30 samples a corner | at most 30 | 5.1 | mV | ss_cold, sample 15 | three blocks extracted | met |
| power at zero photocurrent | at most 21 | 13.36 | mW | tt | three blocks extracted | met |
| DC loop cutoff | at most 100 | 28.4 | kHz | ff_cold | three blocks extracted | met |
| DC loop phase margin | at least 60 | 78.0 | deg | ss_hot | three blocks extracted | met |
| bias start-up after the ramp | at most 10 | 0.25 | us | ss_cold | three blocks extracted | met |
| eye opening at tt | at least 35 | 97.6 | mV | tt | three blocks extracted | met |
| eye opening, every corner | at least 25 | 82.7 | mV | ss_cold | three blocks extracted | met |
| model bandwidth | at least 700 | 1398 | MHz | tt | model | met |
| model bandwidth against the channel's | at most 10 | 4.1 | % | tt | model and three blocks extracted | met |
| power-down supply current, en at vss | at most 20 | 0.40 | uA | ff_hot | three blocks extracted | met |
| V(in) at 1 mA, en at vss | at most 1.0 | 0.71 | V | ss_hot | three blocks extracted | met |
| wake-up, worst of en rising and a supply ramp | at most 300 | 95 | us | ss_cold | three blocks extracted | met |
| rssi above dark against I/10, 30 samples a corner | at most 10 | 3.3 | % | ff_cold, sample 3 | three blocks extracted | met |
| bandwidth (stretch) | at least 900 | 1133 | MHz | ff_hot | three blocks extracted | met |
| dynamic range (stretch) | at least 36 | 37.0 | dB | ss_cold | three blocks extracted | met |

Both runs ended in SIGNOFF PASS, with the planted start-up fault, the
post-amplifier fault that moves the model's bandwidth and the power-down
pull-up fault all caught. Each drawn block has its own configuration, and
each of their runs on the same tree ended in SIGNOFF PASS. The table gives
their block rows, all on Magic's extracted netlists.

| Block | Row | Limit | Worst | Where | Area (um2) |
|---|---|---|---|---|---|
| frontend | frontend_ac.bw_mhz | at least 1000 MHz | 1416 MHz | ss_hot | 19335 |
| postamp | postamp_ac.bw_mhz | at least 1400 MHz | 1474 MHz | ff_hot | 7920 |
| buffer | buffer_ac.bw_mhz | at least 4000 MHz | 6714 MHz | ss_hot | 2380 |

The items still open, with their reasons, are listed in signoff/pending,
which CI prints after every run. The crossing corners are recorded in
doc/crossings.rst and the operating point in doc/operating_point.rst. The
datasheet, doc/datasheet.rst, gives every characteristic with its least,
typical and worst figure, and the DC loop's step recovery, overload, supply
rejection, output common mode, the bias, power-down and wake-up, signal
strength, layout and model.

The Verilog-A model model/camtia.va (OpenVAF, compiled by `make build`) holds
the input pole pair, the active-inductor load as a fitted R, L and pole with
the node capacitance, the post-amplifier and buffer with their poles, the DC
loop's high-pass, a compression curve and the input noise. The bench model
fits it to the block benches at its corner on the same netlists and compares
its bandwidth with the channel's. Records too long for CI run on it: `make
eye-model` and `make linearity-model`.

## 3. Drawn blocks

The frontend, the post-amplifier and the buffer are drawn in Magic by one
short script each (layout/frontend.tcl, postamp.tcl and buffer.tcl), from the
kit's device generators with hand-placed wires. The via and device procedures
that they share are in layout/devices.tcl. Every matched pair is two equal
halves placed common-centroid, as a cross-quad or an A B B A row, with a
shorted dummy at each end, and each script prints the centroid offset of its
pairs. M4 and M4r sit in four isolated p-wells in deep n-well, and the
post-amplifier's first pair in one, each ring tied to vdd. Every wire and
via that carries DC current is sized from the kit's current densities, with
the current of each net written beside its width in the script, with the
resistance and drop of every supply path at ff_hot. Those drops reach 8 to
10 mV from a port to the farthest device in each block, and are listed in
signoff/pending until the blocks are repaired. The
frontend holds its own vb3 and vbp references beside M3 and XMB, on the
supply lines of those devices, and its power-down holds. The picture
below is made by `make doc/layout.png` from the GDS that `make layout` builds
(never committed).

![drawn blocks](doc/layout.png)

The channel benches simulate the extracted netlists with the fingers of each
transistor joined back into one multi-finger device (scripts/fingers.py, `make
extracted`), because separate fingers made the transients about six times
slower. Every extracted capacitor is kept. signoff does not notice a deep
n-well whose ring floats, so `make check` also runs scripts/wells.py on every
extracted block, which fails when a well node reaches no port.

## 4. Tools

The project needs the tools below on PATH, with the SKY130 PDK (sky130A) under
`$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners and mismatch, DRC, LVS and extraction |
| ngspice 45 | every bench |
| Magic and Netgen | the layout script, and signoff's DRC, LVS and extraction |
| OpenVAF | compiles the Verilog-A model (model/camtia.va) for ngspice |
| Python 3.11 with NumPy, Matplotlib and Pillow | the post scripts of the benches, the model's fits and the datasheet plots |
| pytest | tests of the measurement code |
| KLayout's Python module ($PYTHON_EXE) | the layout picture only |

signoff is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## 5. Use

On a fresh clone two commands do all the set-up. `make` builds the Python
environment in build/venv from requirements.txt, draws and extracts the frontend, post-amplifier and buffer,
and runs the main job, the channel benches at the typical corner. `make check`
runs the tests of the measurement code, then `signoff run` on every
configuration in signoff/ and the well check.

```
make
make check
```

The machine's own packages (make, and a check that ngspice, Magic, Netgen,
OpenVAF, signoff and the PDK are there) are installed by `bash .ci/install` as
root, which CI runs first.

| Target | What it runs |
|---|---|
| `make blocks` | the block benches at the five corners on the extracted blocks, the device tables (frontend_op, postamp_op, buffer_op, noise_parts) on the schematic, and slice_off of modes.toml (a channel off beside a running core, and the core off under an enabled channel) |
| `make offset-zero` | the offset bench at zero photocurrent, 30 samples at each corner |
| `make recovery` | the DC loop after a 0 to 500 uA photocurrent step, at the five corners |
| `make overload` | the eye and the DC loop under PRBS7 of 1 mA pk-pk on 500 uA, at the five corners |
| `make model-fit` | the model bench at tt, leaving the fitted card in build/records/fit |
| `make model-corners` | the model bench at the five corners |
| `make eye-model` | the PRBS7 eye on the model at tt, without and with its input noise as a seeded PWL |
| `make linearity-model` | THD against input amplitude on the model at tt, to the 3% point |
| `make plots` | the plots of doc/ (transimpedance, noise, eye, THD) from the run of camtia.toml that `make check` leaves in build/signoff/camtia, with the two model records |
| `make rssi-plot` | doc/rssi.png from the rssi bench of the run of modes.toml that `make check` leaves in build/signoff/modes (five corners, 30 samples each) |
| `make crossings` | block, channel and offset benches at the crossing corners, rewriting doc/crossings_figures.rst |
| `make layout`, `make extracted` | the GDS of the three drawn blocks, and their extracted netlists with joined fingers |

## 6. Layout of the project

| Folder | Contents |
|---|---|
| cells | one subcircuit a block, and the top level |
| model | the Verilog-A model of the channel |
| layout | the Magic scripts of the drawn blocks and the procedures they share |
| benches | channel benches (one a figure), block benches and the crossing configuration, plain ngspice decks |
| scripts | post scripts that measure THD, eye, loop margin, dynamic range, loop recovery and overload, the stimulus generator, the crossing table, the finger join, the well check, the wiring capacitance per net, the layout picture, the datasheet plots, and the model's fits and records |
| tests | pytest tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | datasheet with its plots, design review, operating point, crossings, layout picture and design notes |
