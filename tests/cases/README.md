# Test cases

Inputs written for the tests of this project. The `wrdata_*.txt` files have the layout that
ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames` set: a row of vector names,
then one row of numbers a time point. Each file other than `wrdata_iout.txt` carries one flaw
that the reader must refuse, which its name gives.

The `flow_*` files are excerpts in the formats that the OpenROAD flow leaves: the final SDC as
write_sdc writes it, flow/report.tcl's slack report, the router's metrics JSON and DRC report,
and the final metrics JSON. `logic_wake_sweep*.log` are outputs of the PD-release sweep bench.
`flow_final.sdc`, `flow_split_derate.sdc`, `flow_corner_slack.rpt`, `flow_route.json` with
`flow_route_drc.rpt`, `flow_finish.json` and `logic_wake_sweep.log` carry known figures; each
other file carries the one flaw that its name gives.

`model_parameters_tt.txt` is a parameter file of the real-number model as the linearity bench wrote
it at tt, sample 1, with the extracted array. tests/test_model.py runs the model on it and derives
its flawed files from it.
