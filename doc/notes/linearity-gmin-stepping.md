# Linearity sweep: gmin stepping at slow_cold remains after the gate hold

## Symptom

A linearity run at slow_cold (`signoff sim signoff/posvid.toml linearity --corner slow_cold`, four
mismatch samples, three runs at a time) still falls back to gmin stepping at many points of the
256-code sweep, and takes 2.1 to 2.5 CPU minutes against our budget of 1.5 minutes.

| Circuit | Points with gmin stepping | CPU a run (min) |
|---|---|---|
| committed, off gates held by leakage | 193 to 204 | 2.5 to 2.6 |
| hold sinks and shared-drain switches | 92 to 115 | 2.1 to 2.5 |

The "committed" row comes from a copy of the committed tree run on the same machine in the same
session.

## Cause

Only part of it is the driver. In DC the off gates used to be set by leakage alone, and the hold
sinks halved the points that need gmin stepping. We then ran codes 0 to 63 at slow_cold by hand on
one sample:

| Switch cells in the hand run | Points with gmin stepping, codes 0 to 63 |
|---|---|
| committed driver | 51 |
| driver with hold sinks | 14 |
| gates driven by ideal sources from D (0.8 V off) | 8 |

So with ideal gates some points still fail, and that part lies outside the driver. Every code
converges without gmin stepping when it is solved on its own from a fresh operating point. It is
the warm start from the previous code that fails. Raising the sweep's iteration limit (`itl2` from
50 to 200) did not change the count in codes 0 to 63, and sweeping from 63 down to 0 gave 10 points
in place of 14.

## Fix

None yet for the part outside the driver. On the extracted array at slow_cold (sample 1 of the CI
run of a9c69de, run again by hand), a larger gmin (1e-11), a looser abstol (1e-10 A) and a looser
vntol (10 uV) each left 111 to 116 points with gmin stepping. Each point that falls back costs about
1.2 CPU seconds over a base near 75 s, so the runs at slow_cold are the longest.

The benches now solve with KLU (`.option klu` in benches/macro.spice, which every bench includes).
On the same run it gave the same INL, DNL and LSB to ten digits in 168 s against 212 s, and the step
and wake benches at tt gave the same figures in 67 to 71 s against 110 to 132 s. No bench runs
`.noise`, which KLU would break. The next step is still to find which nodes fail to converge from
the previous code's solution, in the array and bias, at slow_cold.

## Later trials at tt

On tt sample 1 of the CI run of ffe12ab, the deck was run again by hand, with the code sweep alone
and five runs at once, each with signoff's ngspice start-up file (SPICE_USERINIT_DIR set to the
run's spice folder; without it ngspice leaves HSPICE compatibility off, and the figures are not
comparable).

| Code sweep, tt sample 1 | Points with gmin stepping | CPU (s) |
|---|---|---|
| as committed, codes 0 to 255 in steps of 1 | 63 | 63 |
| steps of 0.5 code (drives at mid-level between codes) | 117 | 112 |
| codes 255 down to 0 | 58 | 69 |
| Sparse 1.3 in place of KLU | 51 | 88 |
| `.option pivrel=0.1` | 57 | 59 |
| whole deck with `.option rshunt=1e12` / `1e10` (66 without) | 52 / 53 | 73 / 68 |

None of these removes the fallback. The whole deck gives 66 points, all of them in the code sweep:
the one-hot sweep and the output characteristic converge at every point. Split into 255 two-point
sweeps (code k - 1, then k), 79 of them fell back at least once, at codes spread evenly over the
four steps of the LSB cycle (16, 25, 18 and 20 by code mod 4). The first point of each short sweep
is solved from scratch, so this run does not separate a fresh solution from a warm start, and it
does not confirm the finding above that every code converges when solved on its own.

The same whole deck took 70 CPU seconds by hand against 132 s in CI, where eight runs share the
machine. The cause is still open; the next step is to print the Newton iterations of one failing
code and find the node whose update does not settle.

