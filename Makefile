# ----------------------------------------------------------------------------
# Makefile  Simulation, measurement tests and sign-off of lapzrect
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
IVERILOG ?= iverilog
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim idle cmp coldstart layout model test check clean

# Every target that simulates through signoff builds the core's layout
# first, because signoff/lapzrect.toml runs each row on its extracted GDS.

# rectify at tt, every figure
sim: layout
	$(SIGNOFF) sim signoff/lapzrect.toml rectify --corner tt --samples 0

idle: layout
	$(SIGNOFF) sim signoff/lapzrect.toml idle --corner tt --samples 0

cmp: layout
	$(SIGNOFF) sim signoff/lapzrect.toml cmp --corner tt --samples 0

coldstart: layout
	$(SIGNOFF) sim signoff/lapzrect.toml coldstart --corner tt --samples 0

# the core's layout, GDS in build/layout
layout:
	mkdir -p build/layout
	rm -f build/layout/lapzrect_core.gds
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/lapzrect_core.tcl > magic.log 2>&1
	test -s build/layout/lapzrect_core.gds

# real-valued model of the rectifier, run with vvp
model:
	mkdir -p build/model
	$(IVERILOG) -g2012 -Wall -o build/model/lapzrect.vvp \
	  model/lapzrect_model.sv model/lapzrect_tb.sv

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# the test command: measurement tests, the core's layout and the model,
# then every sign-off configuration. The others run beside the rectifier's,
# because the core's is mostly single-threaded, and their logs are printed
# after it.
MAIN   := signoff/lapzrect.toml
OTHERS := $(filter-out $(MAIN),$(CONFIGS))

check: test layout model
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(OTHERS); do \
	  $(SIGNOFF) run $$config > build/check/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(MAIN) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHERS); do cat build/check/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# crossings of the specification's ranges on the schematic, outside CI and
# two simulations at a time; each entry is folder:corner:samples:benches
# The restart benches run at the drive that settles VCC at 1.0 V, which
# their rows in bench/crossings.toml set at tt as well (at vdd = 1.0).
RESTARTS  := restart_cold,restart_charged,restart_enable,restart_silence_1us,restart_silence_3us,restart_silence_10us
CROSSINGS := ss_hot:ss_hot:0:rectify,cmp,coldstart \
             ff_cold:ff_cold:0:rectify,cmp,coldstart \
             ff_hot_rc_high:ff_hot_rc_high:0:rectify,cmp \
             ss_cold_rc_low:ss_cold_rc_low:0:rectify,cmp \
             enable_fall:ff_hot:0:enable_fall \
             enable_cycle:tt:0:enable_cycle \
             silence:ss_cold:0:silence \
             restart_ss_cold:ss_cold:0:$(RESTARTS) \
             restart_tt:tt:0:$(RESTARTS) \
             mismatch:ss_cold:30:rectify

.PHONY: crossings
crossings: layout
	@status=0; for entry in $(CROSSINGS); do \
	  set -- $$(echo $$entry | tr ':,' '  '); \
	  folder=$$1; corner=$$2; samples=$$3; shift 3; \
	  $(SIGNOFF) sim bench/crossings.toml $$* --corner $$corner --schematic \
	    --samples $$samples -j 2 --out build/crossings/$$folder || status=1; \
	done; \
	exit $$status

# datasheet plots from the model's long record and rectify at three VCC,
# outside CI. A row that the runs miss (rectify at 1.8 V closes a switch
# twice) is printed and recorded, and the plots are still drawn, while a
# run that leaves no figures fails in the plot script.
.PHONY: record corners
record: layout
	@$(SIGNOFF) sim signoff/lapzrect.toml model --corner tt --samples 0 \
	  --out build/record/model || echo "record: the model run missed a row, see build/record/model"
	@$(SIGNOFF) sim signoff/lapzrect.toml rectify --corner tt --samples 0 --at vdd=1.0,1.2,1.8 \
	  --out build/record/rectify || echo "record: the rectify runs missed a row, see build/record/rectify"
	$(PYTHON) doc/plot_record.py build/record/model/spec/model/tt build/record/rectify/spec/rectify doc

# turn-off delay and reverse charge per corner, from the last full signoff run
corners:
	$(PYTHON) doc/plot_corners.py build/signoff/lapzrect/spec/values.csv doc/corners.png

# rectify on the extracted core along settled VCC at three corners, outside
# CI. The corners run at once, two ngspice processes each, and one that
# misses a row or fails is printed while the others go on. doc/sweep.py then
# writes the record from what ran and fails if a point has no figures.
# signoff empties its --out folder as it starts and refuses one that holds
# files it did not write, so each command line is written there after the
# run and the stale one is removed before it. SWEEP_MODEL may name the model
# bench's folder at tt (build/record/model/spec/model/tt) for its PCE curve.
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_VCC     := 1.0,1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8
SWEEP_MODEL   ?=

.PHONY: sweep mismatch
sweep: layout
	@mkdir -p build/sweep; pids=""; \
	for corner in $(SWEEP_CORNERS); do \
	  command="$(SIGNOFF) sim signoff/lapzrect.toml rectify --corner $$corner --samples 0 \
	    --at vdd=$(SWEEP_VCC) -j 2 --out build/sweep/$$corner"; \
	  rm -f build/sweep/$$corner/command.txt; \
	  ( $$command > build/sweep/$$corner.log 2>&1 \
	      || echo "sweep: $$corner missed a row or failed, see build/sweep/$$corner.log"; \
	    mkdir -p build/sweep/$$corner; echo $$command > build/sweep/$$corner/command.txt ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	$(PYTHON) doc/sweep.py sweep $(if $(SWEEP_MODEL),--model $(SWEEP_MODEL)) \
	  $(addprefix build/sweep/,$(SWEEP_CORNERS))

# rectify on the extracted core at ss_cold with VCC settled at 1.0 V, in 30
# mismatch samples with signoff's fixed seeds and two simulations at a time
mismatch: layout
	@command="$(SIGNOFF) sim signoff/lapzrect.toml rectify --corner ss_cold --samples 30 \
	  --at vdd=1.0 -j 2 --out build/mismatch"; \
	rm -f build/mismatch/command.txt; \
	$$command > build/mismatch.log 2>&1 \
	  || echo "mismatch: the run missed a row or failed, see build/mismatch.log"; \
	mkdir -p build/mismatch; echo $$command > build/mismatch/command.txt; \
	$(PYTHON) doc/sweep.py mismatch build/mismatch

clean:
	rm -rf build
