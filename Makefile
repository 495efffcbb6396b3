SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac hd3 blocker function cmfb model

.PHONY: all table test tcltest signoff gm_block headroom crossings layout extract picture model \
	sweep twotone responses blocking mismatch datasheet clean

all: table

# every bench once at the typical corner, then the table signoff leaves
table: extract model
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/ashtune.toml $$bench --corner tt || exit 1; \
	done
	@for bench in $(BENCHES); do cat build/signoff/ashtune.sim.$$bench/spec/table.md; done

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

# only a last line of SIGNOFF PASS is a sign-off; SIGNOFF OPEN means every failure is pending
# signoff gives each planted fault an equal share of its workers, 8 // 3 = 2 with -j 8, so the
# lock bench's four corners under the commutator fault ran two at a time while the other two
# faults were done after half that time; with 12 each fault has four, and the spec check
# keeps 12 simulations on the 8 cores
SIGNOFF_JOBS ?= 12

signoff: extract model
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		$(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

# verilog-a models for signoff's [spice] osdi
MODELS := build/model/gm_cell.osdi build/model/buffer.osdi

model: $(MODELS)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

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

# every run goes ahead when one fails, and the target fails at the end; JOBS runs at a time
crossings:
	@rm -f build/signoff/crossings.failed; mkdir -p build/signoff; \
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; \
	done | xargs -P $(JOBS) -L 1 sh -c '$(SIGNOFF) sim crossings/crossings.toml $$0 --corner $$1 --schematic -j 1 \
		--out build/signoff/crossings.$$0.$$1 || echo "$$0/$$1" >> build/signoff/crossings.failed'; \
	if [ -s build/signoff/crossings.failed ]; then echo "crossings failed: $$(cat build/signoff/crossings.failed)"; exit 1; fi

# long records at the four corners, two runs at a time, outside CI
# a bench's table gets the command and date after its own comment lines
RECORD_CORNERS := tt ss_hot ss_cold ff_cold
JOBS ?= 2

define record
{ grep '^#' $(1) && echo '# command: make $(2)' && date -u '+# date: %Y-%m-%d %H:%M UTC' && grep -v '^#' $(1); } > $(3)
endef

define corners
rm -rf $(RECORD_CORNERS:%=build/runs/$(1).%)
mkdir -p build/runs doc/records
printf '%s\n' $(RECORD_CORNERS) | xargs -P $(JOBS) -I{} \
	$(SIGNOFF) sim signoff/ashtune.toml $(1) --corner {} --samples 0 -j 1 --out build/runs/$(1).{}
endef

sweep: extract model
	$(call corners,sweep)
	for corner in $(RECORD_CORNERS); do \
		run=build/runs/sweep.$$corner/spec/sweep/$$corner; \
		$(call record,$$run/sweep.txt,sweep,doc/records/sweep_$$corner.txt) || exit 1; \
		$(call record,$$run/sweep_transistors.txt,sweep,doc/records/sweep_transistors_$$corner.txt) || exit 1; \
	done

twotone: extract model
	$(call corners,twotone)
	for corner in $(RECORD_CORNERS); do \
		run=build/runs/twotone.$$corner/spec/twotone/$$corner; \
		for table in passband_model twotone im3_model hd3_model hd3_transistors; do \
			$(call record,$$run/$$table.txt,twotone,doc/records/$${table}_$$corner.txt) || exit 1; \
		done; \
	done
	$(call record,build/runs/twotone.tt/spec/twotone/tt/im3_transistors.txt,twotone,doc/records/im3_transistors_tt.txt)

# gain curves and noise density of the datasheet
responses: extract
	$(call corners,response)
	tclsh benches/collect_response.tcl doc/records \
		$(foreach corner,$(RECORD_CORNERS),$(corner)=build/runs/response.$(corner)/spec/response/$(corner))

# desense and phase change of the 3.5 MHz carrier by one blocker at 1.8 or 6.9 MHz, transistors at tt and ff_cold
BLOCKING_CORNERS := tt ff_cold

blocking: extract model
	rm -rf $(BLOCKING_CORNERS:%=build/runs/blocking.%)
	mkdir -p build/runs doc/records
	printf '%s\n' $(BLOCKING_CORNERS) | xargs -P $(JOBS) -I{} \
		$(SIGNOFF) sim signoff/ashtune.toml blocking --corner {} --samples 0 -j 1 --out build/runs/blocking.{}
	for corner in $(BLOCKING_CORNERS); do \
		$(call record,build/runs/blocking.$$corner/spec/blocking/$$corner/blocking.txt,blocking,doc/records/blocking_$$corner.txt) || exit 1; \
	done

# gain at centre over 16 mismatch samples at ff_cold, the corner nearest the +1 dB limit
# the netlist label comes from the run's extracted_ac row
MISMATCH_RUN := build/runs/mismatch.ff_cold

mismatch: extract model
	$(SIGNOFF) sim signoff/ashtune.toml ac --corner ff_cold --samples 16 -j $(JOBS) --out $(MISMATCH_RUN)
	mkdir -p doc/records
	awk -F, -v date="$$(date -u '+%Y-%m-%d %H:%M UTC')" ' \
		$$1 == "extracted_ac" { core = ($$3 == 1) ? "extracted gyrator core" : "schematic gyrator core" } \
		$$1 == "gain_3m0_mismatch" { split($$2, where, " "); low[where[3]] = $$3 } \
		$$1 == "gain_4m0_mismatch" { split($$2, where, " "); high[where[3]] = $$3 } \
		END { \
			if (core == "" || length(low) != 16 || length(high) != 16) { print "mismatch: the run holds no label or not 16 samples" > "/dev/stderr"; exit 1 } \
			print "# gain at centre (dB) tuned to 3.0 and 4.0 MHz, 16 mismatch samples, transistors, " core ", ff_cold"; \
			print "# command: make mismatch"; print "# date: " date; print "sample gain_3m0_db gain_4m0_db"; \
			for (sample = 1; sample <= 16; sample++) print sample, low[sample], high[sample] }' \
		$(MISMATCH_RUN)/spec/values.csv > doc/records/mismatch_ff_cold.txt.new
	mv doc/records/mismatch_ff_cold.txt.new doc/records/mismatch_ff_cold.txt

# plots from the records, and the characteristics table from the values of a sign-off run
# a missing record or values file stops the target, since gnuplot only warns
VALUES ?= build/signoff/ashtune/spec/values.csv
DATASHEET_RECORDS := $(addprefix doc/records/,response_tt.txt response_corners.txt noise_4m0.txt \
	blocking_tt.txt blocking_ff_cold.txt hd3_model_tt.txt hd3_transistors_tt.txt im3_transistors_tt.txt \
	$(foreach corner,$(RECORD_CORNERS),sweep_$(corner).txt sweep_transistors_$(corner).txt im3_model_$(corner).txt))

# the power-up transient of the loop comes from the acquire bench of the same sign-off run
POWERUP_TABLE ?= $(dir $(VALUES))acquire/tt/powerup.txt

doc/records/powerup_tt.txt: $(POWERUP_TABLE)
	$(call record,$<,datasheet,$@)

datasheet: $(DATASHEET_RECORDS) doc/records/powerup_tt.txt $(VALUES)
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	gnuplot doc/plots.gp
	tclsh doc/characteristics.tcl doc/datasheet.in $(VALUES) doc/datasheet.md signoff/ashtune.limits.toml signoff/ashtune.toml

clean:
	rm -rf build
