# Posvid: build, simulate and sign off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ANALOG_BENCHES := linearity step wake walk powerdown active supply
BENCHES := $(ANALOG_BENCHES) spectrum logic flow
VARIANTS := posvid posvid10
DECKS := macro step wake walk powerdown active supply
GENERATED := $(foreach v,$(VARIANTS),spice/$(v)_array.spice spice/$(v)_dac.spice) \
  benches/logic.spice benches/posvid10/logic.spice \
  $(foreach d,$(DECKS),benches/$(d).spice benches/posvid10/$(d).spice)

# Simulations that signoff runs at once: one for each CPU that the machine shows
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all packages netlists generated unit sim crossings crossings-record mismatch headroom bias-supply bias-startup switch-leak signoff plots cpu-times test clean
.PHONY: posvid10-unit posvid10-split posvid10-bias-wake posvid10-bias-startup

all: cosim netlists layout

include mk/cosim.mk
include mk/layout.mk
include mk/logic.mk
include mk/model.mk

netlists: $(GENERATED)

spice/%_array.spice: tools/make_array.py
	$(PYTHON) $< $*

spice/%_dac.spice: tools/make_dac.py
	$(PYTHON) $< $*

# committed netlists and decks must equal what their generators write
generated:
	for variant in $(VARIANTS); do \
	  $(PYTHON) tools/make_array.py $$variant && $(PYTHON) tools/make_dac.py $$variant && \
	  $(PYTHON) tools/make_logic_harness.py $$variant && $(PYTHON) tools/make_benches.py $$variant || exit 1; \
	done
	git diff --exit-code -- $(GENERATED)
	@untracked="$$(git ls-files --others --exclude-standard -- $(GENERATED))"; \
	  if [ -n "$$untracked" ]; then echo "generated but not committed: $$untracked"; exit 1; fi

# Python packages that the measurement code and its tests import
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit: packages
	$(PYTHON) -m pytest -q tests

# Runs each bench of a list with signoff sim CONFIG and the options given, then names each bench
# whose run failed or left one of its rows without a figure (signoff exits 1 on either).
define run_benches
	@failed=""; \
	for bench in $(3); do \
	  signoff sim $(1) $$bench $(2) -j $(SIGNOFF_JOBS) || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "Benches that failed or left a row unmeasured:$$failed"; exit 1; fi; \
	echo "Every bench ran and measured its rows."
endef

# whole circuit at typical, every bench once
sim: all
	$(call run_benches,signoff/posvid.toml,--corner tt,$(BENCHES))

# Crossings of the supply, temperature, process and resistor ranges outside the sign-off corners,
# each bench with two fixed-seed mismatch samples where a row asks for any (results in
# doc/crossings.rst); make crossings VARIANT=posvid10 runs Posvid10's. The headroom table is Posvid's.
CROSSINGS := slow_cold_high,fast_hot_low,slow_hot_res_high,fast_cold_res_low,vdda_low_vddd_high,vdda_high_vddd_low,fast_hot_low_res_high,fast_hot_res_high,slow_cold_res_low,slow_hot_res_low
VARIANT ?= posvid

crossings: all
	if [ "$(VARIANT)" = posvid ]; then \
	  signoff sim crossings/crossings.toml headroom --corner $(CROSSINGS) --schematic -j $(SIGNOFF_JOBS); fi
	$(call run_benches,crossings/crossings.toml -D variant=$(VARIANT),--corner $(CROSSINGS) --samples 2 --out build/crossings/$(VARIANT)/$$bench,$(ANALOG_BENCHES))

# Posvid10's linearity over ten fixed-seed samples at slow_cold and tt, outside CI. signoff's exit
# status is not the gate here (Posvid10's model row has no figure yet); the record fails on any
# sample that printed no figure.
MISMATCH_RUN = signoff sim signoff/posvid10.toml linearity --corner slow_cold,tt --samples 10

mismatch: all
	-$(MISMATCH_RUN) --out build/mismatch/posvid10 -j $(SIGNOFF_JOBS)
	$(PYTHON) tools/mismatch_record.py Posvid10 build/mismatch/posvid10 doc/posvid10_mismatch.rst "$(MISMATCH_RUN)"

# a variant's crossing table in doc/, from the run folders of make crossings VARIANT=...
crossings-record:
	$(PYTHON) tools/crossings_record.py $(VARIANT) doc/$(VARIANT)_crossings.rst "make crossings VARIANT=$(VARIANT)"

# operating points of the headroom table, at typical and slow_cold
headroom: all
	signoff sim signoff/posvid.toml headroom --corner tt --schematic
	signoff sim signoff/posvid.toml headroom --corner slow_cold --schematic

# the bias's array current against VDDA and its sink stack, at every corner
bias-supply: all
	signoff sim signoff/posvid.toml bias_supply --corner tt,slow_cold,fast_hot --schematic

# the bias's start-up from zero, with the reference's supply late
bias-startup: all
	signoff sim signoff/posvid.toml bias_startup --corner tt,slow_cold,fast_hot --schematic

# The off switch's leakage at slow_cold and at the hot low-supply crossings, each at its full scale
# (from the linearity runs of the crossing rows), and what a cell on the low output takes from the high one
switch-leak: all
	signoff sim signoff/posvid.toml switch_leak --corner slow_cold --at full_scale=0.66 --schematic
	signoff sim signoff/posvid.toml switch_leak --corner slow_cold --at temp=125 --schematic
	signoff sim signoff/posvid.toml switch_leak --corner fast_hot --at vdd=1.62 --at full_scale=0.56 --schematic
	signoff sim signoff/posvid.toml switch_leak --corner fast_hot_low_res_high --at full_scale=0.73 --schematic

# Posvid10's block benches: the unit's spread, the binary split, and the wake bias
posvid10-unit: all
	signoff sim signoff/posvid10.toml unit_match --corner tt,slow_cold --samples 2 --schematic

posvid10-split: all
	signoff sim signoff/posvid10.toml split_match --corner slow_cold --samples 2 --schematic

posvid10-bias-wake: all
	signoff sim signoff/posvid10.toml bias_wake --corner tt,slow_cold,fast_hot --schematic

posvid10-bias-startup: all
	signoff sim signoff/posvid10.toml bias_startup --corner tt,slow_cold,fast_hot --schematic

# every configuration, each to its verdict, before the loop reports
# GNU time writes each configuration's CPU time (user and system seconds) to build/cpu/NAME.txt.
signoff: all
	@mkdir -p build/cpu; failed=""; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -f "%U %S" -o build/cpu/$$(basename $$config .toml).txt signoff run -j $(SIGNOFF_JOBS) $$config \
	    || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "Configurations that failed:$$failed"; exit 1; fi

# Datasheet plots and its table of rows, from the last signoff run (the plots are committed)
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_datasheet.py build/signoff/posvid
	$(PYTHON) tools/datasheet_rows.py build/signoff/posvid

# CPU time of each bench's runs at tt in the last signoff run
cpu-times:
	$(PYTHON) tools/cpu_times.py build/signoff/posvid tt

test: packages all generated unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
