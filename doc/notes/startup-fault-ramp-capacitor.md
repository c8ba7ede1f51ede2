# startup: the planted fault outlived by the ramp capacitor

The planted start-up fault wired the gate of the first weak pull-up to vdd, so that su was never lifted and the injector never fired. Once su was given its MIM to vdd (see bias-run-during-ramp.md), the capacitor lifts su with every supply ramp by itself, and the patched copy started in 0.03 to 0.25 us at all five corners: the fault was no longer a dead bias. The pull-up still matters when en rises after a long power-down, but the startup row ramps the supply.

The fault now wires the gate of the injector's series switch xssi to enb in place of en, a polarity slip that leaves the switch off whenever the core is enabled. The copy then ends both ramps at 3.4e-8 uA against 57.5 uA live at ff_hot, and the row reads 20 us at all five corners.

Shown by `signoff sim signoff/camtia.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 3` on a copy with tests/faults/bias-startup-dead.patch applied.
