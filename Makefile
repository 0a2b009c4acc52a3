# vitaclock: build and check. `signoff` (installed at /opt/signoff, on PATH) is the project's sign-off;
# only SIGNOFF PASS, the last line of `signoff run`, is signed off.
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff clean dac_mismatch cp_match cp_start

all: test

# The main job: trim search and acquisition of the whole macro at the typical corner (+3000 ppm).
sim:
	signoff sim signoff/vitaclock.toml acquire --corner tt

# Unit tests of the measurement code, then the whole sign-off on every configuration.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done


# Records of the trim DAC and the pump (mismatch with 30 fixed seeds, start at the five corners);
# each result goes to doc/records/, met or not.
dac_mismatch:
	$(PYTHON) -m tools.records dac_mismatch

cp_match:
	$(PYTHON) -m tools.records cp_match

cp_start:
	$(PYTHON) -m tools.records cp_start

clean:
	rm -rf build
