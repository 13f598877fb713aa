# Khaps build and checks

VENV = build/venv
PYTHON = $(CURDIR)/$(VENV)/bin/python3
KIT_OSDI = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
BACKGROUNDS = zeros ones checker inverse
TT = build/tt

.PHONY: netlists tt test clean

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

# generated files as committed, unit tests, then every sign-off configuration
test: netlists
	git diff --exit-code -- spice benches
	$(PYTHON) -m pytest tests -q
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; done

clean:
	rm -rf build
