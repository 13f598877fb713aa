# Khaps build and checks

VENV = build/venv
PYTHON = $(CURDIR)/$(VENV)/bin/python3
KIT_OSDI = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
SLICE_GDS = build/layout/colslice.gds
BACKGROUNDS = zeros ones checker inverse
TT = build/tt
CORNERS = build/corners
CORNER_NAMES = ss ff sf fs tt
CROSSINGS = ss_cold_high ff_hot_low ss_res_low ff_res_high
CROSSING_BENCHES = offset noise mc_rw macro
JOBS ?= $(shell nproc)

.PHONY: netlists gds layout pex tt corners crossings model bist record datasheet test clean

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

# column slice drawn from the kit's PCells
gds:
	@test -x "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE must name the Python that has KLayout's module" >&2; exit 1; }
	$(PYTHON_EXE) layout/colslice.py

# drawn slice through the kit's DRC and LVS, then the project's own two rules
layout: gds $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/colslice.toml --only drc,lvs
	$(PYTHON) layout/rules.py $(SLICE_GDS) --top colslice

# capacitance of the drawn slice, the netlist that the benches simulate through its layout key
pex: layout
	signoff extract signoff/colslice.toml colslice

# four backgrounds over all 64 words at typical, one deck each, run in parallel
tt: $(VENV)/ready
	$(MAKE) -j4 $(addprefix $(TT)/,$(addsuffix .log,$(BACKGROUNDS)))
	$(PYTHON) benches/summarise_tt.py $(TT) runs/tt.md

$(TT)/decks: $(VENV)/ready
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

$(CORNERS)/decks: | $(VENV)/ready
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
	$(PYTHON) -m pytest tests -q
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; done

clean:
	rm -rf build
