# ------------------------------------------------------------------------------
# Makefile  camtia build, main job and tests
# ------------------------------------------------------------------------------
VENV    := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL := ac noise thd eye power loop startup
BLOCKS  := frontend_ac postamp_ac buffer_ac dcloop_ac bias_start
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build check test signoff blocks offset-zero

# ---------------------------------------------------------------- main job
all: build
	signoff sim signoff/camtia.toml $(CHANNEL) --corner tt --out build/signoff/main

# ---------------------------------------------------------------- generated files
build: benches/prbs7.inc

benches/prbs7.inc: scripts/stimulus.py scripts/measure.py
	python3 scripts/stimulus.py

# ---------------------------------------------------------------- tests
check: test signoff

test:
	python3 -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ---------------------------------------------------------------- block benches, outside CI
blocks: build
	signoff sim signoff/camtia.toml $(BLOCKS) --corner $(CORNERS) --out build/signoff/blocks

# ---------------------------------------------------------------- offset at zero photocurrent, outside CI
offset-zero: build
	signoff sim signoff/camtia.toml offset --corner $(CORNERS) --at iavg=0 --out build/signoff/offset-zero
