# SKOV-HARVEST

PYTHON := build/venv/bin/python
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/skov_harvest.toml

.PHONY: setup typ test match rule-margins gds layout layout-png

# Python environment for the scripts and tests
setup: build/venv/.ready

build/venv/.ready: Makefile
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy==2.4.6 pytest==9.2.0 klayout==0.30.12 matplotlib==3.11.2
	touch $@

# whole macro at the typical corner
typ: setup
	$(SIM) top --corner typ

# rectifier core GDS, drawn from its script every time
gds:
	$(KLAYOUT) -rd output=build/gds/rect_core.gds -r layout/rect_core.py

# the GDS and its extraction, with each diode's fingers merged for simulation.
# signoff extract writes nothing for a layout that fails LVS.
layout: setup gds
	rm -f build/extracted/rect_core.spice build/extracted/rect_core.merged.spice
	signoff extract -D merged= signoff/rect_core.toml rect_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/rect_core.spice build/extracted/rect_core.merged.spice

# picture of the core for the documentation
layout-png: gds
	$(KLAYOUT) -rd gds=build/gds/rect_core.gds -rd png=doc/rect_core_layout.png -r layout/plot_layout.py

# unit tests, then the whole sign-off of every configuration
test: setup layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit $$?; done

# L-match values from the pump's input impedance at typ
match: setup layout
	$(PYTHON) scripts/match.py

# LU.b tie distance and wide-line spaces of the drawn core, against the kit's values
rule-margins: setup layout
	$(PYTHON) scripts/rule_margins.py build/gds/rect_core.gds --cell rect_core

# Runs recorded in doc/runs.rst, outside CI. Each leaves its figures in
# build/signoff/skov_harvest.sim.BENCH/spec/values.csv.
.PHONY: run-rect run-trim-codes run-lowest-release run-top-cpu run-crossings datasheet plots

# rectifier at the three corners, with its CPU time
run-rect: setup
	for corner in typ slow_cold fast_hot; do \
	  /usr/bin/time -f "rect $$corner: %U s CPU" $(SIM) rect --corner $$corner; done

# all 16 trim codes at typ and 35 C: step and span
run-trim-codes: setup
	$(SIM) thr --corner typ --samples 0 --at temp=35 --at force_code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

# the code that puts release lowest: load switch-on at slow_cold, fast ramps at both extremes
run-lowest-release: setup
	$(SIM) on --corner slow_cold --at force_code=0
	$(SIM) ramp --corner fast_hot,slow_cold --at force_code=0

# whole circuit at typ, with its CPU time
run-top-cpu: setup
	/usr/bin/time -f "top typ: %U s CPU" $(SIM) top --corner typ

# shortest bench of each wake block at the crossings: STORE 1.4 V at slow_cold,
# 0.8 V at fast_hot, and the passive corners against the opposite MOS corner
run-crossings: setup
	for bench in refloop ramp thr on; do \
	  $(SIM) $$bench --corner slow_cold --samples 0 --at vdd=1.4 --out build/signoff/crossings.$$bench.supply_slow; \
	  $(SIM) $$bench --corner fast_hot --samples 0 --at vdd=0.8 --out build/signoff/crossings.$$bench.supply_fast; \
	  signoff sim crossings/passives.toml $$bench --corner fast_wcs,slow_bcs --samples 0 --out build/signoff/crossings.$$bench.passives; \
	done

# doc/datasheet.md and doc/datasheet_table.md from the last whole sign-off run
# in build/signoff, named by RUN_NAME ("make datasheet RUN_NAME='...'")
RUN_NAME ?= the last whole sign-off run (make test)
datasheet: setup
	$(PYTHON) scripts/datasheet.py "$(RUN_NAME)"

# plots from the recorded runs and from the model bench of the last whole run
plots: setup
	$(PYTHON) scripts/plots.py --run "$(RUN_NAME)"

# a fresh whole sign-off run (make test), then its plots and datasheet
.PHONY: fresh-datasheet
fresh-datasheet: test
	$(MAKE) plots datasheet RUN_NAME="$(RUN_NAME)"

# release and disconnect levels at typ against temperature, kept in doc/release_temp.csv
.PHONY: run-release-temp
run-release-temp: setup
	$(SIM) thr --corner typ --samples 0 --at temp=0,35,70 -j 2 --out build/runs/release_temp
	$(PYTHON) scripts/plots.py record-release-temp build/runs/release_temp/spec/values.csv doc/release_temp.csv

# rect and iq at fast_hot on the schematic with the pump's vertical PNPs
.PHONY: run-pnp run-rect-halving
run-pnp: setup
	$(PYTHON) scripts/pnp_variant.py
	signoff sim build/pnp.toml rect_sub --corner fast_hot --out build/runs/pnp_rect
	signoff sim build/pnp.toml iq --corner fast_hot --out build/runs/pnp_iq

# rect at every corner with its step halved, against make run-rect
run-rect-halving: setup layout
	for corner in typ slow_cold fast_hot; do \
	  $(SIM) rect --corner $$corner --at points=320 --out build/runs/rect_half_$$corner; done

# header resistance against STORE at every corner, beside the detector fit
.PHONY: run-header
run-header: setup layout
	signoff sim benches/recorded.toml header detector --corner typ,slow_cold,fast_hot -j 2 --out build/runs/header
