#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# unit_sigma_1000.sh  1,000-sample Monte Carlo of the stacked unit
# ------------------------------------------------------------------------------
# Run from the project's root after make.  It fails unless the unit and the
# MSB cell lie within 20 % of the prediction and at or below the required
# sigma(I)/I plus two standard errors.  The samples are split over decks of
# 50 units and 50 cells, deck k seeded SEED + k, clear of the extraction's
# seeds and of the 200-sample run in the unit tests.  The result does not
# depend on JOBS.
set -euo pipefail

SEED=6007
COUNT=1000
DECKS=20
JOBS="${JOBS:-4}"
OUT=build/dac10/sigma_1000

python3 -m dacgen.measure.sigma --sizes build/dac10/sizes.json --mismatch build/dac10/mismatch.json \
    --out "$OUT" --units "$COUNT" --cells "$COUNT" --seed "$SEED" --decks "$DECKS" -j "$JOBS" --required
