"""Parameters of the real-number model, taken from the one-hot run, and static runs of the model."""

import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import tool
from .measure import MeasurementError, transfer

ROOT = Path(__file__).resolve().parent.parent
CELLS = 65
CODES = 256
LSB0 = 63
UNITS = [4] * LSB0 + [1, 2]
LEAK_POINTS = 10
SOURCES = ("rtl/posvid_model.sv", "benches/model/posvid_parameter_file.sv", "benches/model/posvid_model_tb.sv",
           "rtl/posvid_logic.sv")
SCALARS = ("unit_conductance", "load_iout", "load_ioutb")
TABLES = {"cell": CELLS, "leak": LEAK_POINTS}
NUMBER = r"([-+]?\d\.\d+e[-+]\d+)"
OUTPUT = re.compile(rf"posvid_model (\d+) {NUMBER} {NUMBER}")

# columns of the one-hot table and of the output characteristic, as linearity.py saves them
SELECT = "v-sweep"
SINK = "i-sweep"
IOUT, IOUTB = "v(iout)", "v(ioutb)"
LOAD_IOUT, LOAD_IOUTB = "i_load_iout", "i_load_ioutb"


class ModelError(MeasurementError):
    """The model's parameters or its run can't give a figure."""


@dataclass
class Parameters:
    cell_current: list
    cell_voltage: list
    unit_conductance: float
    load_iout: float
    load_ioutb: float
    leak_voltage: list
    leak_current: list


# Extraction

def extract(columns, characteristic):
    """Model parameters from the one-hot sweep and the output characteristic.

    The output characteristic has every cell on IOUT while a sink takes part of their current. All 65 off
    switches then leak into IOUTB, so its load current over 65 gives the leakage table against IOUT, and
    the unit conductance is the slope of the cells' whole current (both loads and the sink) against IOUT,
    per unit. The one-hot sweep steps select from -1 (every cell on IOUTB) to 64, each cell alone on IOUT.
    A cell alone gives IOUT its current less its off switch's leakage plus that of the other 64, which
    the table takes back out. Each load is the ratio of its voltage and current, and must be the same at
    every point.
    """
    try:
        select = [float(value) for value in columns[SELECT]]
        rows = list(zip(select, columns[IOUT], columns[IOUTB], columns[LOAD_IOUT], columns[LOAD_IOUTB]))
        sink = list(zip(characteristic[SINK], characteristic[IOUT], characteristic[LOAD_IOUT],
                        characteristic[LOAD_IOUTB]))
    except KeyError as error:
        raise ModelError(f"a table of the model's runs lacks {error}") from error
    if select != [float(point) for point in range(-1, CELLS)]:
        raise ModelError(f"the one-hot table must step from -1 to {CELLS - 1}, one row a cell")
    if any(not math.isfinite(value) for row in rows + sink for value in row):
        raise ModelError("a table of the model's runs holds a value that is not finite")

    voltages = [voltage for _, voltage, _, _ in sink]
    if len(sink) != LEAK_POINTS or max(voltages) - min(voltages) < 0.1:
        raise ModelError(f"the output characteristic needs {LEAK_POINTS} points over 0.1 V of IOUT or more")
    leak_voltage, leak_current = _columns(sorted((voltage, leaked / CELLS) for _, voltage, _, leaked in sink))
    if not _rising(leak_voltage):
        raise ModelError("the output characteristic gives IOUT the same level at two points")
    slope = _slope(voltages, [drawn + current + leaked for drawn, _, current, leaked in sink])

    def leak(level):
        return float(numpy.interp(level, leak_voltage, leak_current))

    cells = rows[1:]
    cell_current = [current + leak(iout) - (CELLS - 1) * leak(ioutb) for _, iout, ioutb, current, _ in cells]
    cell_voltage = [voltage for _, voltage, _, _, _ in cells]
    if min(cell_current) <= 0:
        raise ModelError(f"cell {cell_current.index(min(cell_current))} gives no current into IOUT alone")

    load_iout = _load([(voltage, current) for _, voltage, _, current, _ in cells], "IOUT")
    load_ioutb = _load([(voltage, current) for _, _, voltage, _, current in rows], "IOUTB")
    return Parameters(cell_current, cell_voltage, -slope / sum(UNITS), load_iout, load_ioutb, leak_voltage,
                      leak_current)


def _columns(pairs):
    first, second = zip(*pairs)
    return list(first), list(second)


def _rising(values):
    return all(low < high for low, high in zip(values, values[1:]))


def _slope(x, y):
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    return (sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
            / sum((a - mean_x) ** 2 for a in x))


def _load(points, name):
    ratios = [voltage / current for voltage, current in points if current > 0]
    if len(ratios) != len(points):
        raise ModelError(f"the {name} load carries no current at some one-hot point")
    value = sum(ratios) / len(ratios)
    if max(abs(ratio / value - 1) for ratio in ratios) > 1e-4:
        raise ModelError(f"the {name} load is not linear over the one-hot points, which the model assumes")
    return value


# Parameter file

