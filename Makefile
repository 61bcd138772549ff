# ----------------------------------------------------------------------------
# Makefile    Simulation, tests and sign-off of the mixer
# ----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup sim test pytest signoff review plots clean

# Python packages in a local environment, so HOME is never needed
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV) || /usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main job: conversion bench at the typical corner
sim: setup
	signoff sim signoff/mixer.toml conv --corner tt

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "Not met or not built yet (signoff/pending):"
	@sed 's/^/    /' signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# design review runs, recorded in doc/review_runs.md
REVIEW := build/review
review: setup
	signoff sim signoff/mixer.toml steer noise_parts --corner tt,ff_hot -j 8 --out $(REVIEW)/parts
	signoff sim signoff/mixer.toml conv wake cmfb dcop --corner tt,ss_cold,sf_cold,ff_hot -j 8 --out $(REVIEW)/corners
	signoff sim signoff/mixer.toml pd offset -j 8 --out $(REVIEW)/rows
	$(PYTHON) scripts/review_record.py doc/review_runs.md $(REVIEW)/parts $(REVIEW)/corners $(REVIEW)/rows

plots: setup
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
