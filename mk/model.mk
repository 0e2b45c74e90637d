# Real-number model: the Verilator build of the sequence study and the study itself

PYTHON ?= python3

STUDY_DIR     := build/model/study
STUDY_BIN     := $(STUDY_DIR)/Vposvid_study_tb
STUDY_SOURCES := rtl/posvid_model.sv benches/model/posvid_study_tb.sv rtl/posvid_logic.sv
STUDY_TRIALS  ?= 10000
STUDY_SEED    ?= 1
STUDY_JOBS    ?= 2

.PHONY: model study

model: $(STUDY_BIN)

$(STUDY_BIN): $(STUDY_SOURCES) mk/model.mk
	rm -rf $(STUDY_DIR)
	mkdir -p $(STUDY_DIR)
	verilator --binary --timing -O3 -j $(STUDY_JOBS) -Wall -Wno-UNUSEDSIGNAL --top-module posvid_study_tb \
	  -Mdir $(STUDY_DIR) $(STUDY_SOURCES) > $(STUDY_DIR)/build.log 2>&1 \
	  || { cat $(STUDY_DIR)/build.log; echo "model: the Verilator build failed"; exit 1; }

# recorded, not in CI
study: $(STUDY_BIN)
	$(PYTHON) -m posvid.study --binary $(STUDY_BIN) --trials $(STUDY_TRIALS) --seed $(STUDY_SEED) \
	  --jobs $(STUDY_JOBS) --rst doc/sequence_study.rst
