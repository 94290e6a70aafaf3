ifneq ($(wildcard build/venv/bin/python3),)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif
PYTHON := python3
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all synthesis gds pex rules unit-figures test

# The drawn banks read their sizes from spice/ring_params.sp, so they are redrawn after the synthesis.
all:
	$(MAKE) synthesis
	$(MAKE) notch
	$(MAKE) gds
	$(MAKE) pex
	$(MAKE) cosim
	$(MAKE) model

synthesis:
	$(PYTHON) -m ringfilter.synthesis design/targets.toml

# The notch path's resonators, coupling, groups and hybrid lines, on the ring's unit figures.
.PHONY: notch
notch:
	$(PYTHON) -m ringfilter.notch design/notch_targets.toml

# LAYOUT
# STACK=rows draws each stack's two devices in rows of their own (make gds STACK=rows).
BANKS := arm_bank_z1 arm_bank_z2
STACK ?= folded

gds:
	for bank in $(BANKS); do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cell=$$bank -rd stack=$(STACK) -r layout/arm_bank.py || exit 1; \
	done

# Both configurations sign off on build/pex, which is Magic's extraction with the wiring scaled
# by the cap corner. Magic's own is made with that key emptied (-D pex=), because signoff
# refuses to start while the file it names is missing.
pex:
	signoff extract -D pex= signoff/arm_bank_z1.toml arm_bank_z1 arm_bank_z2
	for cell in arm_bank_z1 arm_bank_z2; do \
		$(PYTHON) -m ringfilter.parasitics build/extracted/$$cell.spice -o build/pex/$$cell.spice || exit 1; \
	done

rules:
	for bank in $(BANKS); do \
		$(PYTHON) -m ringfilter.layout_rules build/gds/$$bank.gds --cell $$bank || exit 1; \
	done

# Unit bench figures at the ends of the supply and temperature box, for the synthesis.
# Run after a change of the tuning unit or its reference sizes, and commit the result.
unit-figures:
	$(PYTHON) -m ringfilter.unit_figures

# Bank pin fits of the drawn banks at the ends of the box, which the synthesis adds to its unit
# model. Run after the banks are redrawn from a new synthesis, and commit the result.
.PHONY: tap-fits fifth-state agreement bounds
tap-fits:
	$(PYTHON) -m ringfilter.tap_fits

# The 125 GHz fifth state on the present unit, a study that is not built.
fifth-state:
	$(PYTHON) -m ringfilter.fifth_state design/targets.toml

# The seeded search over each of the design's freedoms in the synthesis model; about 10 minutes.
bounds:
	$(PYTHON) -m ringfilter.bounds design/targets.toml --rows-fits design/tap_fits_rows.toml

# The sparam bench at tt with both banks extracted by Magic with wire resistance, a datasheet
# figure beside the signed-off capacitance-only one. Its run is build/signoff/ring_filter_rc.sim.sparam.
.PHONY: rc-loss
rc-loss:
	signoff sim design/ring_filter_rc.toml sparam --corner tt --samples 0

# Synthesis model against the sparam runs of the last whole sign-off run.
agreement:
	$(PYTHON) -m ringfilter.agreement build/signoff/ring_filter/spec/sparam

# MODEL
.PHONY: model model-sweep model-two-tone model-check
model: build/model/arm_bank.osdi

build/model/arm_bank.osdi: model/arm_bank.va
	mkdir -p build/model
	openvaf model/arm_bank.va -o $@

# The sweeps refit the model at each corner through the model_sweep bench, which copies its
# Touchstone files and tables to build/model/sweep/CORNER, because each run empties the last.
model-sweep:
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/ring_filter.toml model_sweep --corner $$corner --samples 0 || exit 1; \
	done

# The decoder_wrong_bit_model fault runs this in a patched copy: the model's fitted group A
# capacitance at tt against the synthesis's.
model-check:
	$(PYTHON) -m ringfilter.model_check

model-two-tone:
	signoff sim signoff/ring_filter.toml model_sweep --corner tt --samples 0 --at two_tone=1

# LOGIC
# The switching bench runs band_control in ngspice through d_cosim, from this build.
.PHONY: cosim
cosim: build/cosim/band_control_cosim.vvp

build/cosim/band_control_cosim.vvp: benches/band_control_cosim.sv rtl/band_control.sv
	mkdir -p build/cosim
	iverilog -g2012 -s band_control_cosim -o $@ benches/band_control_cosim.sv rtl/band_control.sv

# FLOW
.PHONY: flow
flow:
	sh flow/run_flow.sh

# NOTCH CASCADE
# The notch path's schematic on the ring's input, with both banks extracted, at tt. Its run is
# build/signoff/notch_cascade.sim.notch_cascade, which cascade-plots reads.
.PHONY: cascade cascade-plots
cascade:
	signoff sim design/notch_cascade.toml notch_cascade --corner tt --samples 0 -j 1

cascade-plots:
	$(PYTHON) -m ringfilter.cascade build/signoff/notch_cascade.sim.notch_cascade --table build/cascade/table.md \
		--plot doc/plots/notch_cascade.png

# DATASHEET
# The plots are drawn from the last whole run of signoff/ring_filter.toml and name it.
.PHONY: plots
plots:
	$(PYTHON) -m ringfilter.datasheet build/signoff/ring_filter --out doc/plots

# The unit tests run before the build, so a broken synthesis cannot hide them.
test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) all
	$(MAKE) rules
	signoff run signoff/ring_filter.toml
	$(PYTHON) -m ringfilter.datasheet build/signoff/ring_filter --out build/plots
	signoff run signoff/arm_bank_z1.toml
	signoff run signoff/arm_bank_z2.toml
	signoff run signoff/notch_path.toml
