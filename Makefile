# vitaclock: build and check. `signoff` (installed at /opt/signoff, on PATH) is the project's sign-off;
# only SIGNOFF PASS, the last line of `signoff run`, is signed off.
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim ring test unit signoff clean

all: test

# The main job: trim search and acquisition of the whole macro at the typical corner (+3000 ppm).
sim:
	signoff sim signoff/vitaclock.toml acquire --corner tt

# The ring ratio over supply and temperature on the VCO alone at tt, ss and ff (recorded in doc/ring-ratio.md).
ring:
	$(PYTHON) benches/ring.py

# Unit tests of the measurement code, then the whole sign-off on every configuration.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done


clean:
	rm -rf build
