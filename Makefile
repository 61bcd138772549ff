# ----------------------------------------------------------------------------
# Makefile    Simulation, tests and sign-off of the mixer
# ----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup sim test pytest antenna antenna-fault signoff layout model review twotone twotone-transistor twotone-model iq crossed noise-budget plots clean

# Python packages in a local environment, so HOME is never needed
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV) || /usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main job: conversion bench at the typical corner
sim: setup layout model
	signoff sim signoff/mixer.toml conv --corner tt

test: pytest antenna antenna-fault signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "Not met or not built yet (signoff/pending):"
	@sed 's/^/    /' signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# layout from the Magic scripts, GDS and .mag in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BLOCKS := mixer_gm mixer_quad mixer_fold mixer_cmfb mixer_bias
layout:
	@test -f "$(MAGICRC)" || { echo "layout: $(MAGICRC) not found"; exit 1; }
	rm -rf build/layout && mkdir -p build/layout
	@for top in mixer_core mixer mixer_iq; do \
		cells="$(LAYOUT_BLOCKS) mixer_core"; \
		case $$top in mixer) cells="$$cells mixer";; mixer_iq) cells="$$cells mixer mixer_iq";; esac; \
		( cd build/layout && LAYOUT_CELLS="$$cells" magic -dnull -noconsole -rcfile $(MAGICRC) \
			../../layout/build.tcl > $$top.log 2>&1 ) && test -s build/layout/$$top.gds \
			|| { echo "layout: $$top failed"; tail -20 build/layout/$$top.log; exit 1; }; \
	done

# kit's antenna deck on the drawn cells, which signoff does not run; it and
# the layout picture need the klayout module, which the kit's Python has
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
ANTENNA_CELLS := mixer_core mixer mixer_iq
antenna: setup layout
	@test -n "$(KLAYOUT_PYTHON)" || { echo "antenna: set PYTHON_EXE to a Python with klayout"; exit 1; }
	$(KLAYOUT_PYTHON) scripts/antenna_check.py --cells $(ANTENNA_CELLS)

# planted antenna fault: a copy of the tracked files without the en diode
# must fail the check on an Ant.b violation of en in every cell; a failed
# build or a check that cannot run is not a catch
ANTENNA_FAULT := build/antenna_fault
antenna-fault:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "antenna-fault: set PYTHON_EXE to a Python with klayout"; exit 1; }
	rm -rf $(ANTENNA_FAULT) && mkdir -p $(ANTENNA_FAULT)/tree
	git ls-files -z | xargs -0 cp --parents -t $(ANTENNA_FAULT)/tree
	cd $(ANTENNA_FAULT)/tree && patch -p1 --batch --forward -i tests/cases/fault_antenna.patch
	$(MAKE) -C $(ANTENNA_FAULT)/tree layout
	cd $(ANTENNA_FAULT)/tree && $(KLAYOUT_PYTHON) scripts/antenna_check.py --cells $(ANTENNA_CELLS) \
		> ../check.log 2>&1; echo $$? > ../check.rc
	@sed 's/^/    /' $(ANTENNA_FAULT)/check.log
	@test "$$(cat $(ANTENNA_FAULT)/check.rc)" = 1 || { echo "antenna-fault: the check did not fail on violations"; exit 1; }
	@caught=$$(awk '/^[a-z_]+: [0-9]+ violations/ { cell = $$1 } \
		/^ +Ant\.b .* nets (.* )?en( |$$)/ { print cell }' $(ANTENNA_FAULT)/check.log | sort -u | tr -d ':' | xargs); \
	test "$$(echo $$caught | wc -w)" = $(words $(ANTENNA_CELLS)) \
		|| { echo "antenna-fault: Ant.b on en not reported in every cell (found in: $$caught)"; exit 1; }; \
	echo "antenna-fault: caught, Ant.b violation of en in $$caught"

# Verilog-A model, compiled for ngspice
MODEL_OSDI := build/model/mixer.osdi
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/mixer.va
	@command -v openvaf >/dev/null || { echo "model: openvaf is not installed"; exit 1; }
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the locked corners, for the make targets below
CORNERS := tt,ss_cold,sf_cold,ff_hot,ff_hot_low

