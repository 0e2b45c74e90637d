"""Logic bench of posvid_logic, with the reset test and the PD-release sweep.

Run by signoff as a command bench from the project's root, in $SIGNOFF_DIR (else build/logic/bench,
or --work). With --variant posvid10 it runs the self-checking bench and the reset test on
posvid10_logic's RTL alone.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .rtl_table import VARIANTS

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / VARIANTS["posvid"].rtl
BENCHES = ROOT / "benches" / "logic"
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
WAKE_EDGES = 12
OUTPUT_BITS = VARIANTS["posvid"].cells + 1

# PD is swept 3 ns either side of the edge in 50 ps steps. The synthesised netlist has no buffer
# tree on PD, so its window reaches about 2.2 ns before the edge at the slow corner.
SWEEP_SPAN_PS = 3000
SWEEP_STEP_PS = 50

# Icarus takes each SDF triple's max at the slow corner and its min at the fast one
SWEEP_CORNERS = {"slow": "max", "fast": "min"}

# The kit's timing model of lpflow_bleeder_1 names a pin that the cell lacks and stops Icarus.
# Defining its include guard leaves that one cell out; no netlist of ours uses it.
SKIP_BROKEN_CELL = "-DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V"

FIGURE = re.compile(r"(\w+) = (-?\d+)")
SWEEP_LINE = re.compile(r"(-?\d+) (-?\d+)")


class BenchError(RuntimeError):
    """A simulation could not be built or run, or left output that can't be read."""


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"cell model missing: {path}")
    return [str(path) for path in models]


def run(command, folder, log_name):
    """Run a command in folder, keep its output in log_name there, and return the output."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not run: {error}") from error
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return output


def bench_lines(text, prefix):
    """The lines that start with prefix, without it, up to the end marker, which must be there."""
    lines = []
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        body = line[len(prefix) + 1:].strip()
        if body == "end":
            return lines
        lines.append(body)
    raise BenchError(f"{prefix}: no end marker, the simulation stopped early")


def parse_figures(text, prefix, names):
    """Integer figures "name = value" that a bench printed under prefix; every one of names must be there."""
    figures = {}
    for body in bench_lines(text, prefix):
        match = FIGURE.fullmatch(body)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{prefix}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{prefix}: no {', '.join(missing)}")
    return figures


def parse_unknown_mask(text, bits=OUTPUT_BITS):
    """Output bits that the reset test found unknown, as a set of indices of {cells, ready}."""
    masks = [body.split()[-1] for body in bench_lines(text, "logic_reset") if body.startswith("unknown_mask ")]
    if len(masks) != 1 or not re.fullmatch(r"[01]{%d}" % bits, masks[0]):
        raise BenchError("logic_reset: no unknown_mask line of %d bits" % bits)
    return {bits - 1 - index for index, bit in enumerate(masks[0]) if bit == "1"}


def parse_sweep(text):
    """Points (offset in ps, READY edge or -1) of the sweep, and the count of outputs seen out of place."""
    points = []
    misplaced = 0
    for body in bench_lines(text, "logic_wake_sweep"):
        if body.startswith("output ") or body.startswith("cells "):
            misplaced += 1
            continue
        match = SWEEP_LINE.fullmatch(body)
        if not match:
            raise BenchError(f"logic_wake_sweep: garbled line {body!r}")
        points.append((int(match.group(1)), int(match.group(2))))
    if not points:
        raise BenchError("logic_wake_sweep: no points")
    return points, misplaced


def judge_sweep(points):
    """Figures of one corner's sweep: READY comes on edge 12, or 13 inside one window just before the
    edge, and never on fewer. Misses count the points that break this, plus one for a split window."""
    points = sorted(points)
    offsets = [offset for offset, _ in points]
    if len(set(offsets)) != len(offsets):
        raise BenchError("sweep offset repeated")
    edges = [count for _, count in points]
    misses = sum(1 for count in edges if count not in (WAKE_EDGES, WAKE_EDGES + 1))
    for end in (0, -1):
        if edges[end] != WAKE_EDGES:
            misses += 1

    # the window's width counts one step for each point in it
    late = [index for index, count in enumerate(edges) if count == WAKE_EDGES + 1]
    window = None
    width = 0
    if late:
        if late != list(range(late[0], late[-1] + 1)):
            misses += 1
        window = (offsets[late[0]], offsets[late[-1]])
        step = min(after - before for before, after in zip(offsets, offsets[1:]))
        width = window[1] - window[0] + step

    return {
        "edges_min": min(edges),
        "edges_max": max(edges),
        "window_ps": window,
        "window_width_ps": width,
        "misses": misses,
    }


def wake_sweep(folder, netlist, sdf_files):
    """Compile and run the sweep on a gate-level netlist at each corner; returns judge_sweep's figures
    for each corner, with the misplaced outputs added to its misses."""
    results = {}
    for corner, pick in SWEEP_CORNERS.items():
        sdf = Path(sdf_files[corner])
        if not sdf.is_file():
            raise BenchError(f"SDF missing: {sdf}")
        run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-T", pick, SKIP_BROKEN_CELL,
             f'-DSDF_FILE="{sdf}"', "-o", f"sweep_{corner}.vvp", BENCHES / "logic_wake_sweep.sv",
             netlist, *cell_models()], folder, f"sweep_{corner}_build.log")
        output = run(["vvp", "-n", f"sweep_{corner}.vvp", f"+span_ps={SWEEP_SPAN_PS}",
                      f"+step_ps={SWEEP_STEP_PS}"], folder, f"sweep_{corner}.log")
        if "SDF ERROR" in output:
            raise BenchError(f"SDF annotation failed, see {folder / f'sweep_{corner}.log'}")
        points, misplaced = parse_sweep(output)
        expected = 2 * SWEEP_SPAN_PS // SWEEP_STEP_PS + 1
        if len(points) != expected:
            raise BenchError(f"sweep at {corner} gave {len(points)} points, not {expected}")
        figures = judge_sweep(points)
        figures["misses"] += misplaced
        results[corner] = figures
    return results


def sweep_figures(results):
    """Printable figures of wake_sweep's results over both corners."""
    lines = [
        ("ready_edges_min", min(result["edges_min"] for result in results.values())),
        ("ready_edges_max", max(result["edges_max"] for result in results.values())),
    ]
    for corner, result in results.items():
        lines.append((f"ready_window_{corner}_ns", result["window_width_ps"] / 1000))
    return lines


