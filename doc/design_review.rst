Design review
=============

The plan was reviewed once before design work started, by working concrete cases through it at the
worst corner. Ten faults were found. The plan carries each fix, and the first table says how the
design follows it and which test or run covers it. The first whole circuit was then read once more
(R11 to R15), and so was the plan of the drawn array (R16 to R18). Last, the drawn and extracted
design was read by a reviewer who had no part in it and got only the specification, the plan and
the landed circuit (R19 to R21). "CI" means ``signoff run`` on
signoff/posvid.toml and signoff/posvid_array.toml as ``.ci/run`` calls it, which runs every bench
at tt, slow_cold and fast_hot with the fixed-seed mismatch draws that each row asks for. Since the
array was drawn, every bench simulates it extracted (capacitance only), with the bias, switches and
loads as schematics with estimated wire loads.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix, as built
     - Test or run that covers it
   * - R1
     - A pfet_01v8 cascode needs VBC below ground at slow_cold (its \|Vth\| is near 1 V), so the
       units fall into triode and INL reaches about 0.8 LSB.
     - Blocks inl, dnl
     - Unit sources are pfet_01v8 (W/L = 2.5/5, 1.2 % a unit). Every cascode, in the array and in
       the bias master, is pfet_01v8_lvt. The x8 sink is eight nfet_01v8 of W/L = 20/2 at 10 uA
       each, with Vdsat near 0.12 V.
     - ``make headroom`` (the headroom bench at tt and slow_cold) prints VBP, VBC and VSD - Vdsat
       of unit, cascode, switch and sink at codes 4, 128 and 255. The inl and dnl rows at
       slow_cold in CI.
   * - R2
     - The on switch is saturated while IOUT is below \|Vth\| + Vov, so CS sits at 0.75 to
       0.85 V at slow_cold and the headroom margin was 0 to 0.12 V.
     - Degrades margin, risks inl at slow_cold
     - Each cell's switch pair is pfet_01v8_lvt, W/L = 4/0.35, with its body on CS (its own
       n-well).
     - The same headroom bench at codes 4, 128 and 255. At code 255 and slow_cold the on switch
       is in triode (negative margin), as expected with IOUT at 0.63 V; the unit and cascode stay
       saturated there.
   * - R3
     - With equal buffer devices the switch gates cross near 0.38 V, above CS - \|Vth\|, so both
       switches turn off in every transition and the cascode leaves saturation.
     - Degrades carry_settle, glitch
     - Pull-downs W/L = 2/0.15, followers W/L = 0.42/0.5 (a sixteenth), and a slow inverter
       pull-down so that the rising gate starts after the falling one has crossed. A longer
       follower was tried first and made the crossing worse (design note on switch follower
       coupling).
     - The step bench prints ``gate_cross_v`` and ``cascode_vsd_min_v`` for cell 55 at every
       corner in CI. The block bench benches/blocks/switch_step.spice covers one cell alone.
   * - R4
     - The wake budget took a 0.25 mV VBP residual as 0.1 LSB, but every unit shares VBP, so it
       is 0.38 LSB at code 255.
     - Minor, hid margin
     - The x8 sink pulls 80 uA through the master's 80 unit devices, so VBP slews 1.3 V in
       well under 0.5 us, and the sequencer holds the code at zero for 12 cycles.
     - The wake bench prints ``vbp_residual_ready_lsb`` and ``vbp_residual_1p5us_lsb`` at every
       corner in CI.
   * - R5
     - Taking the final value 100 ns after the edge hides a 4 LSB tail with a 42 ns time
       constant, which settles only at 87 ns.
     - Hides a carry_settle failure
     - The step bench holds 127, 128 and 127 for 0.5 us each, and takes each final value at the
       end of its hold. The glitch band uses the same levels.
     - The step bench. The measurement's tests (tests/test_measure.py) include a slow tail that
       must read 87 ns, a hold that has not settled, and a wake run that is still moving.
   * - R6
     - The two-dimensional hierarchical reference sequence put rank 64 at (0,7), so the study
       would treat the LSB position as a unary cell.
     - Biases the study
     - Row order (2, 1, 5, 6, 3, 0, 4, 7) for that sequence.
     - tests/test_model.py (test_sequence_is_a_permutation_with_64_at_the_lsb_position) checks
       that each of the four tables is a permutation of 1 to 64 with 64 at (7,7), in ``make
       test``. The RTL's own table is tested in tests/test_readers.py: the cells of every code
       weigh up to the code, and a unary cell once on stays on.
   * - R7
     - vlnggen orders d_cosim ports from its generated header, so with five ports CLK can land on
       a code bit or READY on a cell's drive.
     - Blocks every whole-circuit row
     - posvid_logic_cosim takes one input vector ``in[9:0] = {code, pd, clk}``. The output could
       not be one 66-bit vector, because the d_cosim shim passes at most 32 bits a port, so it
       is three 22-bit vectors ``out2, out1, out0`` that together are ``{cell, ready}``. The
       Makefile's ``cosim`` target fails when the generated headers list any other port order.
     - The walk bench compares every cell's drive pin with the RTL's table at all 16 codes of
       the walk (among them 0, 1, 4, 128 and 255), and fails the run on any difference.
   * - R8
     - At 1.98 V a PD fall on a clock edge can be seen after CLK with fixed 0.9 V thresholds, so
       READY comes on edge 13.
     - Blocks ready_cycles at one corner
     - Every bench drops PD in mid-cycle (100.5 ns, clock edges at 50.5 ns + n x 100 ns), and the
       bridge thresholds are vddd/2.
     - The ready_cycles row at every corner in CI. The logic bench steps PD's fall across a
       clock edge on the synthesised netlist, and the flow bench on the routed netlist, each with
       the flow's delays at slow and fast: READY comes on edge 12, or 13 inside the recovery
       window, never fewer (sweep_misses = 0 in the CI run of ffe12ab; window 2.25 and 1.25 ns
       synthesised, 1.6 and 0.55 ns routed). The datasheet gives the window.
   * - R9
     - With PD low while a supply ramps, READY, the counter and the second latch start at random.
     - Defeats the defined wake-up
     - PD is an asynchronous reset of every register, and the pin table requires PD high while
       either supply ramps.
     - The logic bench's Icarus reset test on the RTL and the synthesised netlist: from PD high
       every output is known (row logic_reset, 0 in the CI run of ffe12ab). The case that starts
       with PD low stays in the bench as a listed miss that does not fail CI
       (logic.reset_unknowns_pd_low = 66 on the netlist), and the README and the datasheet state
       the requirement that PD is high while a supply ramps.
   * - R10
     - The CI budget left out the faults' reruns and the whole-circuit runs' overheads.
     - Threatens CI
     - Linearity is one ngspice session with a warm-started DC sweep of the code. Transient rows
       use two samples a corner and limit the time step to 1 ns. Logic outputs go through kit
       buf_1 cells. signoff runs as many simulations at once as the CPUs shown (R15).
     - ``.ci/run`` prints its wall time, and the README's table of CPU time gives one run of each
       bench at tt. A linearity run at slow_cold is over its 1.5-minute budget (see R11 and the
       README).

