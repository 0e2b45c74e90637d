# SDF of the synthesised netlist at each corner, without wires or clock tree, for the
# gate-level sweep of the PD release (posvid/logic_bench.py)
source $::env(SCRIPTS_DIR)/load.tcl
load_design 1_synth.odb 1_synth.sdc

foreach corner $::env(CORNERS) {
  write_sdf -scene $corner -divider . -no_timestamp \
    [file join $::env(RESULTS_DIR) 1_synth_$corner.sdf]
}