def describe_sweep(results, netlist_name):
    for corner, result in results.items():
        window = result["window_ps"]
        where = ("no point" if window is None else
                 f"PD falling {window[0] / 1000:+.2f} to {window[1] / 1000:+.2f} ns from the edge")
        print(f"# PD sweep, {netlist_name} netlist at {corner}: READY on edges {result['edges_min']} to "
              f"{result['edges_max']}, edge 13 for {where}, {result['misses']} misses")


def self_check(folder, variant="posvid"):
    """The self-checking testbench in Verilator and in Icarus: {simulator: figures}."""
    chosen = VARIANTS[variant]
    sources = [BENCHES / "logic_bench.sv", *(ROOT / name for name in chosen.sources)]
    results = {}

    # The bench's delays are never zero; --no-sched-zero-delay says so to Verilator
    verilator = folder / "verilator"
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2", "--top-module",
         "logic_bench", *chosen.sv_options("logic_bench", "verilator"), "-Mdir", verilator / "obj", *sources],
        verilator, "build.log")
    output = run([verilator / "obj" / "Vlogic_bench"], verilator, "run.log")
    results["verilator"] = parse_figures(output, "logic_bench", ["checks", "failures"])

    icarus = folder / "icarus"
    run(["iverilog", "-g2012", *chosen.sv_options("logic_bench"), "-o", "logic_bench.vvp", *sources], icarus,
        "build.log")
    output = run(["vvp", "-n", "logic_bench.vvp"], icarus, "run.log")
    results["icarus"] = parse_figures(output, "logic_bench", ["checks", "failures"])

    for simulator, figures in results.items():
        if figures["checks"] == 0:
            raise BenchError(f"logic_bench in {simulator} made no checks")
    return results


def reset_test(folder, sources, variant="posvid"):
    """Unknown output bits with PD high from power-up, and with PD low (the forbidden case)."""
    chosen = VARIANTS[variant]
    run(["iverilog", "-g2012", SKIP_BROKEN_CELL, *chosen.sv_options("logic_reset"), "-o", "logic_reset.vvp",
         BENCHES / "logic_reset.sv", *sources], folder, "build.log")
    unknown = {}
    for case, arguments in (("pd_high", []), ("pd_low", ["+pd_low"])):
        output = run(["vvp", "-n", "logic_reset.vvp", *arguments], folder, f"{case}.log")
        figures = parse_figures(output, "logic_reset", ["checks"])
        if figures["checks"] == 0:
            raise BenchError(f"logic_reset {case} made no checks")
        unknown[case] = parse_unknown_mask(output, chosen.cells + 1)
    return unknown


