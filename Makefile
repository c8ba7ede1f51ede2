# ------------------------------------------------------------------------------
# Makefile  camtia build, main job and tests
# ------------------------------------------------------------------------------
VENV    := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL := ac noise thd eye power loop startup
BLOCKS  := frontend_ac postamp_ac buffer_ac dcloop_ac bias_start
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build check test signoff blocks offset-zero layout wells

# ---------------------------------------------------------------- main job
all: build
	signoff sim signoff/camtia.toml $(CHANNEL) --corner tt --out build/signoff/main

# ---------------------------------------------------------------- generated files
build: benches/prbs7.inc

benches/prbs7.inc: scripts/stimulus.py scripts/measure.py
	python3 scripts/stimulus.py

# ---------------------------------------------------------------- drawn core
# Magic goes on after an error in the script, so the GDS is removed first and
# must exist again afterwards.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/frontend.gds

build/layout/frontend.gds: layout/frontend.tcl
	rm -rf build/layout && mkdir -p build
	$(MAGIC) layout/frontend.tcl </dev/null >build/magic.log 2>&1 || (cat build/magic.log; exit 1)
	@test -s $@ || (cat build/magic.log; echo "layout: $@ was not written"; exit 1)

doc/layout.png: build/layout/frontend.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# ---------------------------------------------------------------- tests
check: test signoff

test:
	python3 -m pytest -q tests

signoff: build layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	python3 scripts/wells.py build/signoff/frontend/netlists/frontend.spice

# ---------------------------------------------------------------- block benches, outside CI
blocks: build
	signoff sim signoff/camtia.toml $(BLOCKS) --corner $(CORNERS) --out build/signoff/blocks

# ---------------------------------------------------------------- offset at zero photocurrent, outside CI
offset-zero: build
	signoff sim signoff/camtia.toml offset --corner $(CORNERS) --at iavg=0 --out build/signoff/offset-zero
