# ------------------------------------------------------------------------------
# Makefile  build the cells of dac10 and test them
# ------------------------------------------------------------------------------

BASE_PYTHON ?= python3
VENV    ?= build/venv
PYTHON  ?= $(VENV)/bin/python
SPEC    ?= specs/dac10.yaml
LIMITS  ?= signoff/dac10.limits.toml
OUT     ?= build/dac10
JOBS    ?= $(shell nproc)
# top block of the antenna check; dac10_core takes its place once it is built
ANTENNA ?= dac10_core

CELLS   := dac_site dac_switch dac_switch_unary dac_switch_bin2 dac_switch_bin1 dac_cell dac_lowsite \
           dac_dummy dac_dummy_unit dac_matrix dac_clkload dac_inv_1 dac_inv_2 dac_inv_4 dac_inv_8 \
           dac_inv_16 dac_inv_32 dac_nand2_1 dac_nand2_2 dac_nand3_1 dac_nand3_2 dac_nor2_1 \
           dac_nor2_2 dac_nor3_1 dac_nor3_2 dac_aoi21_1 dac_aoi21_2 dac_oai21_1 dac_oai21_2 \
           dac_switchrows dac_array dac_decoder dac_copy dac_biasgen dac_refsite dac_reference \
           dac10_core
VIEWS   := $(foreach cell,$(CELLS),$(OUT)/$(cell).gds $(OUT)/$(cell).spice)
SOURCES := $(wildcard dacgen/*.py dacgen/layout/*.py dacgen/place/*.py)

# the packages that dacgen imports, in a virtual environment of its own,
# unless PYTHON names another interpreter
SETUP   := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/ready)
# bench commands and fault builds of signoff start python3 from PATH
RUN_PATH := $(if $(SETUP),$(abspath $(VENV))/bin:)$(PATH)

.PHONY: all setup test unit checks signoff clean

all: $(VIEWS) $(OUT)/sequence.txt

setup: $(SETUP)

$(VENV)/ready: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

$(OUT)/mismatch.json: $(SPEC) $(LIMITS) dacgen/spec.py dacgen/mismatch.py | $(SETUP)
	$(PYTHON) -m dacgen extract --spec $(SPEC) --corners $(LIMITS) --out $(OUT) -j $(JOBS)

$(OUT)/sizes.json: $(OUT)/mismatch.json $(SPEC) $(LIMITS) dacgen/sizing.py dacgen/driver.py dacgen/headroom.py
	$(PYTHON) -m dacgen size --spec $(SPEC) --mismatch $(OUT)/mismatch.json --corners $(LIMITS) --out $(OUT) -j $(JOBS)

$(VIEWS) &: $(OUT)/sizes.json $(SOURCES) dacgen/sequence.txt | $(SETUP)
	$(PYTHON) -m dacgen build --sizes $(OUT)/sizes.json --out $(OUT)

$(OUT)/sequence.txt: $(OUT)/sizes.json $(SPEC) $(SOURCES)
	$(PYTHON) -m dacgen sequence --spec $(SPEC) --sizes $(OUT)/sizes.json --out $(OUT)

test: unit checks signoff

unit: $(OUT)/sizes.json $(OUT)/sequence.txt | $(SETUP)
	$(PYTHON) -m pytest -q tests

checks: $(OUT)/dac_matrix.gds $(OUT)/dac_array.gds $(OUT)/dac10_core.gds $(OUT)/$(ANTENNA).gds
	$(PYTHON) -m dacgen.checks.rings $(OUT)/dac_matrix.gds
	$(PYTHON) -m dacgen.checks.vss $(OUT)/dac_matrix.gds
	$(PYTHON) -m dacgen.checks.sequence $(OUT)/dac_array.gds --top dac_array
	$(PYTHON) -m dacgen.checks.rings $(OUT)/dac10_core.gds --top dac10_core
	$(PYTHON) -m dacgen.checks.vss $(OUT)/dac10_core.gds --top dac10_core
	$(PYTHON) -m dacgen.checks.sequence $(OUT)/dac10_core.gds --top dac10_core
	$(PYTHON) -m dacgen.checks.antenna $(OUT)/$(ANTENNA).gds --top $(ANTENNA)

signoff: all
	PATH="$(RUN_PATH)" signoff run signoff/dac10.toml

clean:
	rm -rf build
