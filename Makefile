# quadclock: loop bench, unit tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock test check corners single reference plots clean

# Main job: the whole transistor loop at the typical corner
lock:
	$(SIGNOFF) sim signoff/quadclock.toml loop --corner tt

test:
	$(PYTHON) -m pytest -q tests

# Unit tests, then every sign-off configuration whole, then the open items
check: test
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# The loop at every corner (recorded in the README)
corners:
	$(SIGNOFF) sim signoff/quadclock.toml loop --corner tt,ss,ff

# The whole lock on transistors in one run, about 80 CPU minutes at tt
single:
	$(SIGNOFF) sim signoff/quadclock.toml loop_single --corner tt

# Behavioural ring and dividers around the transistor loop core, at tt
reference:
	$(SIGNOFF) sim signoff/quadclock.toml reference --corner tt

plots:
	$(PYTHON) doc/plots.py build/signoff/quadclock/spec

clean:
	rm -rf build spec
