# quadclock: loop bench, unit tests and sign-off
SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Bench commands call python3, so the project's environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: lock test check corners single reference mismatch decisions doubled crossings flow plots clean

# Main job: the whole transistor loop at the typical corner. The bench's log
# is followed while it runs, as each simulation prints when it starts and ends.
LOCK_OUT := build/lock
lock: $(VENV)/ready
	@rm -rf $(LOCK_OUT); mkdir -p $(LOCK_OUT)
	@echo "loop bench at tt: each run's start and end follow (about 15 minutes)"
	@$(SIGNOFF) sim signoff/quadclock.toml loop --corner tt --out $(LOCK_OUT) > $(LOCK_OUT)/sim.log 2>&1 & sim=$$!; \
	  tail -n +1 --pid=$$sim -F $(LOCK_OUT)/spec/loop/tt/command.log 2>/dev/null | grep --line-buffered -E '^[0-9:]{8} '; \
	  wait $$sim; status=$$?; cat $(LOCK_OUT)/sim.log; exit $$status

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Unit tests, then every sign-off configuration whole, then the open items.
# Each check starts an empty run cache outside the project, so every
# simulation runs once, and a planted fault's copy reruns only the runs that
# its patch reaches.
check: test
	@status=0; cache=$$(mktemp -d /var/tmp/quadclock-run-cache.XXXXXX); \
	for config in $(CONFIGS); do \
	  QUADCLOCK_RUN_CACHE=$$cache $(SIGNOFF) run $$config || status=1; \
	done; \
	rm -rf $$cache; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# The loop at every corner (recorded in the README)
corners: $(VENV)/ready
	$(SIGNOFF) sim signoff/quadclock.toml loop --corner tt,ss,ff

# The whole lock on transistors in one run, about 80 minutes at tt
single: $(VENV)/ready
	$(SIGNOFF) sim signoff/quadclock.toml loop_single --corner tt

# Behavioural ring and dividers around the transistor loop core, at tt
reference: $(VENV)/ready
	$(SIGNOFF) sim signoff/quadclock.toml reference --corner tt

# The trim bench over ten fixed mismatch seeds at tt in five workers (CI runs seeds 1 and 2)
mismatch: $(VENV)/ready
	TRIM_SEEDS=1-10 TRIM_WORKERS=5 $(SIGNOFF) sim signoff/quadclock.toml trim_mismatch --corner tt --out build/mismatch

# The trim bench's decisions one LSB either side of the codes found, at every corner
decisions: $(VENV)/ready
	$(SIGNOFF) sim signoff/quadclock.toml trim_decisions --corner tt,ss,ff --out build/decisions

# Every bench of the corners with the wire loads doubled, as the layout stands
# in for nothing drawn (about 150 minutes wall on eight cores beside other runs)
CORNER_BENCHES := tuning centring model ring_start charge_pump pfd divider detector bias standby loop monitors trim
doubled: $(VENV)/ready
	$(SIGNOFF) sim signoff/quadclock.toml $(CORNER_BENCHES) --corner tt,ss,ff --at wire_cap=0.3e-15 --out build/doubled

# Each block's shortest bench at the crossings that the ranges allow: ss cold,
# ff hot at the low supply, and the passives against the transistors (the
# corners of signoff/extra/crossings.toml), about 130 CPU minutes a crossing
CROSSING_BENCHES := ring_start bias charge_pump pfd monitors divider detector centring tuning model
crossings: $(VENV)/ready
	$(SIGNOFF) sim signoff/extra/crossings.toml $(CROSSING_BENCHES) \
	  --corner ss_cold,ff_hot_low,ss_fast_passives,ff_slow_passives --out build/crossings

# The logic through the OpenROAD flow, timed at the slow and fast corners
flow: $(VENV)/ready
	$(SIGNOFF) sim signoff/quadclock.toml flow

plots: $(VENV)/ready
	$(PYTHON) doc/plots.py build/signoff/quadclock/spec

clean:
	rm -rf build spec
