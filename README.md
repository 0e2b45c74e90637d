# Posvid

Posvid is an 8-bit current-steering reference DAC for SKY130. It sets the voltage target of a buck
regulator on a power-management chip. A segmented array of PMOS cascode sources steers 255 uA
between two res_high_po loads, so IOUT runs from 0 to about 0.6 V in 2.35 mV steps into 2 pF of
next-stage load. The six MSBs are unary cells that switch in a two-dimensional sequence, which
cancels graded and symmetrical array errors in both directions. Every cell has a deglitch driver
whose outputs cross low, so both switches are briefly on through each transition. When PD falls, a
wake sequencer holds the output at zero while the bias settles and raises READY on the 12th clock,
and a shunt in the load block keeps IOUT at VSS until then. It is specified from -40 to 125 C on a
1.62 to 1.98 V supply. Every analog block is drawn, and every bench simulates the whole core
extracted.

```
  CODE[7:0] CLK PD  (VDDD)              IREF 10 uA    PD
        |                                   |          |
  +-----v--------------+              +-----v----------v---+
  | posvid_logic       |              | posvid_bias        |
  | input latch        |              | x8 NMOS mirror,    |
  | 2-D decoder        |---> READY    | PMOS master, VBC,  |
  | second latch       |              | power-down clamps  |
  | wake sequencer     |              +------+--------+----+
  +-----+--------------+                     | VBP    | VBC
        | D[64:0]                      +-----v--------v----+
  +-----v--------------+   CS[64:0]    | posvid_array      |
  | posvid_switch x 65 |<--------------| 8x8 unary cells,  |
  | deglitch driver,   |               | two binary LSBs,  |
  | lvt switch pair    |               | dummy ring        |
  +-----+---------+----+               +-------------------+
        | IOUT    | IOUTB
  +-----v---------v----+
  | posvid_load        |---> IOUT (2 pF next stage), IOUTB
  | 2 x res_high_po,   |<--- READY
  | IOUT shunt         |
  +--------------------+
```

| Block | Source | Drawn by | Ports, in order |
|---|---|---|---|
| posvid_bias | spice/posvid_bias.spice | layout/posvid_bias.py | VDDA VSS IREF PD VBP VBC VHOLD |
| posvid_array | spice/posvid_array.spice (written by tools/make_array.py) | layout/posvid_array.py | VDDA VBP VBC CS0 ... CS62 CL0 CL1 |
| posvid_switch | spice/posvid_switch.spice | layout/posvid_switch.py | VDDA VSS D CS IOUT IOUTB VHOLD |
| posvid_load | spice/posvid_load.spice | layout/posvid_load.py | IOUT IOUTB VSS VDDA READY |
| posvid_dac | spice/posvid_dac.spice (written by tools/make_dac.py) | not drawn | VDDA VSS IREF PD D0 ... D64 IOUT IOUTB READY |
| posvid_logic | rtl/posvid_logic.sv | OpenROAD flow | clk pd code[7:0] ready cells[64:0] |
| posvid_logic_cosim | rtl/posvid_logic_cosim.sv | | in[9:0] = {code, pd, clk}, out2, out1, out0 = {cells, ready} |
| posvid_model | rtl/posvid_model.sv | | clk pd code[7:0] ready iout ioutb, and the parameters below |

posvid_dac places the drawn blocks and holds an estimate of every route between them that no block
contains: the CS and CL lines from the cascode strip to the switch cells, the drive lines from the
logic, VHOLD, IOUT, IOUTB, READY, and the VBP and VBC routes from the bias. Each estimate comes
from the route's length in the floorplan (doc/floorplan.rst). The two generated netlists are
committed, and `make test` fails when they differ from what their generators write.

