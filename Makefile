# Khaps build and checks

VENV = build/venv
PYTHON = $(CURDIR)/$(VENV)/bin/python3
KIT_OSDI = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
SLICE_GDS = build/layout/colslice.gds
ARRAY_GDS = build/layout/array.gds
TESTSLICE_GDS = build/layout/testslice.gds
BACKGROUNDS = zeros ones checker inverse
TT = build/tt
CORNERS = build/corners
CORNER_NAMES = ss ff sf fs tt
CROSSINGS = ss_cold_high ff_hot_low ss_res_low ff_res_high ss_res_low_cold_high ff_res_high_cold_high sf_res_low_cold_high fs_res_high_cold_high
CROSSING_BENCHES = offset noise mc_rw macro retention_clk retention_vssa wake
JOBS ?= $(shell nproc)
MC = build/mc
MC_RECORD = runs/mc_samples.tsv
SEED ?= 1
# signoff sim runs at least two samples a call, and --seed X gives them ngspice seeds X0001 and X0002
MC_PAIRS = 50
BREAKDOWN = build/breakdown
BREAKDOWN_BLOCKS = array array_schematic slices slices_schematic rowdec control replica
BREAKDOWN_SIM = PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/breakdown.toml

.PHONY: netlists gds layout pex tt corners crossings mc breakdown model bist record datasheet test clean

# Python packages in a local environment
$(VENV)/ready:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q numpy matplotlib pytest spicelib klayout
	touch $@

# regenerate the typed-out netlists and decks
netlists: $(VENV)/ready
	$(PYTHON) spice/gen_array.py
	$(PYTHON) benches/gen_macro.py
	$(PYTHON) benches/gen_mc_rw.py
	$(PYTHON) benches/gen_mc.py
	$(PYTHON) benches/gen_bias.py
	$(PYTHON) benches/gen_array_read.py
	$(PYTHON) benches/gen_testslice_rw.py
	$(PYTHON) benches/gen_retention.py

# column slice drawn from the kit's PCells, the bitcell array drawn from shapes, and the slice under four array columns
gds:
	@test -x "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE must name the Python that has KLayout's module" >&2; exit 1; }
	$(PYTHON_EXE) layout/colslice.py
	$(PYTHON_EXE) layout/array.py
	$(PYTHON_EXE) layout/testslice.py

# drawn slice, array and test layout through the kit's DRC and LVS, then the project's own two rules
layout: gds $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/colslice.toml --only drc,lvs
	$(PYTHON) layout/rules.py $(SLICE_GDS) --top colslice
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/array.toml --only drc,lvs
	$(PYTHON) layout/rules.py $(ARRAY_GDS) --top array
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/testslice.toml --only drc,lvs
	$(PYTHON) layout/rules.py $(TESTSLICE_GDS) --top testslice

# capacitance of the drawn slice and array, the netlists that benches simulate through layout keys
pex: layout
	signoff extract signoff/colslice.toml colslice
	signoff extract signoff/array.toml array

# four backgrounds over all 64 words at typical, one deck each, run in parallel
tt: $(VENV)/ready
	$(MAKE) -j4 $(addprefix $(TT)/,$(addsuffix .log,$(BACKGROUNDS)))
	$(PYTHON) benches/summarise_tt.py $(TT) runs/tt.md

# the decks take the drawn blocks from make pex
$(TT)/decks: $(VENV)/ready pex
	$(PYTHON) benches/gen_macro.py --backgrounds $(TT)
	git describe --always --dirty > $(TT)/source
	printf "osdi '%s/%s'\n" $(KIT_OSDI) psp103.osdi $(KIT_OSDI) psp103_nqs.osdi $(KIT_OSDI) r3_cmc.osdi > $(TT)/.spiceinit
	echo "set num_threads=1" >> $(TT)/.spiceinit
	touch $@

$(TT)/%.log: $(TT)/decks
	mkdir -p $(TT)/$*
	cd $(TT)/$* && cp ../.spiceinit . && ngspice -b ../$*.sp > ngspice.log 2>&1; echo "ngspice exit $$?" >> ngspice.log
	-$(PYTHON) benches/measure_macro.py $(TT)/$*.json --raw $(TT)/$*/macro.raw > $@ 2> $(TT)/$*.measure.log; echo "measure exit $$?" >> $@

# four backgrounds at every corner, one deck a core; a deck with a log is not run again
corners: $(VENV)/ready
	$(MAKE) -j$(JOBS) $(foreach c,$(CORNER_NAMES),$(addprefix $(CORNERS)/$(c)/,$(addsuffix .log,$(BACKGROUNDS))))
	$(PYTHON) benches/summarise_corners.py $(CORNERS) runs/corners.md

