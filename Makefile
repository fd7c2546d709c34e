# ----------------------------------------------------------------------------
# Makefile    allband build, benches and sign-off
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/allband.toml
BENCHES := sparam stability noise compression function startup quiet cancel model

# Cores for signoff (its -j), here and in the record tools, which read JOBS.
JOBS    ?= $(shell nproc)
export JOBS

# Bench post scripts run as python3 from signoff, so the venv leads PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: views net-caps gds layout-png device-cells block-cells antenna antenna-checks all venv generated tables test pytest signoff tt op noise-breakdown stability-loaded \
        mismatch crossings bench-times touchstone datasheet two-tone gate-resistance clean

all: generated

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Generated sources
# ----------------------------------------------------------------------------
generated: circuit/allband_decap.spice circuit/allband_wells.spice

circuit/allband_decap.spice: circuit/decap.py layout/devices.py | venv
	python3 circuit/decap.py

circuit/allband_wells.spice: circuit/wells.py layout/devices.py circuit/allband_cg.spice circuit/allband_comb.spice \
                             circuit/allband_bias.spice | venv
	python3 circuit/wells.py

tables: venv generated
	$(PYTHON) devices/tables.py

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The drawn cells go to build/gds/ and are never committed: the one-device
# cells that prove layout/devices.py, the blocks and the core placed from them.
BLOCKS := allband_inv allband_decap allband_cg allband_comb allband_bias

gds: venv
	$(PYTHON) layout/device_cells.py
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done
	$(PYTHON) layout/allband_core.py

# The plot needs the Python that carries the klayout module ($PYTHON_EXE).
layout-png: gds
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE names no Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) tools/layout_png.py build/gds/allband_core.gds doc/layout.png

device-cells: gds
	signoff run tests/cases/layout/devices.toml --only drc,lvs -j $(JOBS)

block-cells: gds
	signoff run tests/cases/layout/blocks_a.toml --only drc,lvs -j $(JOBS)
	signoff run tests/cases/layout/blocks_b.toml --only drc,lvs -j $(JOBS)
	signoff run tests/cases/layout/blocks_c.toml --only drc,lvs -j $(JOBS)

# signoff runs no antenna rules, so the kit's Magic check stands in. The two
# known cases run first, so that a check that stopped seeing violations
# cannot pass the core. The core alone takes about five minutes.
antenna: gds
	@$(MAKE) --no-print-directory antenna-checks

# The checks on the GDS as drawn, without redrawing it
antenna-checks: venv
	$(PYTHON) tools/antenna_cells.py
	$(PYTHON) tools/antenna.py --expect 1 build/gds/antenna_wire.gds antenna_wire
	$(PYTHON) tools/antenna.py build/gds/antenna_diode.gds antenna_diode
	$(PYTHON) tools/antenna.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# The antenna check takes one core for about five minutes, so it runs beside the
# measurement tests and the sign-off runs, and its log is printed after them.
test: gds
	@mkdir -p build
	@$(MAKE) --no-print-directory antenna-checks > build/antenna.log 2>&1 & antenna=$$!; \
	status=0; $(MAKE) --no-print-directory pytest signoff || status=1; \
	wait $$antenna || status=1; \
	echo; echo "Antenna check (make antenna-checks, run beside the sign-off):"; cat build/antenna.log; \
	exit $$status

pytest: venv generated
	$(PYTHON) -m pytest -q tests

signoff: venv generated
	@mkdir -p build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config -j $(JOBS) | tee $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

bench-times:
	$(PYTHON) tools/bench_times.py build/signoff/allband

# ----------------------------------------------------------------------------
# Whole amplifier at the typical corner
# ----------------------------------------------------------------------------
tt: venv generated gds
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS) > build/tt-$$bench.log 2>&1 || { cat build/tt-$$bench.log; exit 1; }; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do tail -n +3 build/signoff/allband.sim.$$bench/spec/table.md; done

stability-loaded: venv generated gds
	signoff sim $(CONFIG) stability_loaded --corner ff_cold -j $(JOBS)

# ----------------------------------------------------------------------------
# Design records, outside CI
# ----------------------------------------------------------------------------
# Each script runs its own benches and writes its table in doc/.
op: venv generated
	$(PYTHON) tools/operating_point.py

noise-breakdown: venv generated
	$(PYTHON) tools/noise_breakdown.py

mismatch: venv generated gds
	$(PYTHON) tools/mismatch.py

crossings: venv
	$(PYTHON) tools/crossings.py

gate-resistance: venv generated gds
	$(PYTHON) tools/gate_resistance.py

views: venv generated gds
	$(PYTHON) tools/views.py

net-caps: venv gds
	$(PYTHON) tools/net_caps.py

# MODEL names the model bench's command.log at tt, for the comparison at 500 MHz,
# as in make two-tone MODEL=build/signoff/allband/spec/model/tt/command.log.
two-tone: venv generated gds
	$(PYTHON) tools/two_tone.py $(MODEL)

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Touchstone files go to build/touchstone/ and are never committed.
touchstone: venv generated gds
	$(PYTHON) tools/touchstone.py

# RUN names the sign-off run in build/signoff/allband, as in
# make datasheet RUN="E3: make test on commit abc1234".
datasheet: venv generated gds touchstone
	@test -n "$(RUN)" || { echo "error: RUN names no sign-off run"; exit 1; }
	$(PYTHON) tools/datasheet.py --run "$(RUN)"
	$(PYTHON) tools/model_tables.py --run "$(RUN)"
	$(PYTHON) tools/datasheet_plots.py --run "$(RUN)"

clean:
	rm -rf build