VHOLD sets the high level of the driver buffers. Without a load, an NMOS follower keeps charging
its gate in subthreshold for microseconds, and the off gate crept up to VDDA. Each buffer output
therefore has a sink of about 25 nA on VHOLD, which the bias block turns off in power-down. The
followers are lvt devices, so the off gate stands at least 0.35 V above its switch's source at the
hot low-supply crossings, where each off switch leaks about 0.1 nA into the other output (design
note on the off switch's leakage).

The bias block's x8 NMOS mirror is a wide-swing cascode, so that the full scale follows VDDA
far less. VBP, the sinks' output, sits one master VSG below VDDA and moved the full scale by
10 %/V before. Now it moves 0.2 to 0.6 %/V, which still misses our own row of 0.3 %/V at tt and
slow_cold, because VBP leaves a passive cascode only 0.11 V at slow_cold (design note on the bias's
supply sensitivity).

While READY is low, the cells' wake current charges every CS node within some 15 ns, and the off
IOUT switches couple that step into IOUT. The load block therefore has an nfet shunt of W/L =
4/0.15 from IOUT to VSS, gated by READY inverted on VDDA, which holds IOUT near zero until READY
rises and only leaks afterwards (about 0.4 nA at fast_hot).

## Model

posvid_model is the macro as a real-number SystemVerilog model. Its digital half is posvid_logic
itself, so the switching sequence exists once, in the RTL. Each cell q gives its one-hot current
I_q, less its output conductance g_q times the rise of its output above the one-hot level V_q, and
each output then settles at V = R (L + sum of I_q + g_q V_q) / (1 + R sum of g_q) over the cells
steered to it, with R the load. The off switch of every cell leaks l(V) of the cell's current to the
other output, where V is the level of the cell's own output. l is a table of ten points measured
against IOUT, linear between them and held beyond its ends. L is therefore the leakage that an output
gains from the cells on the other side less what its own cells lose, with l taken at the levels
settled without leakage. A graded and a symmetrical array error can be added (both off by default),
and an output pole for the spectrum.

The linearity bench measures these parameters in the same ngspice session as its 256-code sweep
(each cell alone, every cell off, and the output characteristic under a stepped load current), runs
the model over the same codes, and prints model_inl_lsb and model_diff_lsb. The spectrum bench
plays a coherent 998.5 kHz tone at 10 MS/s through the model and prints its SFDR. `make study`
compares the INL yield of our sequence with three reference sequences on the model
(doc/sequence_study.rst).

## Logic

posvid_logic has a self-checking testbench (benches/logic/) that runs in Verilator and Icarus
against a table built apart from the RTL, an Icarus reset test on the RTL and on the synthesised
netlist, and a sweep of PD's fall across a clock edge on the synthesised netlist with the flow's
delays. flow/run.sh takes it through the kit's stock OpenROAD flow on sky130hd, timed at the kit's
ss_100C_1v60 and ff_n40C_1v95 libraries with a 100 ns clock and a 5 % derate. The kit has no 125 C
library, so the slow corner is the 100 C one.

## Drawn core

Each leaf block is drawn by one klayout.db script in layout/ (`make layout` writes
build/layout/BLOCK.gds), and signoff/posvid_array.toml signs the four off together: DRC in Magic's
full rules and the kit's KLayout deck, LVS by netgen, capacitance extraction, and the INL row with
the whole core extracted at every corner. In signoff/posvid.toml every bench simulates the same
extracted blocks.

| Block | Size (um) | What the drawing keeps |
|---|---|---|
| posvid_array | 129.2 x 142.8 | 256 units on a 16x16 grid at 6.25 um by 8.12 um, one orientation, a tap in every unit, a ring of 68 dummies; quad p = 8r + c at grid rows 2r, 2r + 1 and columns 2c, 2c + 1; 65 lvt cascodes in a strip on the left with the CS and CL pins on its outer edge |
| posvid_bias | 85.1 x 122.0 | 80 master units and the hold unit drawn as the array's units, in a 9x9 grid inside a dummy ring; 20 master cascodes in a strip; the diode, x8 sink and VBC branch as 40 interdigitated fingers of 5/2 on a common centroid, with a dummy at each end of both rows; below them the nine mirror cascodes as two rows of 10/2 fingers with the input cascode in the middle of each; 40 hold diodes in four rows |
| posvid_switch | 8.4 x 10.0 | the lvt switch pair in its own n-well on CS, each switch two fingers around a shared drain and the two mirrored; straps at fixed heights so that cells abut; GA and GB within 0.04 fF |
| posvid_load | 13.1 x 14.9 | the two resistors side by side with a dummy poly strip at each side; the READY inverter and the shunt beside them |

| posvid_array | posvid_bias | posvid_switch | posvid_load |
|---|---|---|---|
| ![posvid_array](doc/posvid_array_layout.png) | ![posvid_bias](doc/posvid_bias_layout.png) | ![posvid_switch](doc/posvid_switch_layout.png) | ![posvid_load](doc/posvid_load_layout.png) |

LVS can't see where a quad sits, so tests/test_placement.py reads the array's GDS and checks every
unit's position and the cascode that its drain reaches against the schematic.

The floorplan (doc/floorplan.rst) puts the switch cells in five columns of 13 beside the cascode
strip, and the logic, the load and the bias in a band below. The blocks take 45,291 um² and the
macro's bounding box 210.2 um by 270.8 um, 0.057 mm².

## Results

Every figure below comes from the extracted core (the four drawn blocks with their capacitance, the
routes between them estimated from the floorplan) with the logic through d_cosim, except where the
table says model or routed logic. Each is the worst over the corners and fixed-seed mismatch
samples that its row asks for. The limits are in the datasheet's table (doc/datasheet.md).

signoff's own table marks the rows of the whole-circuit deck benches (step, wake, walk, powerdown,
active, supply) "met on the schematic". That is because the kit's sky130_fd_sc_hd__buf_1 cells,
which stand for the logic's output stage at the interface, are simulated from the kit's SPICE
netlist, which signoff counts as a schematic. Every Posvid block in those rows is extracted.

