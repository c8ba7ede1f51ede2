# ------------------------------------------------------------------------------
# Makefile  camtia build, main job and tests
# ------------------------------------------------------------------------------
VENV      := build/venv
PYTHONENV := $(VENV)/requirements.txt
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL   := ac noise thd eye power loop startup
BLOCKS    := frontend_ac postamp_ac buffer_ac dcloop_ac bias_start supply
DEVICES   := frontend_op postamp_op buffer_op noise_parts
CORNERS   := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS := ss_cold_lowrc,ff_hot_highrc,ff_hot_lowvdd,sf,fs
RECORDS   := build/records
FIT       := $(RECORDS)/fit/spec/model/tt
JOBS      :=
SIMFLAGS  := $(if $(JOBS),-j $(JOBS))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build check test signoff blocks offset-zero recovery overload plots rssi-plot crossings layout extracted \
        model-fit model-corners eye-model linearity-model

# ---------------------------------------------------------------- main job
all: build extracted
	signoff sim signoff/camtia.toml $(CHANNEL) --corner tt --out build/signoff/main $(SIMFLAGS)

# ---------------------------------------------------------------- python environment
# The copy of requirements.txt marks a finished install, so an install that
# stops halfway is redone.
$(PYTHONENV): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# ---------------------------------------------------------------- generated files
build: $(PYTHONENV) benches/prbs7.inc benches/overload.inc build/camtia.osdi

build/camtia.osdi: model/camtia.va
	mkdir -p build
	openvaf $< -o $@

benches/prbs7.inc benches/overload.inc &: scripts/stimulus.py scripts/measure.py | $(PYTHONENV)
	python3 scripts/stimulus.py

# ---------------------------------------------------------------- drawn blocks
# Magic goes on after an error in the script, so the GDS is removed first and
# must exist again afterwards. Each block draws in a folder of its own.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := frontend postamp buffer

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	rm -rf build/layout/$* $@ && mkdir -p build/layout
	$(MAGIC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	@test -s $@ || (cat build/layout/$*.log; echo "layout: $@ was not written"; exit 1)

# the extracted netlists with each transistor's fingers joined, for camtia.toml
extracted: $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/layout/%.gds scripts/fingers.py | $(PYTHONENV)
	signoff extract signoff/$*.toml $*
	python3 scripts/fingers.py build/extracted/$*.spice $@

doc/layout.png: $(DRAWN:%=build/layout/%.gds) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $@ $(DRAWN:%=build/layout/%.gds)

# ---------------------------------------------------------------- tests
check: test signoff

test: $(PYTHONENV)
	python3 -m pytest -q tests

signoff: build extracted
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@for block in $(DRAWN); do \
	  python3 scripts/wells.py build/signoff/$$block/netlists/$$block.spice || exit 1; \
	done

# ---------------------------------------------------------------- block benches, outside CI
# The device tables probe schematic instances, which extraction renumbers.
blocks: build extracted
	signoff sim signoff/camtia.toml $(BLOCKS) --corner $(CORNERS) --out build/signoff/blocks $(SIMFLAGS)
	signoff sim signoff/camtia.toml $(DEVICES) --corner $(CORNERS) --schematic --out build/signoff/devices $(SIMFLAGS)
	signoff sim signoff/modes.toml slice_off --corner $(CORNERS) --out build/signoff/array-cases $(SIMFLAGS)

# ---------------------------------------------------------------- offset at zero photocurrent, outside CI
offset-zero: build extracted
	signoff sim signoff/camtia.toml offset --corner $(CORNERS) --at iavg=0 --out build/signoff/offset-zero $(SIMFLAGS)

# ---------------------------------------------------------------- DC loop step and overload, outside CI
recovery: build extracted
	signoff sim signoff/camtia.toml recovery --corner $(CORNERS) --out build/signoff/recovery $(SIMFLAGS)

overload: build extracted
	signoff sim signoff/camtia.toml overload --corner $(CORNERS) --out build/signoff/overload $(SIMFLAGS)

# ---------------------------------------------------------------- datasheet plots
# The curves come from the last signoff run of camtia.toml (make check), which
# this target does not start, and from the two model records.
plots: eye-model linearity-model
	python3 scripts/plots.py build/signoff/camtia --model-eye $(RECORDS)/eye-model/eye_clean.dat \
	  --model-thd $(RECORDS)/linearity-model/thd.dat

# ---------------------------------------------------------------- signal-strength plot
# The curves come from the last signoff run of modes.toml (make check), the
# rssi bench at the five corners with the row's 30 samples each.
rssi-plot: $(PYTHONENV)
	python3 scripts/plots.py --rssi build/signoff/modes

# ---------------------------------------------------------------- crossings, outside CI
crossings: build extracted
	mkdir -p build/signoff/crossings
	echo "$$(date -u +%F) $$(git describe --always --dirty)" > build/signoff/crossings/run.txt
	signoff sim benches/crossings.toml $(BLOCKS) --corner $(CROSSINGS) --out build/signoff/crossings/blocks $(SIMFLAGS)
	signoff sim benches/crossings.toml $(DEVICES) --corner $(CROSSINGS) --schematic --out build/signoff/crossings/devices $(SIMFLAGS)
	signoff sim benches/crossings.toml ac noise thd eye power --corner $(CROSSINGS) --out build/signoff/crossings/channel $(SIMFLAGS)
	signoff sim benches/crossings.toml offset --corner $(CROSSINGS) --at iavg=0 --out build/signoff/crossings/offset-zero $(SIMFLAGS)
	python3 scripts/crossings.py build/signoff/crossings $(CROSSINGS) > build/signoff/crossings/figures.rst
	cp build/signoff/crossings/figures.rst doc/crossings_figures.rst

# ---------------------------------------------------------------- records on the model, outside CI

model-fit: build extracted
	signoff sim signoff/camtia.toml model --corner tt --out $(RECORDS)/fit

# the model bench at every corner, as a record; its rows are judged at tt only
model-corners: build extracted
	signoff sim signoff/camtia.toml model --corner $(CORNERS) --out $(RECORDS)/model-corners $(SIMFLAGS)

eye-model: model-fit
	python3 scripts/records.py eye $(FIT) $(RECORDS)/eye-model

linearity-model: model-fit
	python3 scripts/records.py linearity $(FIT) $(RECORDS)/linearity-model
