# ----------------------------------------------------------------------------
# Makefile    allband build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/allband.toml
BENCHES := sparam stability noise compression function startup quiet cancel

.PHONY: all generated tables test pytest signoff tt op noise-breakdown clean

all: generated

# ----------------------------------------------------------------------------
# Generated sources
# ----------------------------------------------------------------------------
generated: circuit/allband_decap.spice

circuit/allband_decap.spice: circuit/decap.py
	$(PYTHON) circuit/decap.py

tables:
	$(PYTHON) devices/tables.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: generated pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Design runs at the typical corner
# ----------------------------------------------------------------------------
tt: generated
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

op: generated
	signoff sim $(CONFIG) op --corner tt
	signoff sim $(CONFIG) op --corner ss_cold

noise-breakdown: generated
	signoff sim $(CONFIG) noise_breakdown --corner tt

clean:
	rm -rf build
