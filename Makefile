ifneq ($(wildcard build/venv/bin/python3),)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif
PYTHON := python3
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all synthesis gds rules unit-figures test

# The drawn bank reads its sizes from spice/ring_params.sp, so it is redrawn after the synthesis.
all:
	$(MAKE) synthesis
	$(MAKE) gds

synthesis:
	$(PYTHON) -m ringfilter.synthesis design/targets.toml

# LAYOUT
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/arm_bank_z1.py

rules:
	$(PYTHON) -m ringfilter.layout_rules build/gds/arm_bank_z1.gds --cell arm_bank_z1

# Unit bench figures at the ends of the supply and temperature box, for the synthesis.
# Run after a change of the tuning unit or its reference sizes, and commit the result.
unit-figures:
	$(PYTHON) -m ringfilter.unit_figures

# The unit tests run before the build, so a broken synthesis cannot hide them.
test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) all
	$(MAKE) rules
	signoff run signoff/ring_filter.toml
	signoff run signoff/arm_bank_z1.toml
