"""Static linearity of the transistor-level DAC and of its model: one ngspice session, all 256 codes in one
warm-started sweep, then every cell alone for the model's parameters.

Run by signoff as a command bench, from the project's root, with the SIGNOFF_* variables set.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import measure, model, rtl_table, waveform

ROOT = Path(__file__).resolve().parent.parent
CELLS = 65
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed", re.I)

# Output characteristic: every cell on IOUT while a sink draws 0 to 225 uA of their current away
SINK_STOP = 225e-6
SINK_STEP = 25e-6

# Load currents, read on the body resistor inside the kit's res_high_po cell, since posvid_dac has no probe
LOAD_CURRENTS = {
    model.LOAD_IOUT: "@r.xdut.xload.xrout.x0.rbody[i]",
    model.LOAD_IOUTB: "@r.xdut.xload.xroutb.x0.rbody[i]",
}


def drive(cell, table, level):
    """A behavioural source that gives the cell's drive at each code of the swept code voltage, and turns the
    cell on alone where the select voltage equals its index (select rests at -1, code at 0)."""
    points = [(-1.0, table[0][cell])]
    for code in range(1, 256):
        if table[code][cell] != table[code - 1][cell]:
            points += [(code - 0.51, table[code - 1][cell]), (code - 0.49, table[code][cell])]
    points.append((256.0, table[255][cell]))
    pairs = ", ".join(f"{x:g}, {level * bit:g}" for x, bit in points)
    alone = [(-2, 0), (cell - 0.51, 0), (cell - 0.49, 1), (cell + 0.49, 1), (cell + 0.51, 0), (CELLS + 1, 0)]
    bump = ", ".join(f"{x:g}, {level * bit:g}" for x, bit in alone)
    return f"bd{cell} d{cell} 0 v = pwl(v(code), {pairs}) + pwl(v(select), {bump})"


def deck(header, netlist, table, vddd, codes=True):
    """The code sweep (unless codes is False), then the one-hot sweep and the output characteristic of the model's
    parameters."""
    currents = " ".join(LOAD_CURRENTS.values())
    lines = [
        "* Posvid static linearity" if codes else "* Posvid one-hot cell currents",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/benches/macro.spice"',
        "",
        "* power-down released, code and one-hot select as swept voltages",
        "vpd pd 0 0",
        "vcode code 0 0",
        "vselect select 0 -1",
        *(drive(cell, table, vddd) for cell in range(CELLS)),
        "",
        "* sink on IOUT for the output characteristic, zero until then",
        "isink iout 0 0",
        "",
        f".save v(iout) v(ioutb) {currents}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if codes:
        lines += ["dc vcode 0 255 1", "wrdata linearity.dat v(iout)"]
    lines += [
        f"dc vselect -1 {CELLS - 1} 1",
        f"wrdata onehot.dat v(iout) v(ioutb) {currents}",
        "alter vcode dc = 255",
        f"dc isink 0 {SINK_STOP:g} {SINK_STEP:g}",
        f"wrdata output.dat v(iout) {LOAD_CURRENTS[model.LOAD_IOUT]}",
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


def model_parameters(folder, title):
    """Extract the model's parameters from the one-hot sweep and the output characteristic, and write them."""
    tables = []
    for name, wanted in (("onehot.dat", [model.SELECT, model.IOUT, model.IOUTB, *LOAD_CURRENTS.values()]),
                         ("output.dat", [model.SINK, model.IOUT, LOAD_CURRENTS[model.LOAD_IOUT]])):
        table = waveform.read_table(folder / name, wanted)
        for column, vector in LOAD_CURRENTS.items():
            if vector.lower() in table:
                table[column] = table.pop(vector.lower())
        tables.append(table)
    parameters = model.extract(*tables)
    path = folder / "model_parameters.txt"
    model.write_parameters(path, parameters, title)
    return path, parameters


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = rtl_table.cell_table(ROOT)
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], table, float(os.environ["SIGNOFF_VDDD"]))
    simulate(folder, text, ["linearity.dat", "onehot.dat", "output.dat"])

    data = waveform.read_table(folder / "linearity.dat", ["v-sweep", "v(iout)"])
    levels = measure.transfer(zip((round(code) for code in data["v-sweep"]), data["v(iout)"]))
    result = measure.linearity(levels)
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_code = {result['inl_code']}")
    print(f"dnl_code = {result['dnl_code']}")
    print(f"lsb_mv = {result['lsb'] * 1e3:.5f}")
    print(f"nonmonotonic_steps = {len(result['nonmonotonic'])}")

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


if __name__ == "__main__":
    main()
