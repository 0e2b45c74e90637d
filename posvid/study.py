"""INL yield of four switching sequences on the model, with random, graded and symmetrical unit error.

make -f mk/model.mk study runs it and writes doc/sequence_study.rst.
"""

import argparse
import subprocess
import sys
import tempfile
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import measure, rtl_table
from .model import CODES, LSB0, ModelError, check_wiring

ROOT = Path(__file__).resolve().parent.parent

# Sequence definitions, as ranks 1 to 64 by array position 8r + c
ROW_PATTERN = (6, 2, 1, 5, 7, 3, 4, 8)
CONVENTIONAL_PATTERN = (7, 5, 3, 1, 2, 4, 6, 8)
HIERARCHICAL_ROWS = (2, 1, 5, 6, 3, 0, 4, 7)
SIDE = 8

UNIT_ERROR = 0.0058
LIMITS = (0.7, 0.35)
CASES = {
    "random": (UNIT_ERROR, 0.0, 0.0),
    "all three": (UNIT_ERROR, UNIT_ERROR, UNIT_ERROR),
    "graded": (0.0, UNIT_ERROR, 0.0),
    "symmetrical": (0.0, 0.0, UNIT_ERROR),
}
NAMES = {
    "ours": "Ours (RTL), two-dimensional",
    "1d_conventional": "One-dimensional conventional",
    "1d_hierarchical": "One-dimensional hierarchical",
    "2d_hierarchical": "Two-dimensional hierarchical",
}


def ours(table):
    """Ranks of the RTL's sequence: a unary cell's rank is the unary count that first turns it on."""
    ranks = []
    for p in range(LSB0):
        on = [code // 4 for code in range(0, CODES, 4) if table[code][p]]
        if not on:
            raise ModelError(f"the RTL never turns unary cell {p} on")
        ranks.append(on[0])
    return ranks + [SIDE * SIDE]


def sequences(table):
    return {
        "ours": ours(table),
        "1d_conventional": [SIDE * r + CONVENTIONAL_PATTERN[c] for r in range(SIDE) for c in range(SIDE)],
        "1d_hierarchical": [SIDE * r + ROW_PATTERN[c] for r in range(SIDE) for c in range(SIDE)],
        "2d_hierarchical": [SIDE * HIERARCHICAL_ROWS.index(r) + ROW_PATTERN[c]
                            for r in range(SIDE) for c in range(SIDE)],
    }


def wiring(ranks, rtl_ranks):
    """Array position that each of the logic's cell outputs drives, so that the array fills in the order of ranks.

    Output p turns on at the RTL's rank of p, so it must drive the position that holds that rank in the
    wanted sequence. Both LSB cells keep their place.
    """
    position = {rank: q for q, rank in enumerate(ranks)}
    result = [position[rtl_ranks[p]] for p in range(LSB0)] + [LSB0, LSB0 + 1]
    check_wiring(result)
    return result


# Trials

def worst_inl(binary, wiring_file, seed, trials, errors):
    """Worst endpoint INL of every trial, from the study bench's output."""
    random_error, graded_error, symmetrical_error = errors
    command = [str(binary), f"+wiring={wiring_file}", f"+seed={seed}", f"+trials={trials}",
               f"+random={random_error:g}", f"+graded={graded_error:g}", f"+symmetrical={symmetrical_error:g}"]
    worst, ended = [], False
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) as process:
        for line in process.stdout:
            if line.startswith("posvid_study end"):
                ended = True
            elif line.startswith("trial "):
                _, number, words = line.split(" ", 2)
                words = words.strip()
                if int(number) != len(worst) or len(words) != 16 * CODES:
                    raise ModelError(f"garbled trial line {number} from the study bench")
                levels = numpy.frombuffer(bytes.fromhex(words), dtype=">f8")
                worst.append(measure.linearity(levels)["inl_lsb"])
        error = process.stderr.read()
    if process.returncode != 0 or not ended or len(worst) != trials:
        raise ModelError(f"the study bench stopped after {len(worst)} of {trials} trials "
                         f"(exit code {process.returncode}): {error.strip()}")
    return numpy.array(worst)


def statistics(worst):
    return {
        "mean": float(numpy.mean(worst)),
        "p99": float(numpy.percentile(worst, 99)),
        **{limit: float(numpy.mean(worst <= limit)) for limit in LIMITS},
    }


# Document

def table(results, case):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Sequence",
        "     - Mean worst INL (LSB)",
        "     - 99th percentile (LSB)",
        *(f"     - Yield at {limit} LSB" for limit in LIMITS),
    ]
    for name, title in NAMES.items():
        figures = results[(name, case)]
        lines += [f"   * - {title}", f"     - {figures['mean']:.3f}", f"     - {figures['p99']:.3f}"]
        lines += [f"     - {100 * figures[limit]:.2f} %" for limit in LIMITS]
    return lines


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=100, break_on_hyphens=False)