| Row | Worst figure | Where | Status |
|---|---|---|---|
| inl | 0.295 LSB | slow_cold, sample 2 | met |
| dnl | 0.098 LSB | slow_cold, sample 3 | met |
| carry_settle | 10.04 ns | fast_hot, sample 2 | met |
| wake | 0.0017 LSB | fast_hot, sample 1 | met |
| ready_cycles | 12 | every corner and sample | met |
| held_at_zero (our own row) | 0.325 LSB | slow_cold, sample 2 | met |
| powerdown_current | 0.0789 uA | fast_hot at 125 C, sample 1 | met |
| active_current | 0.377 mA | tt, sample 1 | met |
| function_typical | 0.0161 LSB | tt | met |
| function | 0.0225 LSB | fast_hot | met |
| fullscale | 0.6009 V | tt | met |
| model_agreement | 0.0088 LSB | fast_hot, sample 4 (model against extracted core) | met |
| model_inl (our own row) | 0.0046 LSB | tt, nominal (model) | met |
| supply_sensitivity (our own row) | 0.594 %/V | slow_cold (0.324 at tt, 0.219 at fast_hot) | not met, listed in signoff/pending |
| crossing_slow_hot_inl, crossing_slow_hot_model_agreement (our own rows) | 0.036 LSB, 0.0022 LSB | ss, 1.62 V, 125 C, resistors high, nominal | met |
| crossing_fast_hot_low_inl, crossing_fast_hot_low_model_agreement (our own rows) | 0.0295 LSB, 0.0011 LSB | ff, 1.62 V, 125 C, resistors low, nominal | met |
| logic_bench, logic_reset | 0 and 0 | RTL and synthesised netlist | met |
| flow_period, flow_derate | 100 ns, 5 % | routed logic | met |
| setup_slack_slow, hold_slack_slow | 2.479 ns, 0.496 ns | routed logic, ss_100C_1v60 | met |
| setup_slack_fast, hold_slack_fast | 3.785 ns, 0.107 ns | routed logic, ff_n40C_1v95 | met |
| route_violations | 0 | routed logic | met |
| glitch (stretch) | 0.414 pV·s | fast_hot, sample 2 | met |
| sfdr (stretch) | 67.4 dBc | tt, model | met |
| posvid_array inl | 0.295 LSB | slow_cold, sample 2 | met |

signoff/posvid.toml ends SIGNOFF OPEN, on the supply-sensitivity row alone, which signoff/pending
lists. Its three planted faults are caught: the IREF clamp gated by the inverted PD in the schematic
and the drawn bias alike (powerdown_current), two rank-table entries swapped in the logic
(logic_bench), and the two LSB switch cells wired to each other's cascode in posvid_dac
(model_inl). In a run of that last fault outside CI (`signoff sim signoff/posvid.toml linearity
--corner tt --samples 0` on a patched copy of commit 3cde428, whose circuit is that of c40cf58 and
whose static sweeps still kept the shorted dummies), the transistors' INL at tt moves alike with
the model's, to 1.0068 LSB against the model's 1.0043 LSB. signoff/posvid_array.toml
ends SIGNOFF PASS: DRC, LVS and extraction of all four blocks, the INL row on the extracted core,
and its fault caught, two crossed n_p tracks in the array (by the placement test).
signoff/posvid10.toml ends SIGNOFF OPEN on its placeholder rows.

