ifneq ($(wildcard build/venv/bin/python3),)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif
PYTHON := python3
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all test

all:
	$(PYTHON) -m ringfilter.synthesis design/targets.toml

# The unit tests run before the build, so a broken synthesis cannot hide them.
test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) all
	signoff run signoff/ring_filter.toml
