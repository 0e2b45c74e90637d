# d_cosim libraries of posvid_logic and posvid10_logic, built with ngspice's vlnggen

COSIM_DIR   := build/cosim
COSIM_LOGIC := posvid_logic posvid10_logic
COSIM_SO    := $(COSIM_LOGIC:%=$(COSIM_DIR)/%_cosim.so)

# d_cosim ports of each wrapper, as vlnggen copies them from the Verilated header
COSIM_PORTS_posvid_logic   := VL_DATA(16,in,9,0) VL_DATA(,out2,21,0) VL_DATA(,out1,21,0) VL_DATA(,out0,21,0)
COSIM_PORTS_posvid10_logic := VL_DATA(16,in,11,0) VL_DATA(,out4,26,0) VL_DATA(,out3,25,0) VL_DATA(,out2,25,0) \
                              VL_DATA(,out1,25,0) VL_DATA(,out0,25,0)

.PHONY: cosim
cosim: $(COSIM_SO)

# vlnggen names its output after the first argument ending in .v and makes
# "_obj_dir" and ".so" for .sv sources, so the wrapper goes in through a .v
# link. ngspice exits with 0 even when the build fails, so we check for the
# library ourselves, and check that the port order is the one the decks use.
# Each build clears only its own files, so that both libraries share the folder.
# Posvid10's logic instantiates posvid_logic, so every library is built with posvid_logic.sv too.
$(COSIM_DIR)/%_cosim.so: rtl/%.sv rtl/%_cosim.sv rtl/posvid_logic.sv mk/cosim.mk
	rm -rf $(COSIM_DIR)/$*_cosim_obj_dir $(COSIM_DIR)/$*_cosim.v $(COSIM_DIR)/$*_cosim_vlnggen.log $@
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/$*_cosim.sv) $(COSIM_DIR)/$*_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module $*_cosim \
	  $(abspath $(sort rtl/posvid_logic.sv rtl/$*.sv)) $*_cosim.v > $*_cosim_vlnggen.log 2>&1 || true
	@test -f $@ || { cat $(COSIM_DIR)/$*_cosim_vlnggen.log; echo "cosim: vlnggen made no $@"; exit 1; }
	@test "$$(cat $(COSIM_DIR)/$*_cosim_obj_dir/inputs.h $(COSIM_DIR)/$*_cosim_obj_dir/outputs.h | grep VL_DATA | tr '\n' ' ')" \
	  = "$(strip $(COSIM_PORTS_$*)) " \
	  || { echo "cosim: unexpected d_cosim port order in $(COSIM_DIR)/$*_cosim_obj_dir"; rm -f $@; exit 1; }
