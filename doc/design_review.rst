Design review
=============

The plan was reviewed once before design work started, by working concrete cases through it at the
worst corner. Ten faults were found. The plan carries each fix, and the first table says how the
design follows it and which test or run covers it. The first whole circuit was then read once more
(R11 to R15), and so was the plan of the drawn array (R16 to R18). The drawn and extracted design
was read by a reviewer who had no part in it and got only the specification, the plan and the
landed circuit (R19 to R21), and read again with the CI run behind it (R22 to R27). Last, the plan
of the drawn core and of Posvid10 was reviewed (R28 to R32), and the drawn core itself with the
plans that followed it (R33 to R45). "CI" means ``signoff run`` on every
configuration in signoff/ as ``.ci/run`` calls it, which runs every bench at tt, slow_cold and
fast_hot with the fixed-seed mismatch draws that each row asks for. Every leaf block is now drawn,
and every bench simulates the whole core extracted (capacitance only), with the routes between the
blocks estimated from the floorplan (doc/floorplan.rst).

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
     - Each cell's switch pair is pfet_01v8_lvt, W/L = 4/0.35. Its body is on VDDA in the
       driver's n-well (R46), which puts CS 72 mV higher at slow_cold and full scale than a body
       on CS.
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
     - ``.ci/run`` prints its wall time and the CPU time of everything it ran, and the README
       names the run. ``make cpu-times`` gives each bench's CPU time at tt (see R26 for the
       linearity sweep).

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
       corner in CI. The hold sinks halved the linearity sweep's points with gmin stepping; what
       is left is R26.
   * - R12
     - Wake bench at slow_cold: IOUT rose to 10.4 mV (4.4 LSB) while the code was held at zero,
       as the CS nodes charged from 0 V and coupled through the IOUT switches' drain junctions.
     - Minor
     - Each switch is two 2 um fingers around a shared drain, which halves the drain junction
       (design note on the held-at-zero excursion). The rest is removed under R22.
     - The held_at_zero row in CI, and at each crossing (doc/crossings.rst).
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
     - The powerdown_current row at 125 C in CI. The block bench
       benches/blocks/switch_leak.spice prints ``hold_na``, the drain current of all 130 sinks of
       the schematic cells at fast_hot (1.13 nA), since device names do not survive the drawn
       cell's extraction.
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
     - posvid_dac keeps an estimate of every route that no drawn block holds. Since R32 each CS
       and CL line has its own, from its length in the floorplan (2.2 to 12.2 fF).
     - The step bench in CI, on the extracted core with the route estimates in place.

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
       still on IOUTB, every CS node jumps from near 0 to about 0.55 V in some 15 ns and reaches
       IOUT through the off IOUT switches. IOUT rose by 7.3 mV (3.0 LSB) at slow_cold, 2.3 LSB at
       tt and 1.0 LSB at fast_hot. As R22 shows, the jump comes when the units turn on as VBP
       passes about 0.45 V, with the cascodes already conducting because VBC has come down
       first, and not when the cascodes turn on.
     - Minor (R12 again)
     - Fixed under R22: a shunt in posvid_load holds IOUT at VSS until READY.
     - The held_at_zero row of signoff/posvid.toml (see R22).
   * - R20
     - ss, 1.62 V, 125 C, resistors high, codes 252 and 254: LSB0 steers to IOUTB and its CS sits
       at 0.23 V while IOUT is at 0.70 V, so the off IOUT switch's drain junction to its well is
       forward biased by 0.47 V and takes 20 to 45 nA from IOUT (0.02 to 0.04 LSB). In silicon
       that junction is also the emitter of a vertical PNP to the substrate, which the kit's
       model leaves out. The model's own agreement runs show the same feed across the outputs at
       fast_hot (design note on the model's output conductance).
     - Minor
     - Fixed under R46: the switch pair's body is on VDDA, so its drain junctions stay reverse
       biased.
     - The linearity rows at fast_hot in CI, crossing_slow_hot_inl and the rows of R46.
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

The drawn design, read again
----------------------------

One more read of the drawn design, with a fresh-clone CI run behind it, the waveforms of the wake
and step benches at three corners, INL recomputed from every raw sweep, and nominal probe runs of
the wake, the step and the linearity sweep. Six findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix, as built
     - Test or run that covers it
   * - R22
     - slow_cold, code 255 held, PD falling at 100.5 ns: IOUT peaked at 7.31 mV (2.97 LSB) 284 ns
       after PD fell, while the sequencer held the code at zero. VBC comes down first, so the
       cascodes conduct while the units are still off, and when the units turn on as VBP passes
       about 0.45 V every CS node jumps from 0.04 to 0.53 V in some 16 ns and couples into IOUT
       through the off IOUT switch.
     - Minor for the rail's loop, but the output is specified as held at zero
     - posvid_load holds IOUT at VSS until READY: an nfet_01v8 shunt gated by READY inverted on
       VDDA, so posvid_dac and posvid_load gain a READY port. The shunt was one finger of 4/0.15 (about 150 Ohm at tt), which let the
       output reach 0.86 LSB at the ss, 1.62 V, 125 C, resistors-high crossing; it is now three
       fingers (12/0.15, about 64 Ohm at tt), which leak about 1.2 nA at fast_hot, 0.0012 LSB.
     - The held_at_zero row of signoff/posvid.toml (at most 0.5 LSB, every corner, two samples),
       met in CI at 0.383 LSB at worst (slow_cold, sample 2), 0.35 LSB at tt and 0.20 LSB at fast_hot. Every crossing of ``make crossings``, at most 0.378 LSB.
       The linearity rows at fast_hot in CI.
   * - R23
     - The switch wells on CS had no junction to the substrate in any netlist: about 9 to 10 fF on
       every CS node by the kit's well diode.
     - Minor
     - Since R46 the pair sits in the driver's n-well on VDDA and CS has no well. Posvid10's
       binary cells keep a well on CS, and posvid10_dac adds 7.4 fF on their CL lines for its
       12.8 um of edge at the kit's 0.58 fF/um, which Magic's extraction leaves out. No schematic
       has a diode instance, which LVS would find missing.
     - build/extracted/posvid_switch.spice from ``signoff extract``; the step and wake rows at
       slow_cold and fast_hot in CI.
   * - R24
     - The pending row of the drawn array's inl started with 'tool:', but signoff judges a row of
       kind analog on extracted netlists only, as it documents.
     - Misfiled exception
     - The reason named the blocks not yet drawn until they were drawn. With every leaf drawn the
       row is judged on the extracted core, met, and its pending row is gone.
     - ``signoff run signoff/posvid_array.toml`` ends SIGNOFF PASS in CI (worst INL 0.332 LSB).
   * - R25
     - The whole-circuit decks defined ``vddd`` after the corner's value, so a plain ngspice run
       of the same deck took 1.8 V at every corner.
     - Minor (hand runs only)
     - No deck defines ``vddd``. signoff's header gives the corner's value, and a deck run by hand
       needs the same definition in front of it, or ngspice stops at the unknown parameter.
     - The wake run at slow_cold in CI, whose deck (run.sp) defines vddd only where signoff puts
       the corner's value, 1.62 V.
   * - R26
     - The warm-started linearity sweep fell back to gmin stepping at 50 to 110 of its points.
     - Threatens CI at 10 bits
     - Recorded as a property of the simulator (design note on the linearity sweep's gmin
       stepping): fresh operating points fall back at every thirtieth solve of the session, in
       either order of the codes, and never when the circuit does not change between solves, so
       it is the solver's history, not a node. Looking for it also found that the default reltol
       left single codes up to 0.47 LSB off, so the sweep now runs at reltol = 1e-4 (design note
       on the sweep's tolerance). The static sweeps run without the extracted capacitors, which
       carry no DC current and took 40 % of the CPU time, so a run at tt is back under its budget
       of 2.5 CPU minutes. The bench prints ``ngspice_cpu_s`` and ``gmin_fallbacks``. Later the
       cause was found: in HSPICE compatibility mode, which signoff's start-up file sets for the
       kit, ngspice solves every point of a DC sweep afresh, so the sweep was never warm-started.
       The static sweeps now clear the mode once the netlist is read, step the one-hot sweep by
       half a cell and skip the fresh Newton start of a failed point (``noopiter``); at slow_cold
       a run fell from 5 to 6 CPU minutes to 0.4 to 1.9.
     - Every linearity run in CI: 1.6 to 2.1 CPU minutes at tt and 2.8 to 3.6 at slow_cold, with
       57 to 80 and 167 to 230 points of gmin stepping, in the run named in the README.
   * - R27
     - The README and the datasheet carried run history, three copies of the limits and two
       different linearity budgets.
     - Minor (documents)
     - The README describes the design and names one run. The limits stand once, in the
       datasheet's table, which tools/datasheet_rows.py writes from the configuration. CPU times
       come from ``make cpu-times``.
     - A read of README.md and doc/datasheet.md.

The plan for the drawn core and Posvid10
----------------------------------------

One reviewer read the plan's sections on the drawn core and on Posvid10, worked cases by hand and
with small mismatch runs, and ran a behavioural Monte Carlo of 4,000 arrays. R28 to R31 concern the
10-bit variant, whose first whole circuit (schematic array and bias, Posvid's drawn switch cell and
load) now runs at every corner in signoff/posvid10.toml. R32 concerns the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix in the plan, as built so far
     - Test or run that covers it
   * - R28
     - Posvid10's unit was sized from 1 % a unit. 200 units of W/L = 2.5/5 give 1.42 % at tt and
       1.60 % at slow_cold, so a 5/10 unit fails inl for about 8 % of fixed-seed pairs at
       slow_cold.
     - Degrades margin, fails inl for some seeds
     - Posvid10's unit keeps Posvid's current density with 128 um² of gate (pfet_01v8 8/16). The
       block bench measured 0.435 to 0.448 % a unit at tt and 0.495 to 0.510 % at slow_cold, right
       at the 0.5 % that a 0.35 % pair needs; 9/18 gave 0.39 to 0.42 % at slow_cold but adds 27 %
       to VBP's load, so the first circuit keeps 8/16 and the choice is taken with the mismatch
       runs of the corners stage (doc/posvid10_blocks.rst).
     - ``make posvid10-unit``: 200 units of each candidate at tt and slow_cold, two samples, on the
       schematic; the inl rows of signoff/posvid10.toml.
   * - R29
     - Four lvt cascodes that split one unit follow their threshold mismatch; at W = 0.75 um 19 %
       of arrays fail dnl.
     - Blocks dnl for a share of seeds
     - Each split cascode is lvt W/L = 12/4: at 12/1 no group stepped by more than 0.4 LSB but the
       cascodes kept only 0.37 V of VSD at CS = 0.75 V, and L = 4 keeps 0.43 V. The worst binary
       step over 120 groups at slow_cold is 0.118 LSB, with none over 0.4 LSB.
     - ``make posvid10-split``: 60 groups a sample at slow_cold, two samples, on the schematic;
       the dnl rows of signoff/posvid10.toml.
   * - R30
     - About 240 pF on Posvid10's VBP: 80 master units settle with 320 ns and slew in about 4 us.
     - Blocks wake
     - posvid10_bias has a master of 280 units of 8/16 (a x28 mirror), so VBP settles with a
       time constant near 150 ns, and a keeper that holds VBP near its level in power-down from
       the reference's own 10 uA, so no large slew remains at wake. The block bench gives VBP's
       residual at 1.5 us as 0.008 to 0.056 LSB of code 1023 at the three corners. The array's
       lvt cascodes then hold the units off in power-down alone. As 6/1 they leaked about 4 uA at
       fast_hot; as 2/4 they leak 0.33 uA, and the macro's power-down row is met. At wake the
       array's VBC is released at about 2 mV/ns, so that the cells do not dump their drain
       charge into CS at once, which is what the output held at zero needs (design notes on
       Posvid10's array leakage in power-down and on its held excursion).
     - ``make posvid10-bias-wake`` and ``make posvid10-bias-startup`` on the schematic at every
       corner (doc/posvid10_bias.rst); the wake and powerdown_current rows of
       signoff/posvid10.toml, and its held_at_zero row. The bias has no loop but the master's own
       diode and the VBC follower, so no stability bench.
   * - R31
     - The 1024-code sweep would take 7 to 15 CPU minutes a run, and a copied time-out fails
       binding rows.
     - Threatens CI
     - The fallback is explained (R26) and cut: the static sweeps are warm-started now. One Posvid10
       sweep was timed before the configuration went into CI (11.4 CPU minutes at slow_cold,
       nominal), and each time-out of signoff/posvid10.toml is about twice the bench's longest
       run in the first signoff runs (linearity 40 minutes against 18.5).
     - ``.ci/run``'s printed wall and CPU time with every configuration: on commit 7b474f5,
       1523 s and 171.1 CPU minutes, of which signoff/posvid10.toml took 100.7 (114.7 in the run of
       88080e4; its linearity runs 5.0 to 6.2 CPU minutes at tt and 9.8 to 16.6 at slow_cold).
   * - R32
     - The drawn-core budgets could not be met as written: 80 master units with their ring take
       about 6,100 um² against 60 by 60 um, and an unfolded row of 65 switch cells gives the end
       cells' CS lines 120 to 270 um.
     - Minor (floorplan, area and estimates)
     - The bias budget is about 90 by 90 um, and the drawn bias is 85.1 by 99.1 um (8437 um²,
       4 % over). The switch cells stand in five columns of 13 beside the cascode strip, so the
       CS and CL lines run 11 to 61 um, and each has its own estimate (doc/floorplan.rst).
     - signoff's ``CELL.area_um2`` of every drawn block, and the step rows in CI with the
       per-line estimates.

The drawn core, and the repair of the switch cell and the bias
--------------------------------------------------------------

The landed core with every leaf drawn was read once more (R33, R34, R40), and the plan for the
stages after it was reviewed twice, once as a whole (R35 to R39) and once for the supply-sensitivity
fix (R41 to R45). R39 concerns Posvid10's bias. R46 came from a crossing of the passives against the
transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix, as built
     - Test or run that covers it
   * - R33
     - At ss, 1.62 V, 125 C with resistors high, the hold sink pinned the off switch's gate 0.17 V
       above CS, each switch leaked about 4 nA, code 0 sat at 0.24 LSB and the unary sweep bowed by
       0.16 LSB; the model's constant leakage missed the transistors by 0.144 LSB there.
     - Failed model agreement at a crossing; would take most of Posvid10's INL there
     - lvt followers and 40 hold diodes in place of 10, so each hold sink takes about 25 to 29 nA;
       the model carries the off switches' leakage as a function of the steered output's level
       (design note on the off switch's leakage).
     - ``make switch-leak``; the rows crossing_slow_hot_inl and crossing_slow_hot_model_agreement
       in CI, whose linearity run prints zero_lsb, off_gate_margin_v and model_leak_na.
   * - R34
     - signoff marks the deck benches' rows "met on the schematic" while the README said every
       figure came from the extracted core.
     - Minor (documents)
     - The README and the datasheet say that the kit's sky130_fd_sc_hd__buf_1 cells at the logic
       interface are simulated from the kit's SPICE netlist, which signoff counts as schematic,
       while every Posvid block in those rows is extracted.
     - A read of README.md and doc/datasheet.md against signoff's table.
   * - R35
     - CI's CPU: Posvid took 97 minutes, about 240 with Posvid10 on the plan's figures, more than two
       CPUs finish inside two hours.
     - Threatens CI's limit
     - The model-moving fault moved from the drawn core's configuration, where it reran twelve
       linearity runs, to signoff/posvid.toml on the model_inl row, one nominal run at tt.
       ``.ci/run`` prints each configuration's CPU minutes and the total. The static sweeps are
       warm-started (R26), so the runs on commits 88080e4 and 7b474f5 took 50.4 and 58.5 CPU
       minutes for signoff/posvid.toml and 12.2 and 11.5 for signoff/posvid_array.toml, inside
       their budgets of 60 and 25, and 177.8 and 171.1 in all with Posvid10's first circuit, under
       200. signoff/posvid10.toml took 114.7 and 100.7 against the plan's 105. In the corners
       stage Posvid10's wake, walk and active decks take longer step limits (5, 2 and 5 ns, which
       gave the same figures within 0.003 LSB and 0.01 % at tt in 60 to 70 % of the CPU), and the
       static sweep takes up to 300 Newton iterations a point before it falls back. The binary
       cells' own switch then made the slow_cold sweep fall back at about a third of its points,
       and the sweep's new one-cell-a-step order made it worse, so code order came back. In the
       CI run of cb35118 both slow_cold linearity runs of signoff/posvid10.toml still reach their
       60-minute time-out, and with the switch pair's body on VDDA (R46) Posvid's sweeps fall back
       more often: 84.6 and 40.3 CPU minutes for Posvid's two configurations, about 339 in all.
       Not met; signoff/pending lists it.
     - ``.ci/run``'s printed CPU minutes per configuration, in the README.
   * - R36
     - The leakage bound was scaled per output, not per switch: every cell leaks into IOUT at code
       0, so today's cell would leave 2.4 LSB in Posvid10.
     - Takes Posvid10's INL margin
     - The bound is per off switch, at most 0.15 nA, so 0.01 LSB of Posvid at code 0.
     - ``make switch-leak`` (0.0058 and 0.0049 nA a switch at the two crossings, schematic); zero_lsb
       (0.0004 and 0.0003 LSB) and model_leak_na (0.0056 and 0.0047 nA) of the crossing rows'
       linearity runs in the CI run of cb35118.
       Posvid10: its linearity bench prints zero_lsb, and its crossing rows (crossing_slow_hot_inl,
       crossing_fast_hot_low_inl) give 0.050 and 0.039 LSB in the CI run of f26e7c0, against the 0.08 LSB
       that the bound gives Posvid10 at code 0.
   * - R37
     - At ff, 1.62 V, 125 C the gate stood 0.4 V above CS and still leaked 3.2 nA, so a gate margin
       is no bound.
     - Medium for Posvid, high for Posvid10
     - The bound is stated in current at both crossings, and both are rows.
     - crossing_fast_hot_low_inl and crossing_fast_hot_low_model_agreement in CI. Posvid10 has
       both INL rows in signoff/posvid10.toml (0.222 and 0.138 LSB in the CI run of f26e7c0); their model
       agreement rows come with Posvid10's model, which signoff/pending lists.
   * - R38
     - Neither named fix reaches the bound alone: an lvt follower with 0.1 uA of hold leaves 0.30 V
       of margin, and the hold alone would need 1.3 nA and a 0.3 us off gate.
     - Would steer to a wrong fix
     - Both together, with the hold cut to about a quarter. The off gate holds its level before
       every edge (0.98 to 1.49 V over the corners), and the gates cross at 0.190 V or below on
       the extracted core (0.155 V at slow_cold, against the 0.15 V that R3 asks there, with the
       cascode keeping 0.47 V of VSD through the carry; CI run of cb35118).
     - The step rows in CI (off_gate_v and gate_cross_v printed) and the powerdown row. Posvid10
       uses the same cell in its unary positions and the same driver in its binary cell, whose
       step and powerdown rows in CI print the same figures (gates crossing at 0.137 V or below and the off gate at 0.99 V or more before each edge in
       the CI run of f26e7c0).
   * - R39
     - The 240 pF wake budget holds for a small master, not for the 275-unit one (about 362 pF and
       as much area as the array), and a keeper that holds VBP in power-down needs a current while
       IREF is clamped.
     - Minor (area and consistency)
     - posvid10_bias takes the larger master: 280 units of 8/16 and a x28 mirror, about 365 pF on
       VBP and 37,900 um² of gate, some 75,000 um² when drawn at the array's pitch (estimate). Its
       keeper takes 0.25 uA from the reference itself, which keeps flowing in power-down and is cut
       from the mirror there, so IREF now sits near 0.6 to 0.7 V in power-down in place of VSS
       (doc/posvid10_bias.rst). The array's lvt cascodes then leak in power-down (R30).
     - ``make posvid10-bias-wake`` (power-down and active current of the bias, 0.23 to 0.27 uA and
       0.34 mA, first bias) and the powerdown_current row of signoff/posvid10.toml. The array's
       cascodes are now lvt 2/4 and leak 2.7 nA each at fast_hot in place of 39.6, and the row is
       met (0.693 uA at worst in the CI run of f26e7c0; design note on Posvid10's array leakage in
       power-down).
   * - R40
     - The full scale moved 10.1 %/V with VDDA at tt (12.7 at slow_cold, 7.8 at fast_hot), because
       the x8 sink's drain is VBP, which follows VDDA.
     - Major for a rail reference
     - A wide-swing cascoded mirror with its own gate drive (design note on the bias's supply
       sensitivity): 0.32, 0.59 and 0.22 %/V on the extracted core, not met at tt and slow_cold,
       so the row stays in signoff/pending. A gain-boosted version met it but made every point of
       the static sweep fall back to gmin stepping, and was taken out.
     - The supply_sensitivity row (benches/supply.spice) at every corner in CI, listed as open;
       ``make bias-supply`` and ``make bias-startup``.
   * - R41
     - The sink alone moves 10.1 %/V; the rest of the core gives 0.02 to 0.04 %/V.
     - Medium (misdirected the fix)
     - The fix is on the sink alone. With an ideal sink the rest gives at most 0.046 %/V.
     - ``make bias-supply`` prints the array current's slope at every corner.
   * - R42
     - A low-voltage cascode meets 0.3 %/V at fast_hot only when large; fast_hot binds.
     - Major
     - With its own gate drive the cascode runs the sinks at 6.6 Ut at fast_hot, 0.18 %/V endpoint
       there. slow_cold now binds (0.60 %/V at the steepest step); passive cascodes of every size
       tried left it at 0.47 %/V or more.
     - ``make bias-supply`` at every corner; the supply_sensitivity row.
   * - R43
     - With the cascode's gates on the IREF node, the 80/4 size slowed that node to 1.25 us and the
       wake missed by 4.4 LSB.
     - Major
     - The cascode gates sit on VCN, fed by 10 uA of its own. VBP settles within 65 uV by 0.49 us
       at slow_cold, as before.
     - The wake and held_at_zero rows at every corner in CI.
   * - R44
     - A resistor that sets the sink's VDS moves the wrong way across corners.
     - Medium
     - The sinks' VDS comes from the VCN diode's near-PTAT step over the cascodes' VGS: 0.165 V at
       slow_cold, 0.226 V at fast_hot.
     - ``make bias-supply`` prints the sink stack's VDS and Vdsat at every corner.
   * - R45
     - The endpoint slope hides the worst local slope at low supply.
     - Medium
     - The row's figure is the larger of the endpoint slope and the steepest 60 mV step, over the
       full scale at the corner's own VDDA, with VDDD at the corner's value.
     - The supply_sensitivity row; tests/test_measure.py tests the measurement.
   * - R46
     - At ff, 1.62 V, 125 C, resistors high, the off switch's drain was forward biased into its
       well on CS: INL 0.83, DNL 0.72 LSB.
     - Blocks inl, dnl
     - The pair's body is on VDDA.
     - crossing_fast_hot_low_res_high_inl and _dnl in CI.
