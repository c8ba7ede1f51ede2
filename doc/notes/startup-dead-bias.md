# startup: a dead bias read as an instant start

With the first start-up pull-up's gate on vdd, the beta multiplier stayed at zero current (0.07 nA at ss_cold), and the startup bench still reported 0 us, because it measured to 90% of the current at the end of its own run. The bench now takes its target from an operating point with node sets on the bias nodes, checks that this point is live (more than 1 uA in the reference diode), and gives a ramp that does not end within 5% of that current the whole 20 us after the ramp as its time. The dead bias now reads 20 us at every corner and fails the row. A first version printed an error line in place of t_start_us, but signoff counts a run without a figure as an error, not a failure, so the planted fault was not caught ("no item of spec:startup went from pass to fail").

The transient no longer uses uic. Under uic ngspice loads every .nodeset as an initial voltage, which would start the bias nodes at their live values with the supply at zero and hide a dead start-up. The transient now starts from its own operating point at the ramp's zero.

Shown by `signoff sim signoff/camtia.toml startup --corner ss_cold -j 1` on a copy with tests/faults/bias-startup-dead.patch applied.