# design review runs, recorded in doc/review_runs.md
REVIEW := build/review
review: setup layout model
	signoff sim signoff/mixer.toml steer noise_parts node_probe --corner tt,ff_hot --schematic -j 8 --out $(REVIEW)/parts
	signoff sim signoff/mixer.toml lo_sweep --corner tt --schematic --out $(REVIEW)/lo
	signoff sim signoff/mixer.toml dcop --corner $(CORNERS) --schematic -j 8 --out $(REVIEW)/probes
	signoff sim signoff/mixer.toml conv wake cmfb --corner $(CORNERS) -j 8 --out $(REVIEW)/corners
	signoff sim signoff/mixer.toml pd offset -j 8 --out $(REVIEW)/rows
	$(PYTHON) scripts/review_record.py doc/review_runs.md $(REVIEW)/parts $(REVIEW)/lo $(REVIEW)/probes $(REVIEW)/corners $(REVIEW)/rows

# transistor and model two-tone at every corner, the former too long for CI,
# and model against transistors at LO amplitudes away from the fits; the two
# halves may run side by side (make -j2 twotone); failures are recorded too
TWOTONE := build/twotone
twotone: twotone-transistor twotone-model
	$(PYTHON) scripts/twotone_record.py doc/twotone.md $(TWOTONE)/transistor $(TWOTONE)/model $(TWOTONE)/model

twotone-transistor: setup layout model
	-signoff sim signoff/mixer.toml twotone --corner $(CORNERS) -j 5 --out $(TWOTONE)/transistor

twotone-model: setup layout model
	-signoff sim signoff/mixer.toml model model_lo --corner $(CORNERS) -j 3 --out $(TWOTONE)/model

# the extracted I/Q pair at every corner, the image tone and the Q LO's
# amplitude imbalance at tt, too long for CI; failures are recorded too
IQ := build/iq
iq: setup layout
	-signoff sim signoff/mixer_core.toml iq --corner $(CORNERS) -j 5 --out $(IQ)/corners
	-signoff sim signoff/mixer_core.toml iq_image --corner tt --out $(IQ)/image
	-signoff sim signoff/mixer_core.toml iq_short --corner tt --at lo_q_ratio=0.90,0.95,1.00,1.05,1.10 -j 5 --out $(IQ)/lo
	$(PYTHON) scripts/iq_record.py doc/iq.md $(IQ)/corners $(IQ)/image $(IQ)/lo

# crossed corners on the extracted core and pair, run once outside CI; a
# failed run is recorded, a configuration that signoff refuses fails the target
CROSSED := build/crossed
CROSSED_CORNERS := ss_hot_low,ff_cold_high,fs_cold,ss_cold_bcs,ff_hot_wcs
CROSSED_CONFIGS := signoff/crossed/crossed.toml signoff/crossed/crossed_iq.toml
crossed: setup layout model
	for config in $(CROSSED_CONFIGS); do signoff validate $$config || exit 1; done
	signoff sim signoff/crossed/crossed.toml conv wake cmfb pd model --corner $(CROSSED_CORNERS) -j 5 \
		--out $(CROSSED)/extracted; test $$? -ne 2
	signoff sim signoff/crossed/crossed_iq.toml wake_iq --corner $(CROSSED_CORNERS) -j 5 \
		--out $(CROSSED)/pair; test $$? -ne 2
	$(PYTHON) scripts/crossed_record.py doc/crossed.md $(CROSSED)/extracted $(CROSSED)/pair \
		$(CROSSED_CORNERS)

# figures the noise step is budgeted from, on the schematic: fold headroom,
# output noise by block over the LO period beside conv's own mean, and the
# power-down current by device; the crossed file holds ss_hot_low and
# includes the locked corners
BUDGET := build/budget
noise-budget: setup model
	signoff sim signoff/crossed/crossed.toml dcop --corner tt,ss_cold,ss_hot_low,ff_hot_low \
		--schematic -j 3 --out $(BUDGET)/dcop
	signoff sim signoff/crossed/crossed.toml noise_period conv --corner ff_hot_low,ss_hot_low \
		--schematic -j 3 --out $(BUDGET)/noise
	signoff sim signoff/mixer.toml pd pd_parts --corner ff_hot --schematic -j 2 --out $(BUDGET)/pd

plots: setup
	$(PYTHON) scripts/plots.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "plots: set PYTHON_EXE to a Python with klayout"; exit 1; }
	$(KLAYOUT_PYTHON) scripts/layout_plot.py

clean:
	rm -rf build
