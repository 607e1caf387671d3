SIGNOFF ?= signoff
# one job a core, and no more than one for every 4 GB, because a whole-circuit run holds about 3 GB
CORES := $(shell nproc)
MEMORY_JOBS := $(shell awk '/MemTotal/ {print int($$2 / 4194304)}' /proc/meminfo)
JOBS ?= $(shell echo $$(( $(CORES) < $(MEMORY_JOBS) ? $(CORES) : $(MEMORY_JOBS) )) | awk '{print ($$1 < 1) ? 1 : $$1}')
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27c

.PHONY: all rtl unit sim test lock crossings clean

all: rtl

rtl: build/rtl/rt_startup.vvp

build/rtl/rt_startup.vvp: rtl/rt_startup.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

unit:
	tclsh tests/all.tcl

lock:
	$(SIGNOFF) lock

sim: rtl
	$(SIGNOFF) sim signoff/rimtimer.toml lock --corner $(CORNER)
	$(SIGNOFF) sim signoff/rimtimer.toml transfer --corner $(CORNER)

# every configuration runs, and any failure fails the target
test: rtl unit
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# block benches and searching benches once at the crossings, outside sign-off
CROSSING_BENCHES := stability startup pfd converter pump slice bias linearity

crossings: rtl
	tclsh scripts/crossings.tcl crossings/rimtimer_crossings.toml build/crossings $(JOBS) $(CROSSING_BENCHES)
	tclsh scripts/crossings_report.tcl build/crossings > doc/crossings.md

clean:
	rm -rf build
