# SKOV-HARVEST

PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/skov_harvest.toml

.PHONY: setup typ test match

# Python environment for the scripts and tests
setup: build/venv/.ready

build/venv/.ready:
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy==2.4.6 pytest==9.2.0
	touch $@

# whole macro at the typical corner
typ: setup
	$(SIM) top --corner typ

# unit tests, then the whole sign-off of every configuration
test: setup
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit $$?; done

# L-match values from the pump's input impedance at typ
match: setup
	$(PYTHON) scripts/match.py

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

# datasheet table from the last whole sign-off run
datasheet: setup
	$(PYTHON) scripts/datasheet.py build/signoff/skov_harvest/spec/values.csv "signoff run signoff/skov_harvest.toml"

# README plots from the recorded runs of run-top-cpu and run-trim-codes
plots: setup
	build/venv/bin/pip install --quiet matplotlib==3.11.2
	$(PYTHON) scripts/plots.py
