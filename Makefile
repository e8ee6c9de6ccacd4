CONFIG := signoff/sabrel.toml
# runs at once for the long runs outside CI (make offset300 JOBS=3)
JOBS ?= 1
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typical setup test pytest signoff layout model rtl headroom offset300 gmid devices plots clean

# the three typical benches side by side, each into its own folder and log, printed in turn when all are done
TYPICAL := cutoff main model

typical: setup layout model
	@mkdir -p build/signoff
	@pids=""; for bench in $(TYPICAL); do \
		signoff sim $(CONFIG) $$bench --corner tt --out build/signoff/typical.$$bench \
			> build/signoff/typical.$$bench.txt 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(TYPICAL); do echo "== $$bench"; cat build/signoff/typical.$$bench.txt; done; \
	exit $$status

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# pytest beside the sign-off runs, its output kept and printed when they end: CI's wall time is the
# filter's sign-off, and pytest's ten seconds need not come before it
test: setup layout model rtl
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tested=$$?; \
	echo; echo "pytest:"; cat build/pytest.log; \
	[ $$status -eq 0 ] && [ $$tested -eq 0 ]

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn transconductor, from its schematic
layout: setup
	mkdir -p build/gds
	$(PYTHON) layout/gm_core.py build/gds/gm_core.gds

# the Verilog-A transconductor, compiled for ngspice
model: build/osdi/sabrel_gm.osdi

build/osdi/sabrel_gm.osdi: model/gm.va
	mkdir -p build/osdi
	openvaf $< -o $@

# the loop logic, compiled for ngspice's d_cosim
rtl: build/rtl/tune_logic.vvp

build/rtl/tune_logic.vvp: rtl/tune_logic.sv rtl/tune_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# every configuration at once: the filter's in the foreground, the others (gm_core's, about 20 s) beside it,
# their output kept and printed after it
signoff: layout model rtl
	@mkdir -p build
	@status=0; others=""; pids=""; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | grep -v '^$(CONFIG)$$'); do \
		log=build/$$(basename $$config .toml).signoff.txt; others="$$others $$log"; \
		signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$others; do echo; cat $$log; done; exit $$status

headroom: setup layout
	signoff sim $(CONFIG) headroom --corner slow --out build/signoff/headroom

offset300: setup layout
	signoff sim $(CONFIG) offset --corner tt --samples 300 -j $(JOBS) --out build/signoff/offset300

.PHONY: offset_shares offset_slow loop_targets master_shares

offset_shares: setup layout
	signoff sim $(CONFIG) offset_shares --corner tt --out build/signoff/offset_shares

master_shares: setup layout
	signoff sim $(CONFIG) master_shares --corner tt --out build/signoff/master_shares

loop_targets: setup layout
	signoff sim $(CONFIG) loop_targets --corner tt --out build/signoff/loop_targets

offset_slow: setup layout
	signoff sim $(CONFIG) offset --corner slow --samples 30 -j $(JOBS) --out build/signoff/offset_slow

gmid: setup
	$(PYTHON) sweeps/gmid.py

devices: setup
	$(PYTHON) sweeps/mirror_devices.py

plots: setup
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) sweeps/gmid.py plot
	mkdir -p build/gds
	$(PYTHON) layout/gm_core.py build/gds/gm_core.gds --png doc/gm_core_layout.png

# the long two-tone record, on the model
.PHONY: twotone
twotone: setup layout model
	signoff sim $(CONFIG) twotone --corner tt --out build/signoff/twotone

# the datasheet's curves, from the model bench at three corners (make twotone first for its spectrum)
.PHONY: datasheet
datasheet: setup layout model
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) sweeps/datasheet.py -j $(JOBS)

.PHONY: crossings
crossings: setup layout
	$(PYTHON) sweeps/crossings.py -j $(JOBS)

# the tuning loop's long records, from static sweeps with the logic's rule applied, written to
# doc/loop_records.md (make loop_temps JOBS=2; the loop bench after them runs two ngspice processes itself)
.PHONY: loop_temps loop_mismatch
loop_temps: setup layout
	$(PYTHON) sweeps/loop_records.py temps -j $(JOBS)

loop_mismatch: setup layout
	$(PYTHON) sweeps/loop_records.py mismatch --samples 30 -j $(JOBS)

clean:
	rm -rf build
