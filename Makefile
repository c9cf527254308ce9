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

# crossings of the specification's ranges on the schematic, outside CI and
# two simulations at a time; each entry is folder:corner:samples:benches
CROSSINGS := ss_hot:ss_hot:0:rectify,cmp,coldstart \
             ff_cold:ff_cold:0:rectify,cmp,coldstart \
             ff_hot_rc_high:ff_hot_rc_high:0:rectify,cmp \
             ss_cold_rc_low:ss_cold_rc_low:0:rectify,cmp \
             enable_fall:ff_hot:0:enable_fall \
             enable_cycle:tt:0:enable_cycle \
             silence:ss_cold:0:silence \
             mismatch:ss_cold:30:rectify

.PHONY: crossings
crossings:
	@status=0; for entry in $(CROSSINGS); do \
	  set -- $$(echo $$entry | tr ':,' '  '); \
	  folder=$$1; corner=$$2; samples=$$3; shift 3; \
	  $(SIGNOFF) sim bench/crossings.toml $$* --corner $$corner --schematic \
	    --samples $$samples -j 2 --out build/crossings/$$folder || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
