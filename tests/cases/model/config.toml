[library]
cells     = ["frontend", "postamp"]
schematic = "cells/{cell}.spice"

[[bench]]
name    = "model"
cell    = ["frontend", "postamp"]
command = "python3 scripts/model.py"