def synthesise(folder):
    """The flow's own synthesis and an SDF of each corner; returns the netlist and {corner: SDF}."""
    run([FLOW_SCRIPT, folder, "synth"], folder, "synth.log")
    run([FLOW_SCRIPT, folder, "run", f"RUN_SCRIPT={ROOT / 'flow' / 'synth_sdf.tcl'}"], folder, "sdf.log")
    results = folder / "results" / "sky130hd" / "posvid_logic" / "base"
    netlist = results / "1_2_yosys.v"
    if not netlist.is_file():
        raise BenchError(f"synthesis left no netlist: {netlist}")
    return netlist, {corner: results / f"1_synth_{corner}.sdf" for corner in SWEEP_CORNERS}


def rtl_only(folder, variant):
    """Figures of the self-checking bench and the reset test on a variant's RTL, which is all that
    variant's bench runs; the synthesised netlist and its PD sweep are left out."""
    checks = self_check(folder, variant)
    unknown = reset_test(folder / "reset_rtl", [ROOT / name for name in VARIANTS[variant].sources], variant)
    print(f"# {variant}: RTL only, no synthesised netlist and no PD sweep were run")
    return [
        ("failures", sum(figures["failures"] for figures in checks.values())),
        ("failures_verilator", checks["verilator"]["failures"]),
        ("failures_icarus", checks["icarus"]["failures"]),
        ("checks", checks["verilator"]["checks"]),
        ("reset_unknowns", len(unknown["pd_high"])),
        ("reset_unknowns_rtl", len(unknown["pd_high"])),
        ("reset_unknowns_pd_low", len(unknown["pd_low"])),
        ("reset_unknowns_pd_low_rtl", len(unknown["pd_low"])),
    ]


def whole(folder):
    """Figures of the self-checking bench, the reset test and the PD sweep of Posvid's logic."""
    checks = self_check(folder)
    netlist, sdf_files = synthesise(folder / "synth")
    rtl_unknown = reset_test(folder / "reset_rtl", [RTL])
    netlist_unknown = reset_test(folder / "reset_netlist", [netlist, *cell_models()])
    sweep = wake_sweep(folder / "sweep", netlist, sdf_files)

    sweep_misses = sum(result["misses"] for result in sweep.values())
    failures = sum(figures["failures"] for figures in checks.values()) + sweep_misses
    describe_sweep(sweep, "synthesised")
    return [
        ("failures", failures),
        ("failures_verilator", checks["verilator"]["failures"]),
        ("failures_icarus", checks["icarus"]["failures"]),
        ("checks", checks["verilator"]["checks"]),
        ("sweep_misses", sweep_misses),
        *sweep_figures(sweep),
        ("reset_unknowns", len(rtl_unknown["pd_high"] | netlist_unknown["pd_high"])),
        ("reset_unknowns_rtl", len(rtl_unknown["pd_high"])),
        ("reset_unknowns_netlist", len(netlist_unknown["pd_high"])),
        ("reset_unknowns_pd_low", len(rtl_unknown["pd_low"] | netlist_unknown["pd_low"])),
        ("reset_unknowns_pd_low_rtl", len(rtl_unknown["pd_low"])),
        ("reset_unknowns_pd_low_netlist", len(netlist_unknown["pd_low"])),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, help="work folder, in place of $SIGNOFF_DIR")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="posvid")
    arguments = parser.parse_args(argv)
    folder = arguments.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder = folder.resolve()

    # start each part from an empty folder, so that nothing of an earlier run is read
    parts = ("verilator", "icarus", "synth", "reset_rtl", "reset_netlist", "sweep")
    for part in parts:
        shutil.rmtree(folder / part, ignore_errors=True)

    try:
        if arguments.variant == "posvid":
            figures = whole(folder)
        else:
            figures = rtl_only(folder, arguments.variant)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print("# reset_unknowns_pd_low: PD low from power-up, which the pin table forbids; not a failure")
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
