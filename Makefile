SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac hd3 function cmfb

.PHONY: all table test tcltest signoff gm_block layout extract picture clean

all: table

# every bench once at the typical corner, then the table signoff leaves
table:
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/ashtune.toml $$bench --corner tt || exit 1; \
	done
	@for bench in $(BENCHES); do cat build/signoff/ashtune.sim.$$bench/spec/table.md; done

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

# only a last line of SIGNOFF PASS is a sign-off; SIGNOFF OPEN means every failure is pending
signoff: extract
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

gm_block:
	$(SIGNOFF) sim signoff/ashtune.toml gm_block --corner tt

layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/gyrator_core.py build/gds/gyrator_core.gds

# doc/gyrator_core.png is made by this target from the drawn core and committed
picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/gyrator_core.gds doc/gyrator_core.png

# magic's extraction of the core, then its fingers merged for the extracted = netlist
# merged= empties that key for the first step, since signoff refuses a missing file there
extract: layout
	$(SIGNOFF) extract signoff/gyrator_core.toml gyrator_core -D merged=
	tclsh layout/merge_fingers.tcl build/extracted/gyrator_core.spice build/extracted/gyrator_core_merged.spice

clean:
	rm -rf build
