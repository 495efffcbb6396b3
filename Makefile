SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac hd3 function cmfb

.PHONY: all table test tcltest signoff gm_block headroom crossings layout extract picture clean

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

# saturation margin of every device group at the four corners, on the schematic,
# because the bench finds its devices by their schematic names
HEADROOM_CORNERS := tt ss_hot ss_cold ff_cold

headroom:
	@for corner in $(HEADROOM_CORNERS); do \
		$(SIGNOFF) sim signoff/ashtune.toml headroom --corner $$corner --schematic \
			--out build/signoff/headroom.$$corner || exit 1; \
	done

# shortest benches at the crossings of the specification's ranges, once outside CI
CROSSING_CORNERS := ss_cold ff_hot_3v0 ss_cold_bcs ff_cold_wcs
CROSSING_BENCHES := ac cmfb gm_block headroom

# every run goes ahead when one fails, and the target fails at the end
crossings:
	@failed=""; \
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			$(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --schematic \
				--out build/signoff/crossings.$$bench.$$corner || failed="$$failed $$bench/$$corner"; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

clean:
	rm -rf build
