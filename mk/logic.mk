# Logic bench and OpenROAD flow of posvid_logic

PYTHON ?= python3
LOGIC_VARIANT ?= posvid
LOGIC_BENCH_DIR := build/logic/$(if $(filter posvid,$(LOGIC_VARIANT)),bench,$(LOGIC_VARIANT)_bench)
FLOW_DIR := build/flow/run

.PHONY: logic-bench flow flow-reports

# self-check in Verilator and Icarus, reset test, PD sweep on the synthesised netlist;
# LOGIC_VARIANT=posvid10 runs the self-check and the reset test on Posvid10's RTL alone
logic-bench:
	rm -rf $(LOGIC_BENCH_DIR)
	$(PYTHON) -m posvid.logic_bench --variant $(LOGIC_VARIANT) --work $(LOGIC_BENCH_DIR)

# the whole flow, its figures, and the PD sweep on the routed netlist
flow:
	rm -rf $(FLOW_DIR)
	$(PYTHON) -m posvid.flow --work $(FLOW_DIR)

# figures of the last flow run, read again
flow-reports:
	$(PYTHON) -m posvid.flow --reports $(FLOW_DIR)
