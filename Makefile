# ------------------------------------------------------------------------------
# Makefile  build the cells of dac10 and test them
# ------------------------------------------------------------------------------

PYTHON ?= python3
SIZES  ?= specs/provisional_sizes.yaml
OUT    ?= build/dac10

.PHONY: all test unit signoff clean

all:
	$(PYTHON) -m dacgen build --sizes $(SIZES) --out $(OUT)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dac10.toml

clean:
	rm -rf build
