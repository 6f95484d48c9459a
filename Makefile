# ------------------------------------------------------------------------------
# Makefile  build the cells of dac10 and test them
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SPEC    ?= specs/dac10.yaml
LIMITS  ?= signoff/dac10.limits.toml
SIZES   ?= specs/provisional_sizes.yaml
OUT     ?= build/dac10
JOBS    ?= $(shell nproc)

CELLS   := dac_site dac_switch dac_cell
VIEWS   := $(foreach cell,$(CELLS),$(OUT)/$(cell).gds $(OUT)/$(cell).spice)
SOURCES := $(wildcard dacgen/*.py dacgen/layout/*.py)

.PHONY: all test unit signoff clean

all: $(OUT)/mismatch.json $(VIEWS)

$(OUT)/mismatch.json: $(SPEC) $(LIMITS) dacgen/spec.py dacgen/mismatch.py
	$(PYTHON) -m dacgen extract --spec $(SPEC) --corners $(LIMITS) --out $(OUT) -j $(JOBS)

$(VIEWS) &: $(OUT)/mismatch.json $(SIZES) $(SOURCES)
	$(PYTHON) -m dacgen build --sizes $(SIZES) --out $(OUT)

test: unit signoff

unit: $(OUT)/mismatch.json
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dac10.toml

clean:
	rm -rf build
