# vitaclock: build and check. `signoff` (installed at /opt/signoff, on PATH) is the project's sign-off;
# only SIGNOFF PASS, the last line of `signoff run`, is signed off.
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff idle_walk clean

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

# Recorded run, not part of the sign-off: the control voltage's walk on an enabled idle line at tt,
# nominal and 10 mismatch samples, two at a time; writes doc/idle-walk.md.
idle_walk:
	$(PYTHON) benches/idle_walk.py

clean:
	rm -rf build