def document(results, command, seed, trials, seconds, jobs):
    best = max(NAMES, key=lambda name: results[(name, "all three")][LIMITS[-1]])
    share = 100 * results[(best, "all three")][LIMITS[-1]]
    unit = 100 * UNIT_ERROR
    lines = [
        "Sequence study",
        "==============",
        "",
        ".. This file is generated by posvid/study.py; edit that script, not this file.",
        "",
        paragraph("""The unary cells of Posvid switch in a two-dimensional sequence, so that graded and symmetrical
            errors across the 8x8 matrix cancel in both directions. This study compares the INL yield of that
            sequence, as the RTL wires it, with three reference sequences. Every trial runs through the
            real-number model (rtl/posvid_model.sv), whose digital half is posvid_logic. A reference sequence
            is applied by wiring the logic's cell outputs to other array positions, so the decoder is the
            RTL's in every case. Every sequence ends with rank 64 at (7,7), the LSB position."""),
        "",
        paragraph(f"""Each trial draws a fresh array. The random error is drawn for each unit with a sigma of
            {unit:.2f} %, and a cell's random error is the sum of its units' (four for a unary cell, so
            {unit / 2:.2f} % of the cell's current). The graded error is a linear gradient in a random
            direction, and the symmetrical error a quadratic about the matrix centre with a random sign and no
            mean. Each is scaled so that its RMS over the 64 positions is {unit:.2f} %, and is taken at each
            cell's centre. The loads are ideal and equal, and the cells have no output conductance. Trial n of
            every sequence and case draws from the same seed, so all sequences see the same arrays."""),
        "",
        paragraph("""The worst INL of a trial is the largest endpoint INL over the 256 codes, as posvid/measure.py
            measures it. The yield is the share of trials whose worst INL is at most the limit, and the 99th
            percentile is interpolated between trials."""),
        "",
        paragraph(f"""With all three errors the highest yield at {LIMITS[-1]} LSB, {share:.2f} %, is that of
            {"our sequence" if best == "ours" else "the " + NAMES[best].lower() + " sequence"}."""),
        "",
        "Random error alone",
        "------------------",
        "",
        *table(results, "random"),
        "",
        "Random, graded and symmetrical error",
        "------------------------------------",
        "",
        *table(results, "all three"),
        "",
        "Graded and symmetrical error alone",
        "----------------------------------",
        "",
        paragraph("""These two cases help to read the one above. The symmetrical error has only its sign drawn,
            so every trial of a sequence gives the same worst INL."""),
        "",
        "Graded error alone:",
        "",
        *table(results, "graded"),
        "",
        "Symmetrical error alone:",
        "",
        *table(results, "symmetrical"),
        "",
        "Run",
        "---",
        "",
        paragraph(f"""Each row is {trials} trials with seed {seed}. ``make -f mk/model.mk study`` made these tables
            with the Verilator build of benches/model/posvid_study_tb.sv that ``make -f mk/model.mk model``
            makes, by running::"""),
        "",
        f"    {command}",
        "",
        f"It took {seconds:.0f} s of wall time with {jobs} runs at once.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--binary", required=True, help="Verilator build of posvid_study_tb")
    parser.add_argument("--trials", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rst", help="write the document here")
    arguments = parser.parse_args()
    if arguments.trials < 100:
        sys.exit("study: at least 100 trials are needed for a 99th percentile")

    start = time.monotonic()
    table_rtl = rtl_table.cell_table(ROOT)
    rtl_ranks = ours(table_rtl)
    results = {}
    with tempfile.TemporaryDirectory(prefix="posvid_study_") as folder, ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {}
        for name, ranks in sequences(table_rtl).items():
            wiring_file = Path(folder) / f"{name}.txt"
            wiring_file.write_text("\n".join(str(q) for q in wiring(ranks, rtl_ranks)) + "\n")
            for case, errors in CASES.items():
                futures[(name, case)] = pool.submit(worst_inl, Path(arguments.binary).resolve(), wiring_file,
                                                    arguments.seed, arguments.trials, errors)
        for key, future in futures.items():
            results[key] = statistics(future.result())
    seconds = time.monotonic() - start

    for case in CASES:
        limits = " and ".join(f"{limit}" for limit in LIMITS)
        print(f"{case}: sequence, mean worst INL, 99th percentile, yield at {limits} LSB")
        for name in NAMES:
            figures = results[(name, case)]
            print(f"  {name:16s} {figures['mean']:.3f} {figures['p99']:.3f} "
                  + " ".join(f"{100 * figures[limit]:.2f} %" for limit in LIMITS))
    print(f"study: {seconds:.0f} s")
    if arguments.rst:
        command = " ".join(["python3 -m posvid.study", *sys.argv[1:]])
        text = document(results, command, arguments.seed, arguments.trials, seconds, arguments.jobs)
        Path(arguments.rst).write_text(text)


if __name__ == "__main__":
    main()