## The solver's history, not a node

On tt sample 1 of `signoff sim signoff/posvid.toml linearity --corner tt`, with the array extracted
and the bias, switches and loads as schematics, the deck was cut down by hand and run again with
signoff's start-up file. Each code solved as a fresh operating point (`alter vcode`, then `op`, in
one session) gave these points with gmin stepping:

| Run, tt sample 1 | Operating points | Points with gmin stepping |
|---|---|---|
| warm-started sweep, codes 0 to 255 (as the bench runs it) | 256 | 39 |
| fresh `op` at each code, 0 up to 255 | 256 | 6: ops 28, 58, 89, 119, 149, 179 |
| fresh `op` at each code, 255 down to 0 | 256 | 6: ops 28, 58, 88, 118, 148, 178 |
| fresh `op` at code 100, 62 times | 62 | 0 |
| codes 27, 57, 88, 26 and 28, alone | 5 | 0 |
| fresh `op` at codes 0 to 63, Sparse 1.3 in place of KLU | 64 | 1: op 55 |

The fresh solves fall back at the same places in the session whichever way the codes run, at
codes 27, 57 and 88 going up and 228, 198 and 168 going down, and those codes converge when solved
alone. A circuit that does not change between solves never falls back. So whether a point needs
gmin stepping depends on the solver's history in the session, not on a node or a code of the
circuit. ngspice's DC sweep also starts every point from a linear extrapolation of the two points
before it (its MODEINITPRED predictor), and KLU reuses its pivots between points, so the history
reaches into each solve in two ways. Which of them fails here is not settled by these runs.

We record the fallback as a property of the simulator. Every point that falls back recovers, and the
fresh solves give every level of the warm sweep within 0.5 uV (0.0002 LSB). The bench now prints `ngspice_cpu_s` and
`gmin_fallbacks` with every run, so the CPU time and the count stand in each sign-off run. A loop of
fresh operating points is no faster (107 s against 114 s here, with three other runs at once), so
the sweep stays warm-started.

## The extracted capacitors

