"""Spectrum of the model: a coherent tone near 1 MHz at 10 MS/s, with the cell currents of a one-hot run.

Run by signoff as a command bench, from the project's root, with the SIGNOFF_* variables set.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy

from . import linearity, measure, rtl_table, tool

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/posvid_model.sv", "benches/model/posvid_parameter_file.sv", "benches/model/posvid_spectrum_tb.sv",
           "rtl/posvid_logic.sv")

RATE = 10e6
POINTS = 4096
CYCLES = 409
NEXT_STAGE = 2e-12
SAMPLE = re.compile(r"posvid_spectrum (\d+) (\S+)")
WIRE = re.compile(r"^cw_iout\s+IOUT\s+VSS\s+(\S+)", re.M | re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def tone_codes(points=POINTS, cycles=CYCLES):
    """Full-scale sine codes, 0 to 255, of a coherent tone of the given cycles in the record."""
    phase = 2 * numpy.pi * cycles * numpy.arange(points) / points
    return numpy.rint(127.5 + 127.5 * numpy.sin(phase)).astype(int)


def wire_capacitance(netlist=ROOT / "spice" / "posvid_dac.spice"):
    """The estimated wire load on IOUT in posvid_dac, in farads."""
    match = WIRE.search(Path(netlist).read_text())
    if not match:
        raise measure.MeasurementError(f"{netlist} has no wire load cw_iout on IOUT")
    value = match.group(1).lower()
    scale = SUFFIXES.get(value[-1], 1.0)
    try:
        return float(value[:-1] if value[-1] in SUFFIXES else value) * scale
    except ValueError as error:
        raise measure.MeasurementError(f"the wire load on IOUT, {value!r}, is not a value") from error


def read_record(text, points=POINTS):
    """IOUT samples in order from the spectrum bench's output; a missing, repeated or non-finite one fails."""
    found, ended = {}, False
    for line in text.splitlines():
        if not line.startswith("posvid_spectrum"):
            continue
        if ended:
            raise measure.MeasurementError(f"line after the end of the record: {line!r}")
        if line == "posvid_spectrum end":
            ended = True
            continue
        match = SAMPLE.fullmatch(line)
        if not match:
            raise measure.MeasurementError(f"garbled line in the record: {line!r}")
        index, value = int(match.group(1)), float(match.group(2))
        if index >= points or index in found:
            raise measure.MeasurementError(f"sample {index} is out of range or repeated")
        if not math.isfinite(value):
            raise measure.MeasurementError(f"sample {index} is {value}")
        found[index] = value
    if not ended:
        raise measure.MeasurementError("the record has no end line")
    if missing := [index for index in range(points) if index not in found]:
        raise measure.MeasurementError(f"{len(missing)} samples are missing, the first {missing[0]}")
    return numpy.array([found[index] for index in range(points)])


def sfdr(samples, cycles):
    """Spurious-free dynamic range in dBc of a coherent record, and the bin of its largest spur.

    The tone must fall exactly in bin 'cycles' and be the largest; no window is applied. Every other bin
    from 1 to half the record counts as a spur, with the Nyquist bin taken at its single-sided amplitude.
    """
    samples = measure._finite(samples, "the record")
    points = samples.size
    if points < 16 or points % 2:
        raise measure.MeasurementError("the record must hold an even number of at least 16 samples")
    if cycles != int(cycles) or not 0 < cycles < points // 2:
        raise measure.MeasurementError(f"the tone's {cycles} cycles must be a whole number below half the record")
    amplitude = 2 * numpy.abs(numpy.fft.rfft(samples)) / points
    amplitude[-1] /= 2
    amplitude[0] = 0
    if int(numpy.argmax(amplitude)) != cycles:
        raise measure.MeasurementError(f"the largest bin is {int(numpy.argmax(amplitude))}, not the tone's {cycles}")
    tone = amplitude[cycles]
    amplitude[cycles] = 0
    spur = int(numpy.argmax(amplitude))
    if amplitude[spur] == 0:
        raise measure.MeasurementError("the record has no spur at all, so it is not a DAC's output")
    return float(20 * numpy.log10(tone / amplitude[spur])), spur


def play(parameter_file, codes, capacitance, folder):
    """Run the tone through the model with Icarus and return the IOUT record."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.hex").write_text("".join(f"{code:02x}\n" for code in codes))
    build = ["iverilog", "-g2012", "-o", "posvid_spectrum.vvp", *(str(ROOT / name) for name in SOURCES)]
    run = ["vvp", "-n", "posvid_spectrum.vvp", f"+parameters={Path(parameter_file).resolve()}", "+codes=codes.hex",
           f"+points={len(codes)}", f"+capacitance={capacitance:.6e}"]
    tool.run(build, folder, measure.MeasurementError)
    output = tool.run(run, folder, measure.MeasurementError)
    (folder / "posvid_spectrum.log").write_text(output)
    return read_record(output, len(codes))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = rtl_table.cell_table(ROOT)
    try:
        netlist = linearity.dc_netlist(folder, os.environ["SIGNOFF_NETLIST"])
        text = linearity.deck(os.environ["SIGNOFF_HEADER"], netlist, table, float(os.environ["SIGNOFF_VDDD"]),
                              codes=False)
    except measure.MeasurementError as error:
        sys.exit(f"spectrum: {error}")
    linearity.simulate(folder, text, ["onehot.dat", "output.dat"], name="onehot.sp")

    title = f"{os.environ.get('SIGNOFF_CORNER', 'corner not set')}, seed {os.environ.get('SIGNOFF_SEED', 'not set')}"
    try:
        path, parameters = linearity.model_parameters(folder, title)
        capacitance = NEXT_STAGE + wire_capacitance()
        samples = play(path, tone_codes(), capacitance, folder / "model")
        dbc, spur = sfdr(samples, CYCLES)
    except measure.MeasurementError as error:
        sys.exit(f"spectrum: {error}")
    print(f"sfdr_dbc = {dbc:.2f}")
    print(f"spur_khz = {spur * RATE / POINTS / 1e3:.1f}")
    print(f"tone_khz = {CYCLES * RATE / POINTS / 1e3:.3f}")
    print(f"points = {POINTS}")
    print(f"output_pole_ns = {parameters.load_iout * capacitance * 1e9:.2f}")


if __name__ == "__main__":
    main()
