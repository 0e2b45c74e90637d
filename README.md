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
hot low-supply crossings (design note on the off switch's leakage).

The switch pair has its body on VDDA and shares the n-well of the driver's inverter. A cell steered
to the low output holds CS only one VSG above it, 0.09 V for LSB0 at ff and 125 C, while the other
switch's drain sits on the high output, up to 0.73 V with the resistors high. On a well tied to CS
that drain was forward biased and fed the low output from the high one, which gave 0.83 LSB of INL
at ff, 1.62 V, 125 C with the resistors high. On VDDA every junction of the pair stays reverse
biased, and at most 0.06 nA passes through a cell's off side between the outputs there (`make
switch-leak`, schematic; design note on the switch's drain junction).

The bias block's x8 NMOS mirror is a wide-swing cascode, so that the full scale follows VDDA
far less. VBP, the sinks' output, sits one master VSG below VDDA and moved the full scale by
10 %/V before. Now it moves 0.2 to 0.6 %/V, which still misses our own row of 0.3 %/V at tt and
slow_cold, because VBP leaves a passive cascode only 0.11 V at slow_cold (design note on the bias's
supply sensitivity).

While READY is low, the cells' wake current charges every CS node within some 15 ns, and the off
IOUT switches couple that step into IOUT. The load block therefore has an nfet shunt of W/L =
12/0.15 (three fingers of 4/0.15) from IOUT to VSS, gated by READY inverted on VDDA, which holds
IOUT near zero until READY rises and only leaks afterwards (about 1.2 nA at fast_hot). One finger
was enough at the sign-off corners but let the output reach 0.86 LSB at ss, 1.62 V, 125 C with the
resistors high (design note on the wake's held excursion).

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
| posvid_switch | 8.4 x 10.0 | the lvt switch pair in the inverter's n-well on VDDA, each switch two fingers around a shared drain and the two mirrored; straps at fixed heights so that cells abut; GA and GB within 0.04 fF |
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
| inl | 0.292 LSB | slow_cold, sample 2 | met |
| dnl | 0.098 LSB | slow_cold, sample 3 | met |
| carry_settle | 9.09 ns | slow_cold, sample 1 | met |
| wake | 0.0013 LSB | fast_hot, sample 1 | met |
| ready_cycles | 12 | every corner and sample | met |
| held_at_zero (our own row) | 0.078 LSB | fast_hot, sample 2 | met |
| powerdown_current | 0.0802 uA | fast_hot at 125 C, sample 1 | met |
| active_current | 0.376 mA | tt, sample 1 | met |
| function_typical | 0.0099 LSB | tt | met |
| function | 0.0262 LSB | ff, 1.62 V, 125 C, resistors high | met |
| fullscale | 0.6009 V | tt | met |
| model_agreement | 0.0017 LSB | tt, sample 1 (model against extracted core) | met |
| model_inl (our own row) | 0.0020 LSB | tt, nominal (model) | met |
| supply_sensitivity (our own row) | 0.593 %/V | slow_cold (0.324 at tt, 0.219 at fast_hot) | not met, listed in signoff/pending |
| crossing_slow_hot_inl, crossing_slow_hot_model_agreement (our own rows) | 0.0086 LSB, 0.0039 LSB | ss, 1.62 V, 125 C, resistors high, nominal | met |
| crossing_fast_hot_low_inl, crossing_fast_hot_low_model_agreement (our own rows) | 0.0058 LSB, 0.0015 LSB | ff, 1.62 V, 125 C, resistors low, nominal | met |
| crossing_fast_hot_low_res_high_inl, crossing_fast_hot_low_res_high_dnl (our own rows) | 0.0116 LSB, 0.0010 LSB | ff, 1.62 V, 125 C, resistors high, nominal | met |
| logic_bench, logic_reset | 0 and 0 | RTL and synthesised netlist | met |
| flow_period, flow_derate | 100 ns, 5 % | routed logic | met |
| setup_slack_slow, hold_slack_slow | 2.479 ns, 0.496 ns | routed logic, ss_100C_1v60 | met |
| setup_slack_fast, hold_slack_fast | 3.785 ns, 0.107 ns | routed logic, ff_n40C_1v95 | met |
| route_violations | 0 | routed logic | met |
| glitch: midscale glitch area outside the band between the settled levels (stretch) | 0.065 pV·s | fast_hot, sample 1 | met |
| sfdr (stretch) | 67.4 dBc | tt, model | met |
| posvid_array inl | 0.292 LSB | slow_cold, sample 2 | met |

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

Other figures of the same run: the gates of the switch pair cross at 0.190 V or below (0.155 V at
slow_cold), the off gate sits at 0.98 to 1.49 V just before an edge, and the least cascode VSD
through the carry is 0.47 V (slow_cold). The held excursion peaks 252 to 298 ns after PD falls. At
both hot low-supply crossings code 0 sits at 0.0004 and 0.0003 LSB, each off switch leaks 0.0056
and 0.0047 nA into the other output (the model's leakage table), and the off gate stands 0.35 and
0.59 V above its source at code 255. At ff, 1.62 V, 125 C with the resistors high code 0 sits at
0.0034 LSB and each off switch leaks 0.053 nA. `make crossings` runs every bench at ten crossings of the
ranges outside these corners (doc/crossings.rst).

One known effect binds no row. The reset test's case that starts from an unknown state with PD low
leaves all 66 outputs unknown on the synthesised netlist (logic.reset_unknowns_pd_low = 66). PD is
the logic's only reset, so PD must be high while either supply ramps, and the datasheet states this
as an operating condition. The case stays in the bench as a listed miss that does not fail CI.

Run: `.ci/run` in a fresh clone of commit 27d96bd on 2026-12-25 with ../shared beside it and an
empty HOME: green, 4788 s of wall time with 8 simulations at a time on 8 CPUs, with the same figures
as the run of cb35118 before it. GNU time gave 229.6 CPU minutes: 102.0 for signoff/posvid.toml
against its budget of 60, 26.4 for signoff/posvid_array.toml against 25, and 100.6 for
signoff/posvid10.toml. Those figures leave out Posvid10's two slow_cold linearity runs, which were
killed at their time-out after about 59 CPU minutes each, so the run took about 348 CPU minutes
against the plan's 200, and on a machine with two CPUs it would take close to three hours.
signoff/pending lists the CPU time.

With the switch pair's body on VDDA the static sweep falls back to gmin stepping at 49 to 118 of its
652 points at tt, 78 to 99 at slow_cold and 48 to 56 at fast_hot, and a Posvid linearity run takes
0.8 to 4.5 CPU minutes over the two configurations. The CPU time of a run varies on this machine:
the run of cb35118 gave 84.6 and 40.3 CPU minutes for Posvid's two configurations with the same
figures, and the stopped CI run of f647325 gave Posvid's linearity runs up to 1.7 times as long. In HSPICE compatibility mode, which the kit needs while its models
are read, ngspice solves every point of a DC sweep afresh, so the static sweeps clear that mode once
the netlist is read (design note on the linearity sweep's gmin stepping).

## Posvid10

Posvid10 is the 10-bit variant for the same regulator target. It keeps Posvid's full scale (1023
LSB of 0.25 uA, so IOUT reaches about 0.60 V in 0.59 mV steps), its pins with CODE[9:0], its loads,
corners and rows, each in its own LSB. Its partition is the reference design's: seven unary bits
in an 8x16 matrix of 2 uA cells, switched in the reference's proposed sequence (A Design of a Highly
Linear 3 V 10b Video-Speed CMOS D/A Converter, section II.1, Fig. 2 (d)), and three binary LSBs.
The binary position (7,15) holds LSB2 (one unit) and one unit that four equal lvt cascodes split
into LSB1, LSB0 and a dump quarter (CLD), whose switch cell always steers to IOUTB. It shares
Posvid's drawn switch cell and load. Its bias and array are schematics in this stage; they are
drawn in a later one.

```
  CODE[9:0] CLK PD  (VDDD)              IREF 10 uA    PD
        |                                   |          |
  +-----v--------------+              +-----v----------v---+
  | posvid10_logic     |              | posvid10_bias      |
  | posvid_logic with  |---> READY    | x28 NMOS mirror,   |
  | the 8x16 table,    |              | 280-unit master,   |
  | three binary bits  |              | VBP keeper in PD   |
  +-----+--------------+              +------+--------+----+
        | D[129:0] (D130 tied low)           | VBP    | VBC
  +-----v--------------+  CS[126:0]    +-----v--------v----+
  | posvid_switch x131 |<--------------| posvid10_array    |
  | (Posvid's cell)    |  CL0..2, CLD  | 8x16 unary cells, |
  +-----+---------+----+               | split LSB unit,   |
        | IOUT    | IOUTB              | dummy ring        |
  +-----v---------v----+               +-------------------+
  | posvid_load        |---> IOUT (2 pF next stage), IOUTB
  +--------------------+
```

| Block | Source | Ports, in order |
|---|---|---|
| posvid10_bias | spice/posvid10_bias.spice | VDDA VSS IREF PD VBP VBC VHOLD |
| posvid10_array | spice/posvid10_array.spice (tools/make_array.py posvid10) | VDDA VBP VBC CS0 ... CS126 CL0 CL1 CL2 CLD |
| posvid_switch, posvid_load | Posvid's, drawn and extracted | as Posvid's |
| posvid10_dac | spice/posvid10_dac.spice (tools/make_dac.py posvid10) | VDDA VSS IREF PD D0 ... D130 IOUT IOUTB READY |
| posvid10_logic | rtl/posvid10_logic.sv (posvid_logic with CODE_BITS = 10, BINARY_BITS = 3 and the 8x16 table) | clk pd code[9:0] ready cells[129:0] |
| posvid10_logic_cosim | rtl/posvid10_logic_cosim.sv | in[11:0] = {code, pd, clk}, out4 ... out0 = {cells, ready} |

The pins are Posvid's, with CODE[9:0]. D0 to D126 drive the unary cells by position p = 16r + c,
D127 to D129 the binary LSB0 to LSB2, and D130 the dump quarter's cell, which the harness ties low.
One difference at the IREF pin: in power-down Posvid10's bias does not clamp IREF to VSS but feeds
the reference's 10 uA to its VBP keeper, so the pin sits near 0.6 to 0.7 V there.

The unit (pfet_01v8 8/16, 1 uA), the split cascodes (lvt 12/4) and the wake bias were chosen from
block benches before the whole circuit was built: doc/posvid10_blocks.rst and doc/posvid10_bias.rst
give their figures with their runs, and `make posvid10-unit`, `make posvid10-split`, `make
posvid10-bias-wake` and `make posvid10-bias-startup` run them. The whole-circuit decks of both
variants, their macro harness and the d_cosim harness are written by tools/make_benches.py and
tools/make_logic_harness.py with the variant as an argument, and the linearity and post-processing
scripts take it too.

### Results over the corners

Posvid10's array, bias and binary switch cells are schematics in this stage, and its unary switch
cells and load are Posvid's, extracted, with the routes estimated by tools/make_dac.py and the logic
through d_cosim. Each figure is the worst over the corners and fixed-seed samples that its row asks
for, in the CI run of commit 27d96bd on 2026-12-25 (the same as that of cb35118), and comes from that circuit (signoff prints "met on
the schematic" because of the schematic blocks and the kit's buf_1 cells).

| Row | Worst figure | Where | Status |
|---|---|---|---|
| function_typical | 0.0224 LSB | tt | met |
| function | 0.0322 LSB | fast_hot (tt 0.0224, slow_cold 0.0209) | met |
| fullscale | 0.6023 V | tt | met |
| inl | 0.192 LSB | tt, sample 2 (fast_hot 0.176); slow_cold has no figure | not met: both slow_cold runs reached the bench's 60-minute time-out |
| dnl | 0.080 LSB | tt, sample 2 (fast_hot 0.075); slow_cold has no figure | not met: as inl |
| carry_settle | 12.8 ns | slow_cold, sample 1 | met |
| wake | 0.336 LSB | fast_hot, sample 2 | met |
| ready_cycles | 12 | every corner and sample | met |
| held_at_zero | 0.171 LSB | fast_hot, sample 1 | met |
| powerdown_current | 0.695 uA | fast_hot at 125 C, sample 2 (slow_cold 0.276) | met |
| active_current | 0.665 mA | tt, sample 1 | met |
| supply_sensitivity | 2.656 %/V | slow_cold (fast_hot 1.005) | not met, listed in signoff/pending |
| crossing_slow_hot_inl | 0.213 LSB | ss, 1.62 V, 125 C, resistors high | met |
| crossing_fast_hot_low_inl | 0.061 LSB | ff, 1.62 V, 125 C, resistors low | met |
| model_agreement | no figure | the model is not built yet | listed in signoff/pending |
| logic_bench, logic_reset | 0 and 0 | RTL in Verilator and Icarus | met |
| flow rows | no figure | the logic's flow is not built yet | listed in signoff/pending |
| glitch: midscale glitch area outside the band between the settled levels (stretch) | 1.51 pV·s | fast_hot, sample 2 | met |
| sfdr (stretch) | no figure | the spectrum is not built yet | gates nothing |

Its planted fault, two entries of the 8x16 table
swapped in the RTL, is caught by the logic bench. Three circuit changes closed the rows that the
first circuit missed:

- The binary cells (LSB0 to LSB2 and the dump quarter) have a switch cell of their own,
  posvid10_lsb_switch, with Posvid's driver and a long lvt pair (1/1). At 0.25 uA and 125 C it
  holds CS about 0.21 V above the output it steers to, so the far output's junction to the
  well no longer leaks into the near one, and DNL at fast_hot fell from 0.475 to 0.078 LSB (design
  note on Posvid10's binary switch cell).
- The array's cascodes are lvt 2/4 in place of 6/1 and leak 2.7 nA each at fast_hot in place of
  39.6, so the array's units can stay on in power-down under a keeper on VBP (design note on
  Posvid10's array leakage in power-down).
- The array's VBC is released at about 2 mV/ns by an nfet follower with 10 pF, while the master's
  cascodes keep the fast diode node, so the 131 cells no longer dump their drain charge into CS at
  once when they wake; the output held at zero fell from 8.6 to 0.30 LSB (design note on
  Posvid10's held excursion).

Other figures of the same run: code 0 sits at 0.0027 LSB at worst (ss, 1.62 V, 125 C), inside the
0.08 LSB that R36's bound gives Posvid10, the off gate stands at least 0.368 V above its source at
full scale (same crossing), the gates of the switch pair cross at 0.175 V or below, the least
cascode VSD through the carry is 0.488 V (slow_cold), and VBP's residual is 2.84 LSB at READY and
0.256 LSB at 1.5 us (fast_hot). Posvid10's unary cells have Posvid's switch cell with its pair on
VDDA, which took code 0 from 0.050 LSB, the glitch area from 3.28 pV·s and the output held at zero
from 0.295 LSB in the CI run of f26e7c0 to the figures above. The supply row misses because VBP
follows VDDA and the x28 sinks sit near triode under short passive cascodes. A gain-boost amplifier met it at 0.16 %/V
but slowed the wake past its row at fast_hot, so it is not in the product (design note on
Posvid10's supply sensitivity).

The first six crossings of doc/crossings.rst were run for the wake, powerdown, active and supply
benches (`make crossings VARIANT=posvid10`, stopped before its walk and step runs), on the circuit
before Posvid's switch pair took its body to VDDA; the four passives-against-transistors crossings
were not run for Posvid10. Every row held there except the supply row, as at the corners, and the
output held at zero at slow_hot_res_high (0.634 LSB), which signoff/pending lists. The crossings' linearity, step and walk runs and the longer
mismatch run (`make mismatch`) were not run in this stage: a slow_cold linearity run takes more
than 59 CPU minutes in CI, and they did not fit beside it (design note on Posvid10's binary switch
cell).

In the CI run of 27d96bd signoff/posvid10.toml ended SIGNOFF OPEN on its listed rows alone. Its two slow_cold
linearity runs reached the bench's 60-minute time-out after 59 CPU minutes each, so inl and dnl
have no slow_cold figure. GNU time gave the configuration 100.6 CPU minutes, which cannot hold those
two killed runs, so with them it took about 219 against the plan's 105 (signoff/pending).

## Use

On a fresh machine, from the project's root:

- `make sim` runs the whole circuit at typical, every bench once, and prints its figures. It
  ends by naming each bench whose run failed or left a row without a figure, and fails only then.
- `make test` is what CI runs: it installs the Python packages of requirements.txt, builds the
  d_cosim library, the generated netlists and the four blocks' GDS from source, runs the unit
  tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

`make crossings` runs every analog bench at ten crossings of the specification's ranges outside
the sign-off corners (doc/crossings.rst), and `make crossings VARIANT=posvid10` runs Posvid10's;
`make crossings-record`, with the same `VARIANT`, writes the variant's table from those runs. `make mismatch` runs Posvid10's linearity bench over ten
fixed-seed samples at slow_cold and tt, outside CI, and writes every sample's INL and DNL to
doc/posvid10_mismatch.rst. `make study` runs the sequence study on the model, `make
plots` redraws the datasheet's plots from the last signoff run, and `make logic-bench` and `make
flow` run the logic's benches and its flow outside signoff. `make headroom` prints the operating
points of the headroom table at tt and slow_cold, `make cpu-times` the CPU time of each bench's
runs at tt in the last signoff run, and `make layout-picture` redraws the pictures of the four
blocks. `make bias-supply` runs the bias's block bench of the array current against VDDA and of
its sink stack's headroom, `make bias-startup` the bias's start-up from zero, and `make
switch-leak` the off switch's leakage and what a cell on the low output takes from the high one, at
slow_cold and the three hot low-supply crossings, each through signoff on the schematic. The other benches of single blocks in benches/blocks/ are run by hand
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
