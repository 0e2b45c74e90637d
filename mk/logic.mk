# Logic bench and OpenROAD flow of posvid_logic

PYTHON ?= python3
LOGIC_BENCH_DIR := build/logic/bench
FLOW_DIR := build/flow/run

.PHONY: logic-bench flow flow-reports

# self-check in Verilator and Icarus, reset test, PD sweep on the synthesised netlist
logic-bench:
	rm -rf $(LOGIC_BENCH_DIR)
	$(PYTHON) -m posvid.logic_bench --work $(LOGIC_BENCH_DIR)

# the whole flow, its figures, and the PD sweep on the routed netlist
flow:
	rm -rf $(FLOW_DIR)
	$(PYTHON) -m posvid.flow --work $(FLOW_DIR)

# figures of the last flow run, read again
flow-reports:
	$(PYTHON) -m posvid.flow --reports $(FLOW_DIR)
