SIGNOFF ?= signoff
# one job a core, and no more than one for every 3.5 GB, because a whole-circuit run holds about 3 GB
CORES := $(shell nproc)
MEMORY_JOBS := $(shell awk '/MemTotal/ {print int($$2 / 3670016)}' /proc/meminfo)
JOBS ?= $(shell echo $$(( $(CORES) < $(MEMORY_JOBS) ? $(CORES) : $(MEMORY_JOBS) )) | awk '{print ($$1 < 1) ? 1 : $$1}')
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27c
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all rtl unit sim test lock layout layout-plot crossings clean

all: rtl

rtl: build/rtl/rt_startup.vvp

build/rtl/rt_startup.vvp: rtl/rt_startup.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

layout: build/layout/rt_core.gds

# magic keeps its exit status at zero after a script error, so the GDS is checked
build/layout/rt_core.gds: layout/rt_core.tcl spice/rt_core.spice
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rt_core.tcl < /dev/null > build/layout.log 2>&1
	test -s $@

layout-plot: build/layout/rt_core.gds
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/rt_core_plot.py $< doc/plots/rt_core.png

unit:
	tclsh tests/all.tcl

lock:
	$(SIGNOFF) lock

sim: rtl
	$(SIGNOFF) sim signoff/rimtimer.toml lock --corner $(CORNER)
	$(SIGNOFF) sim signoff/rimtimer.toml transfer --corner $(CORNER)

# The first configuration runs with the full job count and the others beside it with two jobs each,
# because the core's own benches are short and would otherwise add their time to the end of the run.
# Every configuration runs, and any failure fails the target.
SIDE_JOBS ?= 2

test: rtl unit layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(wordlist 2,99,$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run $$config -j $(SIDE_JOBS) > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "signoff run $(firstword $(CONFIGS))"; \
	$(SIGNOFF) run $(firstword $(CONFIGS)) -j $(JOBS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(wordlist 2,99,$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/$$name.signoff.log; \
	done; \
	exit $$status

# the whole-circuit lock, the searching and the block benches once at the crossings, outside sign-off
CROSSING_BENCHES := lock linearity stability startup pfd converter pump slice bias

crossings: rtl
	tclsh scripts/crossings.tcl crossings/rimtimer_crossings.toml build/crossings $(JOBS) $(CROSSING_BENCHES)
	tclsh scripts/crossings_report.tcl build/crossings > doc/crossings.md

clean:
	rm -rf build
