# ----------------------------------------------------------------------------
# Makefile  Simulation, measurement tests and sign-off of lapzrect
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim idle coldstart test check clean

# rectify at tt, every figure
sim:
	$(SIGNOFF) sim signoff/lapzrect.toml rectify --corner tt --samples 0

idle:
	$(SIGNOFF) sim signoff/lapzrect.toml idle --corner tt --samples 0

coldstart:
	$(SIGNOFF) sim signoff/lapzrect.toml coldstart --corner tt --samples 0

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# the test command: measurement tests, then every sign-off configuration
check: test
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
