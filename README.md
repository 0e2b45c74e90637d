# Posvid

Posvid is an 8-bit current-steering reference DAC for SKY130. It sets the voltage target of a buck
regulator on a power-management chip. A segmented array of PMOS cascode sources steers 255 uA
between two res_high_po loads, so IOUT runs from 0 to about 0.6 V in 2.35 mV steps into 2 pF of
next-stage load. The six MSBs are unary cells that switch in a two-dimensional sequence, which
cancels graded and symmetrical array errors in both directions. Every cell has a deglitch driver
whose outputs cross low, so both switches are briefly on through each transition. When PD falls, a
wake sequencer holds the output at zero while the bias settles and raises READY on the 12th clock.
It is specified from -40 to 125 C on a 1.62 to 1.98 V supply.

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
  | 2 x res_high_po    |
  +--------------------+
```

| Block | Source | Ports, in order |
|---|---|---|
| posvid_bias | spice/posvid_bias.spice | VDDA VSS IREF PD VBP VBC VHOLD |
| posvid_array | spice/posvid_array.spice (written by tools/make_array.py), drawn by layout/posvid_array.py | VDDA VBP VBC CS0 ... CS62 CL0 CL1 |
| posvid_switch | spice/posvid_switch.spice | VDDA VSS D CS IOUT IOUTB VHOLD |
| posvid_load | spice/posvid_load.spice | IOUT IOUTB VSS |
| posvid_dac | spice/posvid_dac.spice (written by tools/make_dac.py) | VDDA VSS IREF PD D0 ... D64 IOUT IOUTB |
| posvid_logic | rtl/posvid_logic.sv | clk pd code[7:0] ready cells[64:0] |
| posvid_logic_cosim | rtl/posvid_logic_cosim.sv | in[9:0] = {code, pd, clk}, out2, out1, out0 = {cells, ready} |
| posvid_model | rtl/posvid_model.sv | clk pd code[7:0] ready iout ioutb, and the parameters below |

posvid_dac holds the estimated wire loads of the routes that no drawn block contains (the CS and
CL lines from the array's edge to the switch row, VHOLD, IOUT, IOUTB and the drive pins). The two
generated netlists are committed, and `make test` fails when they differ from what their generators
write.

VHOLD sets the high level of the driver buffers. Without a load, an NMOS follower keeps charging
its gate in subthreshold for microseconds, and the off gate crept up to VDDA. Each buffer output
therefore has a 0.1 uA sink on VHOLD, which the bias block turns off in power-down.

## Model

posvid_model is the macro as a real-number SystemVerilog model. Its digital half is posvid_logic
itself, so the switching sequence exists once, in the RTL. Each cell q gives its one-hot current
I_q, less its output conductance g_q times the rise of its output above the one-hot level V_q, and
each output then settles at V = R (L + sum of I_q + g_q V_q) / (1 + R sum of g_q) over the cells
steered to it, with R the load and L the array's leakage into it. A graded and a symmetrical array
error can be added (both off by default), and an output pole for the spectrum.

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

## Drawn array

The unit sources, their cascodes and the dummies are drawn by layout/posvid_array.py, one
klayout.db script (`make layout` writes build/layout/posvid_array.gds). The 256 units sit on a
16x16 grid at a pitch of 6.25 um by 8.12 um, all in one orientation, inside a ring of 68 dummies
and one n-well on VDDA, with a tap in every unit. Unary cell p = 8r + c is the quad at grid rows 2r
and 2r + 1 and columns 2c and 2c + 1. The 65 lvt cascodes stand in a strip on the left, with a
dummy at each end, and each quad's drains run straight on their own met2 track to their cascode.
The CS and CL pins are on the strip's outer edge, facing the switch row.

![posvid_array layout](doc/posvid_array_layout.png)

signoff/posvid_array.toml signs the array off on its own: DRC in Magic's full rules and the kit's
KLayout deck, LVS by netgen, capacitance extraction, and the INL row with the extracted array at
every corner. In signoff/posvid.toml every bench simulates the extracted array. LVS can't see where
a quad sits, so tests/test_placement.py reads the GDS and checks every unit's position and the
cascode that its drain reaches against the schematic.

## Results

Every figure below comes from the extracted array (capacitance only, from Magic) with the bias,
switches and loads as schematics with junction areas and estimated wire loads, and the logic
through d_cosim, except where the table says model or routed logic. signoff prints the analog rows
as "met on the schematic", because three of the four analog blocks are not drawn. Each figure is
the worst value over the corners and fixed-seed mismatch samples that its row asks for, as printed
by the CI run named under the table. "Listed" means the row is in signoff/pending with its reason.

| Row | Specification's limit | Worst figure | Where | Status |
|---|---|---|---|---|
| inl | at most 0.7 LSB | 0.373 LSB | slow_cold, sample 4 | met |
| dnl | at most 0.4 LSB | 0.170 LSB | slow_cold, sample 3 | met |
| carry_settle | at most 80 ns | 8.87 ns | slow_cold, sample 1 | met |
| wake | at most 0.5 LSB | 0.0002 LSB | tt, sample 1 | met |
| ready_cycles | exactly 12 cycles | 12 | every corner and sample | met |
| powerdown_current | at most 1 uA at 125 C | 0.0490 uA | fast_hot at 125 C, sample 2 | met |
| active_current | at most 0.7 mA at tt | 0.356 mA | tt, sample 2 | met |
| function_typical | at most 1 LSB | 0.0233 LSB | tt | met |
| function | at most 1 LSB | 0.0282 LSB | fast_hot | met |
| fullscale | 0.57 to 0.63 V at tt | 0.5965 V | tt | met |
| model_agreement | at most 0.1 LSB | 0.018 LSB | fast_hot, sample 3 (model against extracted array) | met |
| logic_bench, logic_reset | no failures, no unknown outputs | 0 and 0 | RTL and synthesised netlist | met |
| flow_period, flow_derate | period at most 100 ns, derate at least 5 % | 100 ns, 5 % | routed logic | met |
| setup_slack_slow, hold_slack_slow | at least 0 | 2.479 ns, 0.496 ns | routed logic, ss_100C_1v60 | met |
| setup_slack_fast, hold_slack_fast | at least 0 | 3.785 ns, 0.107 ns | routed logic, ff_n40C_1v95 | met |
| route_violations | none | 0 | routed logic | met |
| glitch (stretch) | at most 2 pV·s | 0.138 pV·s | fast_hot, sample 1 | met |
| sfdr (stretch) | at least 58 dBc | 67.4 dBc | tt, model | met |
| posvid_array inl | at most 0.7 LSB | 0.373 LSB | slow_cold, sample 4 | listed (see below) |

signoff/posvid.toml ends SIGNOFF PASS: every row above is met, and its three planted faults are
caught (the IREF clamp gated by the inverted PD, two rank-table entries swapped in the logic, and
the two LSB switch cells wired to each other's cascode).

The drawn array's own configuration passes DRC in both decks, LVS and extraction, and its planted
fault (two swapped n_p tracks) is caught. Its area is 18450 um² (129.2 um by 142.8 um, with the
cascode strip and the dummy ring), and the largest extracted capacitance on an n_p node is 20.9 fF.
signoff fails its inl row, because its analog kind asks for a layout of every block that the
linearity bench simulates, and the plan keeps the bias, switches and loads as schematics. That row
is listed with a reason that starts with "tool:", so this configuration ends SIGNOFF OPEN.
signoff's own item inl/schematic measures the same figure with the array extracted and is met.

Other figures of the same run, worst over corners and samples: the off switch gate sits at 0.80 to
1.28 V just before an edge, the gates cross at 0.088 V or below, the least cascode VSD through the
carry is 0.62 V, and the 130 hold sinks draw 1.1 nA in power-down at fast_hot and 125 C. PD's fall
stepped across a clock edge gives READY on edge 12, or 13 inside the recovery window, never fewer:
the window reaches 2.25 ns (slow) and 1.25 ns (fast) before the edge on the synthesised netlist, and
1.6 ns and 0.55 ns on the routed netlist with its delays.

Known effects that no row binds, listed here and in the datasheet:

- Held-at-zero excursion at wake (review finding R19). While the sequencer holds the code at zero
  after PD falls, IOUT still rises briefly, by 3.05 LSB (7.2 mV) at slow_cold, 2.36 LSB at tt and
  1.03 LSB at fast_hot, 230 to 290 ns after PD falls. The units' wake charges every CS node, which
  reaches IOUT through the off IOUT switches (doc/notes/wake-held-excursion.md). The rail's loop
  filters a short pulse like this one, but the output is not at zero while it lasts.
- Reset with PD low (review finding R9). The reset test's case that starts from an unknown state
  with PD low leaves all 66 outputs unknown on the synthesised netlist
  (logic.reset_unknowns_pd_low = 66 in the same run). PD is the logic's only reset, so PD must be
  high while either supply ramps; the datasheet states this as an operating condition. The case
  stays in the bench as a listed miss that does not fail CI.

Run: `.ci/run` in a fresh clone of commit ffe12ab on 2026-12-23 with an empty HOME, which ended
with signoff/posvid.toml SIGNOFF PASS and signoff/posvid_array.toml SIGNOFF OPEN on its one listed
row (CI wall time 1133 s, 8 simulations at a time on 8 CPUs). The corners are tt, slow_cold and
fast_hot, and the mismatch rows run 2 or 4 fixed-seed samples at each. Earlier CI runs on b19e2b7
and a9c69de gave the same figure for every row that they share with it. Two later CI runs ended
the same way on both configurations with the same figure in every row and every sample: on
d055f95, which changed only documents, plots and the CPU-time script (1611 s), and, the last one,
on commit d8c4e23, which runs Icarus through one helper in three scripts (1204 s).
doc/crossings.rst has every bench at six crossings of the ranges outside these corners.

### CPU time

One run of each bench at tt, from ngspice's own analysis time in the CI runs on ffe12ab and
d055f95, with eight runs at once (`make cpu-times` prints one column from the last signoff run).
The budgets are the plan's: 2.5 minutes for linearity with the extracted array, and the other
benches' own. The logic and flow benches run no ngspice deck, so they are not timed here.

| Bench | Runs at tt | CPU a run, ffe12ab (min) | CPU a run, d055f95 (min) | Budget (min) |
|---|---|---|---|---|
| linearity | 4 | 2.2 to 2.6 | 2.2 to 2.4 | 2.5 |
| step | 2 | 1.3 | 1.6 to 1.7 | 2.5 |
| wake | 2 | 1.2 | 1.8 | 2.5 |
| walk | 1 | 1.5 | 2.0 | 3 |
| powerdown | 2 | 0.3 to 0.4 | 0.6 | 1 |
| active | 2 | 1.5 | 2.1 to 2.2 | 2 |
| spectrum | 1 | 0.2 | 0.3 | 1 |

Every bench solves with KLU, which cut the transient benches' CPU time by 20 to 45 % against the
run on b19e2b7 with the same figures. The transient decks took 25 to 70 % more CPU in the second
run than in the first, and the faults' reruns 844 s against 520 s, so the machine's load differed
between the two runs. The active bench went over its budget in the second run only.

The linearity bench is at or over its budget: 2.2 to 2.6 minutes at tt and 2.9 to 3.6 at
slow_cold over the two runs, because ngspice falls back to gmin stepping at 53 to 66 of its 332 DC
points at tt and 97 to 111 at slow_cold (the same points in both runs). At fast_hot, with 4 to 9
such points, a run takes 0.9 to 1.1 minutes. The same tt deck (sample 1) run again by hand with
four other ngspice runs at once took 1.1 minutes against 2.2 to 2.4 in CI. In the last CI run,
on d8c4e23, the linearity runs at tt took 1.9 to 2.3 minutes and the active runs 1.6.
doc/notes/linearity-gmin-stepping.md records what was tried.

## Use

On a fresh machine, from the project's root:

- `make sim` runs the whole circuit at typical, every bench once, and prints its figures. It
  ends by naming each bench whose run failed or left a row without a figure, and fails only then.
- `make test` is what CI runs: it installs the Python packages of requirements.txt, builds the
  d_cosim library, the generated netlists and the array's GDS from source, runs the unit tests,
  runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

`make crossings` runs every analog bench at six crossings of the specification's ranges outside
the sign-off corners (doc/crossings.rst). `make study` runs the sequence study on the model, `make
plots` redraws the datasheet's plots from the last signoff run, and `make logic-bench` and `make
flow` run the logic's benches and its flow outside signoff. `make headroom` prints the operating points of the headroom
table at tt and slow_cold. `make layout-picture` redraws the layout picture. The benches of single
blocks in benches/blocks/ are run by hand with ngspice while designing.

signoff runs as many simulations at once as the machine shows CPUs (`SIGNOFF_JOBS`, default
`nproc`).

## Tools

The project needs ngspice 45 with its `vlnggen` script, Verilator, Icarus Verilog, Magic, Netgen,
KLayout with a Python that carries its module (`$PYTHON_EXE`), Yosys and OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), GNU Make and GNU time, Python 3 with the packages of
requirements.txt (NumPy, pytest and klayout, and matplotlib for `make plots`), the sky130A kit
under `$PDK_ROOT`, and `signoff`. `signoff` is the
project's sign-off command, installed on the machine. It judges every row of the specification
from the benches, and only a run whose last line reads SIGNOFF PASS is signed off. A configuration
with a row that is not met ends SIGNOFF OPEN, and signoff/pending lists what is open and why.

## Documents

- doc/design_review.rst: the review findings on the plan, the first circuit and the drawn array,
  how the design follows each, and the test or run that covers it.
- doc/datasheet.md: the macro's datasheet, with its plots in doc/plots/.
- doc/crossings.rst: every bench at the crossings of the specification's ranges.
- doc/sequence_study.rst: the sequence study on the model.
- doc/notes/: one short note for each design failure met on the way, with its cause and fix.
- signoff/pending: every row not met, with its best figure, and every part not built yet.