def write_parameters(path, parameters, title):
    lines = [f"# Posvid model parameters, {title}; written by posvid/model.py"]
    lines += [f"{name} {getattr(parameters, name):.10e}" for name in SCALARS]
    lines += [f"leak {k} {voltage:.10e} {current:.10e}"
              for k, (voltage, current) in enumerate(zip(parameters.leak_voltage, parameters.leak_current))]
    lines += [f"cell {q} {current:.10e} {voltage:.10e}"
              for q, (current, voltage) in enumerate(zip(parameters.cell_current, parameters.cell_voltage))]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters from a file as write_parameters writes it; anything missing, repeated or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    scalars, ended = {}, False
    rows = {key: {} for key in TABLES}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}, line {number}"
        if ended:
            raise ModelError(f"{where} comes after the end line")
        if words == ["end"]:
            ended = True
        elif words[0] in TABLES:
            key = words[0]
            if len(words) != 4:
                raise ModelError(f"{where}: a {key} line takes an index and two values")
            index = _number(words[1], where, whole=True)
            if not 0 <= index < TABLES[key] or index in rows[key]:
                raise ModelError(f"{where}: {key} {index} is out of range or given twice")
            rows[key][index] = (_number(words[2], where), _number(words[3], where))
        elif words[0] in SCALARS:
            if len(words) != 2 or words[0] in scalars:
                raise ModelError(f"{where}: {words[0]} takes one value, once")
            scalars[words[0]] = _number(words[1], where)
        else:
            raise ModelError(f"{where}: unknown key {words[0]!r}")
    if not ended:
        raise ModelError(f"{path} has no end line")
    if missing := [name for name in SCALARS if name not in scalars]:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    for key, size in TABLES.items():
        if missing := [index for index in range(size) if index not in rows[key]]:
            raise ModelError(f"{path} lacks {len(missing)} of its {key} lines, the first {key} {missing[0]}")
    cell_current, cell_voltage = _columns(rows["cell"][q] for q in range(CELLS))
    leak_voltage, leak_current = _columns(rows["leak"][k] for k in range(LEAK_POINTS))
    if not _rising(leak_voltage):
        raise ModelError(f"{path} gives the leak voltages out of order")
    if scalars["load_iout"] <= 0 or scalars["load_ioutb"] <= 0:
        raise ModelError(f"{path} gives a load of zero or below")
    return Parameters(cell_current, cell_voltage, leak_voltage=leak_voltage, leak_current=leak_current, **scalars)


def _number(word, where, whole=False):
    try:
        value = int(word) if whole else float(word)
    except ValueError as error:
        raise ModelError(f"{where}: {word!r} is not a number") from error
    if not math.isfinite(value):
        raise ModelError(f"{where}: {word} is not finite")
    return value


# Static runs

def parse_levels(text):
    """IOUT and IOUTB of every code from the model bench's output, which must run to its end line."""
    iout, ioutb, ended = [], [], False
    for line in text.splitlines():
        if not line.startswith("posvid_model"):
            continue
        if ended:
            raise ModelError(f"line after the end of the model's output: {line!r}")
        if line == "posvid_model end":
            ended = True
            continue
        match = OUTPUT.fullmatch(line)
        if not match:
            raise ModelError(f"garbled line in the model's output: {line!r}")
        code = int(match.group(1))
        iout.append((code, float(match.group(2))))
        ioutb.append((code, float(match.group(3))))
    if not ended:
        raise ModelError("the model's output has no end line")
    return transfer(iout, CODES), transfer(ioutb, CODES)


def run(parameter_file, folder=None, wiring=None, graded_row=0.0, graded_column=0.0, symmetrical=0.0):
    """Build the model bench with Icarus and return IOUT and IOUTB of codes 0 to 255.

    wiring lists the array position that each of the logic's 65 cell outputs drives; None keeps the macro's.
    The parameter file is read here first, so a flawed one fails before the simulator sees it.
    """
    read_parameters(parameter_file)
    with tempfile.TemporaryDirectory(prefix="posvid_model_") as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        arguments = [f"+parameters={Path(parameter_file).resolve()}", f"+graded_row={graded_row:.12e}",
                     f"+graded_column={graded_column:.12e}", f"+symmetrical={symmetrical:.12e}"]
        if wiring is not None:
            check_wiring(wiring)
            (folder / "wiring.txt").write_text("\n".join(str(q) for q in wiring) + "\n")
            arguments.append("+wiring=wiring.txt")
        build = ["iverilog", "-g2012", "-o", "posvid_model.vvp", *(ROOT / name for name in SOURCES)]
        tool.run(build, folder, ModelError)
        output = tool.run(["vvp", "-n", "posvid_model.vvp", *arguments], folder, ModelError)
        (folder / "posvid_model.log").write_text(output)
    return parse_levels(output)


def check_wiring(wiring):
    if sorted(wiring) != list(range(CELLS)) or list(wiring[LSB0:]) != [LSB0, LSB0 + 1]:
        raise ModelError("the wiring must be a permutation of the 65 positions that keeps both LSB cells in place")