With every block drawn, the sweep's netlist holds about a thousand extracted capacitors. They carry
no current in a DC analysis, but ngspice still stamps them into the matrix. On tt sample 1 with the
whole core extracted, the code sweep alone (reltol 1e-4) took 185 s with them and 110 s without
them, with 88 and 64 points of gmin stepping, and the levels agreed within 0.0005 LSB. The
linearity and spectrum benches therefore write a copy of the blocks' netlist without capacitors
(cells_dc.spice in the run's folder) for their static sweeps. The route estimates of posvid_dac,
which the harness includes, stay in.

## The shorted dummies

After the switch cell and the bias were repaired, the fallback grew: in CI on commit 3cde428 two
fast_hot samples fell back at all 332 points, and a run took 3.3 to 3.9 CPU minutes at tt and up to
8.8 at slow_cold. On fast_hot sample 1 of that run, a nine-point sweep that changes nothing (code
0 to 0.4) fell back at every point. Putting the bias's schematic in place of its extracted netlist
removed every fallback, and so did removing only the extracted bias's shorted dummies (devices
whose drain, gate and source share one net, 47 of them, among them the array-unit dummies on VDDA
and the cascode rows' end dummies on sink_mid), or only the VDDA ones, or only the three on VSS.
That the cause moves with any of these suggests the matrix's pivoting rather than a device, which
we infer but have not proven. A shorted dummy carries no current but its junctions' leakage (about
0.3 nA at ff and 125 C for the largest, 126 um² on sink_mid, against the sinks' 80 uA), so the
static sweeps now drop them from their copy of the netlist as they drop the capacitors. On the same
sample the first 31 codes then took 12 s with no fallback, against 35 s with 31.

In CI on commit c40cf58, with the dummies dropped, the fast_hot runs fell back at 0 to 18 points
(all 332 before in two samples), tt at 6 to 131 and slow_cold still at 208 to 246, where a run
takes 5 to 6 CPU minutes. What makes slow_cold fall back is not found yet.

## The cause: HSPICE mode solves every point afresh

ngspice reads its compatibility flags from the variable ngbehavior each time it reads a file, and
signoff's start-up file sets `ngbehavior=hsa`, which the kit's models need while they are read. In
HSPICE mode ngspice's DC sweep does not start a point from the one before: it solves every point as
a new operating point from its initial junction voltages, with gmin stepping where Newton's method
fails from there. So the "warm-started" sweep of the notes above was never warm-started, which is
why fresh operating points fell back at the same places as the sweep, and why raising `itl2` (the
sweep's own iteration limit) changed nothing. The review's finding that the fallback count followed
the start-up file (189 points with it, 10 without) has the same cause.

The static sweeps now clear the flags once the netlist is read: their control section unsets
ngbehavior and sources benches/warm_start.ng, a command file that does nothing else, so that ngspice
reads its flags again. The models keep the values that were read in HSPICE mode. On slow_cold
nominal (the run folder of `signoff sim signoff/posvid.toml linearity --corner slow_cold --samples 0`,
run again by hand with its start-up file), codes 0 to 255 alone:

| Code sweep, slow_cold nominal | Points with gmin stepping | Wall time (s) |
|---|---|---|
| HSPICE mode, as before | 136 | 168 |
| flags cleared, each point from the one before | 15 | 49 |

The two sweeps' levels agree within 0.47 uV (0.0002 LSB) at every code.

With the flags cleared, the one-hot sweep fell back at 50 of its 66 points at slow_cold, where it
stepped by one cell, because the predictor that starts each point extrapolates the last change (one
cell off and the next on) into the next point. In half-cell steps, with both drives at mid-level in
between, it fell back at one of 131 points there, and at none at tt. The bench reads only its whole
steps. At tt and 125 C the half steps fell back at 71 points in one hand run, against 8 in whole
steps, but that corner is no sign-off run.

In the whole signoff run of signoff/posvid.toml on the working tree after the change, the linearity
runs took 24 to 38 CPU seconds at fast_hot (0 or 1 fallback), 50 to 74 at tt (0 to 17) and 99 to
147 at slow_cold (42 to 83), against 5 to 6 minutes at slow_cold before. The configuration took
57.2 CPU minutes (budget 60) and signoff/posvid_array.toml 14.5 (budget 25), while the other
helpers' runs shared the machine. The fallback that remains at slow_cold is in the code sweep.

A point whose warm start fails falls back to ngspice's whole operating-point ladder, which first
tries Newton's method afresh from the junctions' initial voltages and only then steps gmin. On the
same slow_cold codes, with CPU time from GNU time and one run at a time of each variant:

| Code sweep, flags cleared | Points with gmin stepping | CPU (s) |
|---|---|---|
| as above | 15 | 47.3 |
| `.option noopiter` (no fresh Newton start) | 27 | 35.9 |
| `.option itl2=200` | 13 | 44.3 |
| `noopiter` and `itl2=200` | 22 | 52.8 |

The levels with `noopiter` agree with the HSPICE-mode sweep within 0.0002 LSB, so the static
sweeps now set it.

## The predictor

With the switch pair's body moved from CS to VDDA (design note on the switch's drain junction) the
fallbacks grew about fivefold at tt. ngspice starts each point of a DC sweep from a linear
extrapolation of the two points before it, and with the step as both of its time steps the last
change is extrapolated in full, so the point after a code that switched cells starts as far past
the last solution as that switch went. The code sweep therefore holds each code for two points and
changes the drives between the second and the next code, and the one-hot sweep turns the next cell
on at its half step and the one before off at the whole step, so that no drive sits at mid-level.
Posvid10's code sweep keeps whole steps, which cost it less. The design note on the switch's drain
junction gives the runs.
