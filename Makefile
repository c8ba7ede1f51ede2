# ------------------------------------------------------------------------------
# Makefile  camtia build, main job and tests
# ------------------------------------------------------------------------------
VENV    := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL := ac noise thd eye power loop startup

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build check test signoff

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
