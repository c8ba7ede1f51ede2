# camtia

camtia is a linear optical receiver front end for a 1.25 Gb/s fibre link on
SKY130, drawn at transistor level. A 200 fF photodiode drives a regulated-cascode
(RGC) transimpedance stage whose load is a two-transistor active inductor. A
matched replica RGC, loaded by a 200 fF MIM dummy photodiode, sets the reference
of a pseudo-differential channel. A two-stage degenerated post-amplifier and two
source followers drive 150 fF receiver inputs, a DC cancellation loop sinks the
average photocurrent at the input, and a beta-multiplier bias with start-up feeds
every block. The supply is 1.71 to 1.89 V over -40 to 85 C.

## 1. Block diagram

```
              vdd
  photodiode   |        +-----------+     +----------+     +---------+
  200 fF   in  |  outs  |           | pap |          | outp|         |
  --->----+----+--[RGC]-+  postamp  +-----+  buffer  +--+--+  150 fF |
          |        M1-M5| inp       | pan |  2 x SF  +--|--+  150 fF |
   sink <-+             |           +-----+          | outn|
          |   outr      | inn       |     +----------+  |  |
  inr  +--[replica RGC]-+           |                   |  |
  200 fF MIM dummy      +-----------+   [integrator]<---+--+
   standing sink <------------------------ vctl (signal sink)
                     [bias: beta multiplier + start-up] -> every block
```

The blocks are hand-written SPICE subcircuits, one a file, listed below.

| Cell | File | Function |
|---|---|---|
| frontend | cells/frontend.spice | input RGC (M1 to M5, R1), replica RGC and dummy photodiode |
| dcloop | cells/dcloop.spice | Miller integrator, vctl filter, signal sink on in, standing sink on inr |
| postamp | cells/postamp.spice | two source-degenerated, resistor-loaded NMOS stages |
| buffer | cells/buffer.spice | two NMOS source followers |
| bias | cells/bias.spice | beta multiplier, Vgs/R reference, start-up, flat frontend current |
| camtia | cells/camtia.spice | top level, ports vdd vss in outp outn |

## 2. Results

The table below is copied from build/signoff/camtia/spec/table.md of the run
`signoff run signoff/camtia.toml` (signoff 1.6c, ngspice 45) made on this tree
on 2026-12-21. Every figure comes from the schematic with estimated wire loads.
No figure yet comes from an extracted layout, because the core is not drawn.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| transimpedance at 1 MHz | at least 60 | 61.19 | dBohm | ff_hot | met on the schematic |
| -3 dB bandwidth | at least 700 | 1320 | MHz | ss_hot | met on the schematic |
| in-band peaking | at most 1.5 | 0.20 | dB | ss_cold | met on the schematic |
| input noise, 1 MHz to 1 GHz | at most 1.2 | 1.062 | uA rms | ss_hot | met on the schematic |
| THD, 100 uA pk-pk on 300 uA at 100 MHz | at most 3 | 1.54 | % | ss_cold | met on the schematic |
| output offset at 500 uA, 30 samples a corner | at most 30 | 7.3 | mV | ss_cold | met on the schematic |
| power at zero photocurrent | at most 21 | 14.18 | mW | tt | met on the schematic |
| DC loop cutoff | at most 100 | 23.5 | kHz | ff_cold | met on the schematic |
| DC loop phase margin | at least 60 | 81.1 | deg | ff_cold | met on the schematic |
| bias start-up after the ramp | at most 10 | 1.51 | us | ss_cold | met on the schematic |
| eye opening at tt | at least 35 | 74.0 | mV | tt | met on the schematic |
| eye opening, every corner | at least 25 | 56.2 | mV | ff_hot | met on the schematic |
| model bandwidth | at least 700 | | MHz | | not measured, no model yet |
| model agreement | at most 10 | | % | | not measured, no model yet |
| bandwidth (stretch) | at least 900 | 1320 | MHz | ss_hot | met on the schematic |
| dynamic range (stretch) | at least 36 | 36.98 | dB | ss_cold | met on the schematic |

That run ended in SIGNOFF OPEN. The items still open, with their reasons, are
listed in signoff/pending, which CI prints after every run.

## 3. Tools

The project needs the tools below on PATH, with the SKY130 PDK (sky130A) under
`$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners and mismatch |
| ngspice 45 | every bench |
| Python 3.11 with NumPy | the post scripts of the benches |
| pytest | tests of the measurement code |

signoff is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## 4. Use

Two commands set up a fresh machine, as root from the project's root. The first
installs the system packages and a Python environment in build/venv, and the
second builds the generated bench stimuli.

```
bash .ci/install
make build
```

`make` runs the main job, the channel benches at the typical corner, and prints
their figures. `make check` runs the tests of the measurement code and then
`signoff run` on every configuration in signoff/.

```
make
make check
```

`make blocks` runs the block benches at the five corners and prints the node
table of each block. `make offset-zero` repeats the offset bench at zero
photocurrent.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| cells | one subcircuit a block, and the top level |
| benches | channel benches (one a figure) and block benches, plain ngspice decks |
| scripts | post scripts that measure THD, eye, loop margin and dynamic range, and the stimulus generator |
| tests | pytest tests of the measurement code; test inputs in tests/cases |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review, operating point and design notes |
