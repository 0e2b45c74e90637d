"""Static linearity of the transistor-level DAC and of its model: one ngspice session, every code in one
warm-started sweep, then every cell alone for the model's parameters.

Run by signoff as a command bench, from the project's root, with the SIGNOFF_* variables set:
python3 -m posvid.linearity [VARIANT]. Posvid10 has no model yet, so its run stops after the code sweep.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import measure, model, rtl_table, variant as variants, waveform

ROOT = Path(__file__).resolve().parent.parent
CELLS = 65
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed", re.I)

# ngspice's note at each point where Newton's method fails and gmin stepping takes over
GMIN_FALLBACK = "Starting dynamic gmin stepping"



def off_probes(variant):
    """The cell of rank 1: at full scale its IOUTB switch is off with its gate at the driver's high level."""
    return f"v(xdut.xsw{variant.first_cell}.gb)", f"v(xdut.cs{variant.first_cell})"


# The sweeps step by the variant's sweep_step, and the measurements read the whole steps alone.
# ngspice's DC sweep starts each point from a linear extrapolation of the two before it, so a point
# that follows a change of the drives starts as far beyond the last solution as that change went.
# With half steps each code is held for two points and the drives change between the second and the
# next code, which then starts from the last solution itself; in the one-hot sweep the next cell
# turns on at the half step and the cell before it turns off at the whole step. That cut Posvid's
# fallbacks to gmin stepping, while Posvid10's code sweep, whose 1024 codes each move few cells, took
# longer in half steps (design note on the switch's drain junction).

# Output characteristic: every cell on IOUT while a sink draws 0 to 225 uA of their current away
SINK_STOP = 225e-6
SINK_STEP = 25e-6

# The model's load currents are read on the body resistor inside the kit's res_high_po cell, since
# posvid_dac has no probe. The load's instance names follow its view (schematic or extracted), so
# they are looked up in the netlist that signoff gives the bench.
LOAD_NETS = {model.LOAD_IOUT: "IOUT", model.LOAD_IOUTB: "IOUTB"}
RESISTOR = "sky130_fd_pr__res_high_po"


