# ----------------------------------------------------------------------------
# Makefile  Simulation, measurement tests and sign-off of lapzrect
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim idle cmp coldstart layout test check clean

# rectify at tt, every figure
sim:
	$(SIGNOFF) sim signoff/lapzrect.toml rectify --corner tt --samples 0

idle:
	$(SIGNOFF) sim signoff/lapzrect.toml idle --corner tt --samples 0

cmp:
	$(SIGNOFF) sim signoff/lapzrect.toml cmp --corner tt --samples 0

coldstart:
	$(SIGNOFF) sim signoff/lapzrect.toml coldstart --corner tt --samples 0

# the core's layout, GDS in build/layout
layout:
	mkdir -p build/layout
	rm -f build/layout/lapzrect_core.gds
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/lapzrect_core.tcl > magic.log 2>&1
	test -s build/layout/lapzrect_core.gds

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# the test command: measurement tests, the core's layout, then every
# sign-off configuration
check: test layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
