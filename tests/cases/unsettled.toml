# ------------------------------------------------------------------------------
# unsettled.toml  channel bench with its DC loop left unsettled
# ------------------------------------------------------------------------------
include = "signoff/camtia.limits.toml"
name    = "unsettled"

[library]
cells     = ["frontend", "dcloop", "postamp", "buffer", "bias"]
schematic = "cells/{cell}.spice"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "unsettled"
deck = "tests/cases/unsettled.sp"
post = "python3 scripts/post.py residual"