Other figures of the same run: the gates of the switch pair cross at 0.145 V or below (0.125 V at
slow_cold), the off gate sits at 1.00 to 1.50 V just before an edge, and the least cascode VSD
through the carry is 0.61 V. The held excursion peaks 254 to 299 ns after PD falls. At both hot
low-supply crossings code 0 sits at 0.0076 and 0.0058 LSB, each off switch leaks 0.117 and
0.090 nA into the other output (the model's leakage table), and the off gate stands 0.36 and
0.60 V above its source at code 255. `make crossings` runs every bench at six crossings of the
ranges outside these corners (doc/crossings.rst).

One known effect binds no row. The reset test's case that starts from an unknown state with PD low
leaves all 66 outputs unknown on the synthesised netlist (logic.reset_unknowns_pd_low = 66). PD is
the logic's only reset, so PD must be high while either supply ramps, and the datasheet states this
as an operating condition. The case stays in the bench as a listed miss that does not fail CI.

Run: `.ci/run` in a fresh clone of commit c40cf58 on 2026-12-23 with ../shared beside it and an
empty HOME: green, 1149 s of wall time and 117 CPU minutes with 8 simulations at a time on 8 CPUs.
signoff/posvid.toml took 85.1 CPU minutes and signoff/posvid_array.toml 31.6, which is over their
budgets of 60 and 25 (signoff/pending lists it). A linearity run takes 1.2 to 4.4 CPU minutes at
tt and 5.0 to 6.0 at slow_cold, where 208 to 246 of its 332 points still fall back to gmin stepping
(design note on the linearity sweep's gmin stepping). The run before it, of 3cde428, took
180 CPU minutes with the shorted dummies still in the static sweeps' netlist. A second fresh-clone
run, on ad3c237 (documents changed only), gave the same figures and verdicts in 1313 s and
131 CPU minutes (88.6 for signoff/posvid.toml, 42.4 for signoff/posvid_array.toml), so the CPU
time varies by some 10 % from run to run on this machine.

## Posvid10

Posvid10 is the 10-bit variant for the same regulator target: the same full scale, pins (with
CODE[9:0]), corners and rows, each in its own LSB of 0.25 uA, with seven unary bits in an 8x16
matrix and three binary LSBs. It is not built yet. signoff/posvid10.toml holds only its locked
rows, which signoff/pending lists as open, so that configuration ends SIGNOFF OPEN.

## Use

On a fresh machine, from the project's root:

- `make sim` runs the whole circuit at typical, every bench once, and prints its figures. It
  ends by naming each bench whose run failed or left a row without a figure, and fails only then.
- `make test` is what CI runs: it installs the Python packages of requirements.txt, builds the
  d_cosim library, the generated netlists and the four blocks' GDS from source, runs the unit
  tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

`make crossings` runs every analog bench at six crossings of the specification's ranges outside
the sign-off corners (doc/crossings.rst). `make study` runs the sequence study on the model, `make
plots` redraws the datasheet's plots from the last signoff run, and `make logic-bench` and `make
flow` run the logic's benches and its flow outside signoff. `make headroom` prints the operating
points of the headroom table at tt and slow_cold, `make cpu-times` the CPU time of each bench's
runs at tt in the last signoff run, and `make layout-picture` redraws the pictures of the four
blocks. `make bias-supply` runs the bias's block bench of the array current against VDDA and of
its sink stack's headroom, `make bias-startup` the bias's start-up from zero, and `make
switch-leak` the off switch's leakage at slow_cold and both hot low-supply crossings, each through
signoff on the schematic. The other benches of single blocks in benches/blocks/ are run by hand
with ngspice while designing.

signoff runs as many simulations at once as the machine shows CPUs (`SIGNOFF_JOBS`, default
`nproc`). A whole-circuit deck takes `vddd` from signoff's corner, so a deck run by hand needs
`.param vddd=...` in front of it.

## Tools

The project needs ngspice 45 with its `vlnggen` script, Verilator, Icarus Verilog, Magic, Netgen,
KLayout with a Python that carries its module (`$PYTHON_EXE`), Yosys and OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), GNU Make and GNU time, Python 3 with the packages of
requirements.txt (NumPy, pytest and klayout, and matplotlib for `make plots`), the sky130A kit
under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off command, installed on the
machine. It judges every row of the specification from the benches, and only a run whose last
line reads SIGNOFF PASS is signed off. A configuration with a row that is not met ends SIGNOFF
OPEN, and signoff/pending lists what is open and why.

## Documents

- doc/datasheet.md: the macro's datasheet, with every limit, its plots in doc/plots/ and the
  pictures of the drawn blocks.
- doc/floorplan.rst: the floorplan of the drawn blocks, the route estimates and the area.
- doc/design_review.rst: the review findings, how the design follows each, and the test or run
  that covers it.
- doc/crossings.rst: every bench at the crossings of the specification's ranges.
- doc/sequence_study.rst: the sequence study on the model.
- doc/notes/: one short note for each design failure met on the way, with its cause and fix.
- signoff/pending: every row not met, with its best figure, and every part not built yet.