def load_probes(netlist):
    """{model column: (probe vector, sign)} of the two load resistors in posvid_load of the netlist text. The sign
    makes a current from the output into VSS positive, whichever way round the resistor is connected."""
    match = re.search(r"^\.subckt\s+posvid_load\b(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not match:
        raise measure.MeasurementError("the netlist has no subcircuit posvid_load")
    text = re.sub(r"\n\+", " ", match.group(1))
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 5 or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        cell = names[-1].lower()
        if not cell.startswith(RESISTOR):
            continue
        first, second = names[0].upper(), names[1].upper()
        for column, net in LOAD_NETS.items():
            if {first, second} != {net, "VSS"}:
                continue
            if column in found:
                raise measure.MeasurementError(f"posvid_load has two resistors between {net} and VSS")
            inner = ".x0" if cell != RESISTOR else ""
            found[column] = (f"@r.xdut.xload.{words[0].lower()}{inner}.rbody[i]", 1 if first == net else -1)
    if missing := [net for column, net in LOAD_NETS.items() if column not in found]:
        raise measure.MeasurementError(f"posvid_load has no {RESISTOR} resistor between {', '.join(missing)} and VSS")
    return found


def drive(cell, table, level, cells=CELLS):
    """A behavioural source that gives the cell's drive at each code of the swept code voltage, changing a
    quarter code before the code, and turns the cell on from three quarters before its index in the select
    voltage to three quarters after it, so that it is on alone at its index (select rests at -1, code at 0)."""
    codes = len(table)
    points = [(-1.0, table[0][cell])]
    for code in range(1, codes):
        if table[code][cell] != table[code - 1][cell]:
            points += [(code - 0.26, table[code - 1][cell]), (code - 0.24, table[code][cell])]
    points.append((float(codes), table[codes - 1][cell]))
    pairs = ", ".join(f"{x:g}, {level * bit:g}" for x, bit in points)
    alone = [(-2, 0), (cell - 0.76, 0), (cell - 0.74, 1), (cell + 0.74, 1), (cell + 0.76, 0), (cells + 1, 0)]
    bump = ", ".join(f"{x:g}, {level * bit:g}" for x, bit in alone)
    return f"bd{cell} d{cell} 0 v = pwl(v(code), {pairs}) + pwl(v(select), {bump})"


def shorted_dummy(line):
    """True for a MOS subcircuit instance whose drain, gate and source share one net."""
    words = line.split()
    return (len(words) >= 6 and words[0][0] in "xX" and "fet" in words[5].lower()
            and words[1] == words[2] == words[3])


def for_static_sweep(netlist):
    """The netlist text less its capacitor elements (and their continuation lines), which carry no
    current in a DC analysis, and less its shorted dummies, which carry only junction leakage."""
    kept, dropping = [], False
    for line in netlist.splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = re.match(r"c\S*\s", line, re.I) is not None or shorted_dummy(line)
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def dc_netlist(folder, netlist):
    """A copy of the blocks' netlist for the static sweeps, in the run's folder."""
    path = Path(folder) / "cells_dc.spice"
    path.write_text(for_static_sweep(Path(netlist).read_text()))
    return path


def deck(header, netlist, table, vddd, codes=True, variant=variants.POSVID):
    """The code sweep (unless codes is False), then the one-hot sweep and the output characteristic of the model's
    parameters (Posvid only)."""
    with_model = variant is variants.POSVID
    probes = load_probes(Path(netlist).read_text()) if with_model else {}
    saved = " ".join(probe for probe, _ in probes.values())
    loads = [f"let {column} = {sign} * {probe}" for column, (probe, sign) in probes.items()]
    off_gate, off_source = off_probes(variant)
    drives = len(table[0])
    lines = [
        f"* {variant.title} static linearity" if codes else f"* {variant.title} one-hot cell currents",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/{variant.benches}/macro.spice"',
        "",
        "* At the default reltol of 1e-3 Newton's method stopped up to 0.47 LSB from the solution at single codes.",
        "* At 1e-4 every level agrees with a run at 1e-5 within 0.003 LSB.",
        ".option reltol=1e-4",
        "* A point whose warm start fails goes straight to gmin stepping. A fresh Newton start from the junctions'",
        "* initial voltages rarely converged there, and skipping it cut the code sweep's CPU by a quarter at slow_cold.",
        "* 300 Newton iterations a point in place of 50 took Posvid10's fallbacks at slow_cold from 182 to 69 and",
        "* its CPU from 594 to 485 s, with the same levels within 0.001 LSB; 1000 iterations took longer again.",
        "* Posvid's points that fall back do so at 20, 100 or 300 iterations alike, so it keeps ngspice's 50.",
        f".option noopiter itl2={variant.sweep_iterations}",
        "",
        "* power-down released and READY high, code and one-hot select as swept voltages",
        "vpd pd 0 0",
        f"vready ready 0 {vddd:g}",
        "vcode code 0 0",
        "vselect select 0 -1",
        *(drive(cell, table, vddd, drives) for cell in range(drives)),
        "",
        "* sink on IOUT for the output characteristic, zero until then",
        "isink iout 0 0",
        "",
        f".save v(iout) v(ioutb) {off_gate} {off_source} {saved}".rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* Warm-started sweeps: in HSPICE mode every point would be a new operating point (benches/warm_start.ng)",
        "unset ngbehavior",
        f"source {ROOT}/benches/warm_start.ng",
    ]
    if codes:
        lines += [f"dc vcode 0 {len(table) - 1} {variant.sweep_step:g}", f"wrdata linearity.dat v(iout) {off_gate} {off_source}"]
    if not with_model:
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    lines += [
        f"dc vselect -1 {CELLS - 1} {variant.sweep_step:g}",
        *loads,
        f"wrdata onehot.dat v(iout) v(ioutb) {model.LOAD_IOUT} {model.LOAD_IOUTB}",
        "alter vcode dc = 255",
        f"dc isink 0 {SINK_STOP:g} {SINK_STEP:g}",
        *loads,
        f"wrdata output.dat v(iout) {model.LOAD_IOUT} {model.LOAD_IOUTB}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text, outputs, name="linearity.sp"):
    """Run ngspice on the deck in the folder, log it with its CPU time, and fail on any error."""
    (folder / name).write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "ngspice.log").write_text(done.stdout + done.stderr + f"\nngspice CPU time (seconds) = {cpu:.2f}\n")
    failed = [line for line in done.stdout.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failed:
        sys.exit(f"ngspice failed ({failed[0] if failed else f'exit code {done.returncode}'}); see {folder / 'ngspice.log'}")
    return cpu


def whole_steps(columns):
    """A sweep's rows at whole values of the swept voltage: each code, or each cell alone on IOUT."""
    keep = [abs(value - round(value)) < 1e-6 for value in columns[model.SELECT]]
    return {name: [value for value, kept in zip(values, keep) if kept] for name, values in columns.items()}


def model_parameters(folder, title):
    """Extract the model's parameters from the one-hot sweep and the output characteristic, and write them."""
    tables = [whole_steps(waveform.read_table(folder / "onehot.dat", [model.SELECT, model.IOUT, model.IOUTB,
                                                                      model.LOAD_IOUT, model.LOAD_IOUTB])),
              waveform.read_table(folder / "output.dat", [model.SINK, model.IOUT, model.LOAD_IOUT, model.LOAD_IOUTB])]
    parameters = model.extract(*tables)
    path = folder / "model_parameters.txt"
    model.write_parameters(path, parameters, title)
    return path, parameters


def main(variant):
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = rtl_table.cell_table(ROOT, variant=variant.name)
    try:
        # The extracted blocks' capacitors only slow the sweep down: without them ngspice took 40 % less CPU
        # for the same levels (within 0.0005 LSB, tt sample 1). The shorted dummies carry no current but
        # their junctions', yet with them Newton's warm start failed at every point of a sweep that
        # changed nothing (design note on the linearity sweep's gmin stepping).
        netlist = dc_netlist(folder, os.environ["SIGNOFF_NETLIST"])
        text = deck(os.environ["SIGNOFF_HEADER"], netlist, table, float(os.environ["SIGNOFF_VDDD"]), variant=variant)
    except measure.MeasurementError as error:
        sys.exit(f"linearity: {error}")
    outputs = ["linearity.dat", "onehot.dat", "output.dat"] if variant is variants.POSVID else ["linearity.dat"]
    cpu = simulate(folder, text, outputs)

    off_gate, off_source = off_probes(variant)
    data = whole_steps(waveform.read_table(folder / "linearity.dat", [model.SELECT, "v(iout)", off_gate, off_source]))
    levels = measure.transfer(zip((round(code) for code in data[model.SELECT]), data["v(iout)"]), len(table))
    result = measure.linearity(levels)
    # At code 0 every cell's off switch leaks into IOUT, which is otherwise held at zero.
    zero_lsb = levels[0] / result["lsb"]
    off_gate_margin = data[off_gate][-1] - data[off_source][-1]
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_code = {result['inl_code']}")
    print(f"dnl_code = {result['dnl_code']}")
    print(f"lsb_mv = {result['lsb'] * 1e3:.5f}")
    print(f"nonmonotonic_steps = {len(result['nonmonotonic'])}")
    print(f"zero_lsb = {zero_lsb:.5f}")
    print(f"off_gate_margin_v = {off_gate_margin:.4f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    print(f"gmin_fallbacks = {(folder / 'ngspice.log').read_text().count(GMIN_FALLBACK)}")
    if variant is not variants.POSVID:
        return

    # model from the same sample's cells, graded and symmetrical terms off
    title = f"{os.environ.get('SIGNOFF_CORNER', 'corner not set')}, seed {os.environ.get('SIGNOFF_SEED', 'not set')}"
    try:
        path, parameters = model_parameters(folder, title)
        model_levels, _ = model.run(path, folder / "model")
        model_result = measure.linearity(model_levels)
    except measure.MeasurementError as error:
        sys.exit(f"model: {error}")
    print(f"model_inl_lsb = {model_result['inl_lsb']:.4f}")
    print(f"model_diff_lsb = {abs(model_result['inl_lsb'] - result['inl_lsb']):.4f}")
    print(f"model_inl_code = {model_result['inl_code']}")
    print(f"model_unit_conductance_ps = {parameters.unit_conductance * 1e12:.2f}")
    print(f"model_leak_na = {parameters.leak_current[-1] * 1e9:.4f}")


if __name__ == "__main__":
    if len(sys.argv) > 2 or sys.argv[1:] and sys.argv[1] not in variants.VARIANTS:
        sys.exit(f"usage: python3 -m posvid.linearity [{'|'.join(variants.VARIANTS)}]")
    main(variants.named(sys.argv[1] if len(sys.argv) == 2 else "posvid"))