$(CORNERS)/decks: | $(VENV)/ready pex
	$(PYTHON) benches/gen_corners.py $(CORNERS)
	printf "osdi '%s/%s'\n" $(KIT_OSDI) psp103.osdi $(KIT_OSDI) psp103_nqs.osdi $(KIT_OSDI) r3_cmc.osdi > $(CORNERS)/.spiceinit
	echo "set num_threads=1" >> $(CORNERS)/.spiceinit
	touch $@

# write the log under another name first, so an interrupted deck runs again
$(CORNERS)/%.log: | $(CORNERS)/decks
	mkdir -p $(CORNERS)/$*
	cd $(CORNERS)/$* && cp ../../.spiceinit . && ngspice -b ../$(notdir $*).sp > ngspice.log 2>&1; echo "ngspice exit $$?" >> ngspice.log
	-$(PYTHON) benches/measure_macro.py $(CORNERS)/$*.json --raw $(CORNERS)/$*/macro.raw > $@.part 2> $(CORNERS)/$*.measure.log; echo "measure exit $$?" >> $@.part
	rm -f $(CORNERS)/$*/macro.raw
	mv $@.part $@

# each bench once at the crossings of benches/crossings.toml, without mismatch
crossings: $(VENV)/ready
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $$corner"; \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j $(JOBS) \
			> build/crossings/$$corner.$$bench.txt 2>&1; echo "signoff exit $$?" >> build/crossings/$$corner.$$bench.txt; \
	done; done
	tail -n +1 build/crossings/*.txt

# fixed-seed mismatch on the critical row and column at ss, 1.08 V, -40 and 85 C, one ngspice run a job;
# only the pairs whose samples runs/mc_samples.tsv lacks for the current netlists run
mc: $(VENV)/ready
	@test -f $(SLICE_GDS) || { echo "make: run make gds first, signoff extracts the slice from $(SLICE_GDS)" >&2; exit 1; }
	@test $(SLICE_GDS) -nt layout/colslice.py || { echo "make: $(SLICE_GDS) is older than layout/colslice.py, run make gds" >&2; exit 1; }
	mkdir -p $(MC)
	$(PYTHON) benches/summarise_mc.py todo $(MC) $(MC_RECORD) --seed $(SEED) --pairs $(MC_PAIRS) > $(MC)/todo
	-test ! -s $(MC)/todo || $(MAKE) -k -j$(JOBS) $$(cat $(MC)/todo)
	$(PYTHON) benches/summarise_mc.py page $(MC_RECORD) runs/mc.md --seed $(SEED) --pairs $(MC_PAIRS)

# Run one pair of samples with their offset runs, write each sample's result under another name first, then
# append the finished samples to the record. Take the netlist hash before the call, since the record refuses a
# sample whose netlists changed while it ran, and leave the record out of -dirty, since it grows during the run.
define mc_pair
	rm -rf $(MC)/$(1)/run_$(3) $(MC)/$(1)/run_$(3).*
	mkdir -p $(MC)/$(1)
	source=$$(git describe --always); git diff --quiet HEAD -- . ':!$(MC_RECORD)' ':!runs/mc.md' || source=$$source-dirty; \
		echo $$source > $(MC)/$(1)/run_$(3).source
	$(PYTHON) benches/summarise_mc.py hash > $(MC)/$(1)/run_$(3).hash
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" /usr/bin/time -q -f "cpu_s = %U %S" -o $(MC)/$(1)/run_$(3).time \
		signoff sim benches/mc.toml mc offset --corner ss --at vdd=1.08 --at temp=$(2) --samples 2 --seed $(3) -j 1 \
		--out $(MC)/$(1)/run_$(3) > $(MC)/$(1)/run_$(3).log 2>&1; echo "signoff exit $$?" >> $(MC)/$(1)/run_$(3).log
	for n in 1 2; do seed=$(3)000$$n; runs=$(MC)/$(1)/run_$(3)/spec; where=ss_temp_$(2).0_vdd_1.08_sample_$$seed; \
		if [ ! -f $$runs/mc/$$where/run.log ] || [ ! -f $$runs/offset/$$where/run.log ]; then \
			echo "make: seed $$seed has no run, see $(MC)/$(1)/run_$(3).log" >&2; continue; fi; \
		{ echo "mc sample"; echo "seed = $$seed"; echo "temp = $(2)"; echo "pair = $(3)"; \
		echo "source = $$(cat $(MC)/$(1)/run_$(3).source)"; echo "hash = $$(cat $(MC)/$(1)/run_$(3).hash)"; \
		cat $(MC)/$(1)/run_$(3).time; \
		echo "--- signoff"; cat $(MC)/$(1)/run_$(3).log; \
		echo "--- mc"; grep -h "^.option seed\|^.temp" $$runs/mc/$$where/run.sp; cat $$runs/mc/$$where/run.log; \
		echo "--- offset"; grep -h "^.option seed\|^.temp" $$runs/offset/$$where/run.sp; cat $$runs/offset/$$where/run.log; \
		echo "--- end"; } > $(MC)/$(1)/seed_$$seed.txt.part && mv $(MC)/$(1)/seed_$$seed.txt.part $(MC)/$(1)/seed_$$seed.txt; \
	done
	results=$$(ls $(MC)/$(1)/seed_$(3)0001.txt $(MC)/$(1)/seed_$(3)0002.txt 2>/dev/null); \
		test -z "$$results" || $(PYTHON) benches/summarise_mc.py record $(MC_RECORD) $$results
	test -f $(MC)/$(1)/seed_$(3)0001.txt && test -f $(MC)/$(1)/seed_$(3)0002.txt
	rm -rf $(MC)/$(1)/run_$(3)
endef

$(MC)/cold/seed_%0001.txt $(MC)/cold/seed_%0002.txt:
	$(call mc_pair,cold,-40,$*)

$(MC)/hot/seed_%0001.txt $(MC)/hot/seed_%0002.txt:
	$(call mc_pair,hot,85,$*)

# Standby at ff block by block and the periphery's supply current in a far-word read at ss, outside CI. The whole
# macro's run gives every block port and latch, then each block runs alone on those voltages, two decks at a time.
breakdown: $(VENV)/ready gds
	rm -rf $(BREAKDOWN)
	mkdir -p $(BREAKDOWN)
	$(PYTHON) benches/gen_breakdown.py
	git describe --always --dirty > $(BREAKDOWN)/source
	$(MAKE) -j2 $(addprefix $(BREAKDOWN)/,standby_ff.txt read_ss_cold.txt read_ss_hot.txt)
	$(PYTHON) benches/gen_breakdown.py --blocks $(BREAKDOWN)/standby_ff/spec/breakdown_standby/ff/run.log
	$(MAKE) -j2 $(addprefix $(BREAKDOWN)/,$(addsuffix _ff.txt,$(BREAKDOWN_BLOCKS)))
	$(PYTHON) benches/summarise_breakdown.py $(BREAKDOWN)

# one signoff sim a file, its output kept whole when it fails
$(BREAKDOWN)/%_schematic_ff.txt:
	$(BREAKDOWN_SIM) breakdown_$*_schematic --corner ff --samples 0 --schematic --out $(BREAKDOWN)/$*_schematic_ff \
		> $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(BREAKDOWN)/%_ff.txt:
	$(BREAKDOWN_SIM) breakdown_$* --corner ff --samples 0 --out $(BREAKDOWN)/$*_ff > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(BREAKDOWN)/read_ss_cold.txt:
	$(BREAKDOWN_SIM) breakdown_read --corner ss --samples 0 --out $(BREAKDOWN)/read_ss_cold > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(BREAKDOWN)/read_ss_hot.txt:
	$(BREAKDOWN_SIM) breakdown_read --corner ss --at temp=85 --samples 0 --out $(BREAKDOWN)/read_ss_hot \
		> $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

# block figures at typical, the real-number model on them: March C- and the far-word read against the transistors
model: gds $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/khaps.toml model --corner tt --out build/sim_model_tt

# March C- controller: its bench around the model and its reset test, then the stock flow
bist:
	python3 tests/bist/run.py
	python3 flow/run.py

# figures of the last whole sign-off run, from the checkout that ran it
RUN ?= .
record: $(VENV)/ready
	$(PYTHON) benches/record_run.py $(RUN)

# datasheet from the records in runs/, with the bias settling simulated at ss and ff
datasheet: gds $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) doc/datasheet.py

# generated files as committed, unit tests, then every sign-off configuration
test: netlists gds
	git diff --exit-code -- spice benches
	$(PYTHON) layout/rules.py $(SLICE_GDS) --top colslice
	$(PYTHON) layout/rules.py $(ARRAY_GDS) --top array
	$(PYTHON) layout/rules.py $(TESTSLICE_GDS) --top testslice
	$(PYTHON) -m pytest tests -q
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; done

clean:
	rm -rf build