The first whole circuit
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix, as built
     - Test or run that covers it
   * - R11
     - Step bench at tt, cell 55: nothing loaded the NMOS follower, so the off gate crept to
       1.78 V, the falling gate swung the whole supply into CS and the midscale glitch was 3.8 to
       4.2 pV·s against the 2 pV·s stretch row. In DC the off gate was held by leakage alone.
     - Degrades glitch, CI time
     - Each buffer output has a hold sink (nfet_01v8, W/L = 0.42/1) on a new port VHOLD, which
       the bias block makes from one array unit on VBP into ten sink copies, so every sink takes
       0.1 uA. The off gate now sits near VDDA - Vth, about 0.1 V above CS at code 255 and
       slow_cold (design note on the off gate hold).
     - The step bench prints ``off_gate_v`` just before each edge and ``glitch_pvs`` at every
       corner in CI. The linearity sweep at slow_cold still falls back to gmin stepping at about
       100 of 256 points, half as many as before, and stays over its CPU budget (design note on
       the linearity sweep's gmin stepping).
   * - R12
     - Wake bench at slow_cold: IOUT rose to 10.4 mV (4.4 LSB) while the code was held at zero,
       as the CS nodes charged from 0 V and coupled through the IOUT switches' drain junctions.
     - Minor
     - Each switch is two 2 um fingers around a shared drain, which halves the drain junction.
       The rest comes through the IOUT switch's gate, which follows its well. What is left is
       stated in the README (design note on the held-at-zero excursion).
     - The wake bench prints ``held_excursion_lsb`` at every corner in CI, and at each crossing
       (doc/crossings.rst).
   * - R13
     - ``make sim`` stopped after the linearity bench, because ``signoff sim`` exits 1 while a
       row has no figure.
     - Blocks the main command
     - ``make sim`` runs every bench, then names each bench whose run failed or left a row
       unmeasured, and exits 1 only then.
     - ``make sim`` in a fresh clone.
   * - R14
     - ``make test`` needed pytest, which the machine image lacks.
     - Blocks the test command
     - ``make test`` first installs the packages of requirements.txt.
     - ``.ci/run`` in a fresh clone, which no longer installs Python packages itself.
   * - R15
     - CI ran two simulations at a time on a machine that shows 8 CPUs.
     - Threatens the 30-minute aim
     - ``SIGNOFF_JOBS`` defaults to ``nproc``, and ``.ci/run`` prints the count.
     - ``.ci/run``'s printed wall time, in the README.

The drawn array
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix, as built
     - Test or run that covers it
   * - R16
     - An ungated hold path conducts in power-down, where every GA is held high: about 20 nA a
       node at fast_hot, 1.3 uA over 65 cells against the 1 uA row.
     - Blocks powerdown_current at fast_hot
     - In power-down the VBP clamp turns off the unit that feeds VHOLD, and a clamp gated by PD
       holds VHOLD at VSS, so the sinks only leak.
     - The powerdown bench prints ``ihold_ua``, the drain current of all 130 sinks, and the
       powerdown_current row at 125 C in CI.
   * - R17
     - A quad placed by rank instead of index, or two swapped n_p tracks, passes DRC, LVS and the
       mismatch run, while the sequence no longer cancels gradients.
     - Degrades margin, hides the design's technique
     - layout/posvid_array.py places quad p = 8r + c at grid rows 2r and 2r + 1 and columns 2c
       and 2c + 1, and routes its track straight to cascode p.
     - tests/test_placement.py reads the GDS with klayout.db, finds every unit's channel and the
       cascode output that its drain reaches, and compares them with the assignment that it
       parses from spice/posvid_array.spice. The planted fault swapped_tracks (the tracks of
       cells 9 and 10 exchanged) passes DRC and LVS and is caught by that test in CI.
   * - R18
     - Removing posvid_dac's CS wire loads with the array's would leave out the route from the
       array's edge to the switch row, about 40 % of the CS node.
     - Degrades margin
     - posvid_dac keeps 15 fF on every CS and CL line for that route, and drops only the VBP and
       VBC grid estimates, which the extraction now covers.
     - The step bench in CI, on the extracted array with the route estimate in place.

The drawn and extracted design
------------------------------

The reviewer read the netlists, the layout script and the benches, and ran the benches nominally
(no mismatch) on the extracted array at tt, slow_cold, fast_hot and ss at 1.62 V and 125 C, with
probe copies of the wake deck. It found one fault, one smaller effect of the same cause and one
assumption to state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R19
     - Code 255 held, PD falling in mid-cycle: about 280 ns after PD falls, while every cell is
       still on IOUTB, the cascodes turn on as VBC falls through about 0.75 V and every CS node
       jumps from 0.01 to 0.56 V in about 15 ns. It reaches IOUT through the off IOUT switches'
       drain junctions and their gates, which follow the well. IOUT rises by 7.3 mV (3.0 LSB) at
       slow_cold, 2.3 LSB at tt and 1.0 LSB at fast_hot. A probe copy with the switch wells on
       VDDA gave 0.04 LSB.
     - Minor (R12 again, now with its mechanism)
     - None in this stage. Wells on VDDA cost the headroom that R2 bought. A shunt from IOUT to
       VSS while READY is low needs READY in the analog blocks and a port on the load, which is a
       change of the architecture with its own review. Slowing VBC by the tenfold that the
       coupling needs would push the cascodes' turn-on past READY. The excursion is stated and
       listed in the README and the datasheet.
     - The wake bench prints ``held_excursion_lsb`` at every corner in CI, and at each crossing
       (doc/crossings.rst).
   * - R20
     - ss, 1.62 V, 125 C, resistors high, codes 252 and 254: LSB0 steers to IOUTB and its CS sits
       at 0.23 V while IOUT is at 0.70 V, so the off IOUT switch's drain junction to its well is
       forward biased by 0.47 V and takes 20 to 45 nA from IOUT (0.02 to 0.04 LSB). In silicon
       that junction is also the emitter of a vertical PNP to the substrate, which the kit's
       model leaves out. The model's own agreement runs show the same feed across the outputs at
       fast_hot (design note on the model's output conductance).
     - Minor
     - None: the wells on CS are R2's headroom fix. The effect is inside every transistor figure
       of linearity, and it is the 0.01 to 0.018 LSB that the model leaves out at fast_hot.
     - The linearity rows at fast_hot in CI, and linearity at slow_hot_res_high among the
       crossing runs (INL 0.19 LSB there).
   * - R21
     - In power-down the IREF clamp sinks the reference's 10 uA to VSS. The powerdown row is met
       because the testbench feeds IREF from a supply of its own, as the plan puts it. If the
       chip's reference ran from VDDA, the sleep current of VDDA would be about 10.1 uA.
     - Assumption to state
     - The datasheet states that IREF's 10 uA is not counted in VDDA and keeps flowing in power
       down unless the chip turns its reference off.
     - The powerdown bench, whose harness (benches/macro.spice) feeds IREF from its own 3.3 V
       supply through 100 MOhm.

Checked and sound by the same reviewer: headroom at code 255 (least cascode margin 0.23 V, at ss,
1.62 V and 125 C); the carry step at slow_cold, fast_hot and ss at 125 C (8.4 to 10.0 ns, gates
crossing at 0.077 V or below, least cascode VSD 0.62 V); wake error and READY on the 12th edge;
power-down at 125 C with VDDD 0.1 V below VDDA; the extracted n_p wiring (12.0 to 20.9 fF), CS
inside the array (3.1 to 3.4 fF) and the coupling from CS to the next cell's n_p (1.46 fF,
recovered in about 0.4 ns); and INL of at most 0.063 LSB for 0.58 % linear and quadratic
gradients through the rank table and the drawn unit positions.
