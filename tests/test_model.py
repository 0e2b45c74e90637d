"""Tests of the real-number model's arithmetic, its parameters and the study's sequence tables."""

import subprocess
from pathlib import Path

import numpy
import pytest

from posvid import measure, model, study
from posvid.rtl_table import cell_table

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "model_parameters_tt.txt"
UNIT = 1e-6
LOAD = 2350.0
CODES = numpy.arange(256)


@pytest.fixture(scope="module")
def table():
    return cell_table()


def ideal(unit_conductance=0.0, leak=lambda level: 0.0):
    """Exact cells on equal loads, with a leakage table sampled from a function of the level every 0.1 V."""
    voltages = [0.1 * k for k in range(model.LEAK_POINTS)]
    return model.Parameters([units * UNIT for units in model.UNITS], [0.0] * model.CELLS, unit_conductance,
                            LOAD, LOAD, voltages, [leak(level) for level in voltages])


def levels(folder, parameters, **options):
    folder.mkdir(exist_ok=True)
    path = folder / "parameters.txt"
    model.write_parameters(path, parameters, "test")
    return model.run(path, folder / "run", **options)


# Model arithmetic

def test_ideal_cells_give_zero_inl(tmp_path):
    iout, ioutb = levels(tmp_path, ideal())
    result = measure.linearity(iout)
    assert result["inl_lsb"] < 1e-9
    assert result["dnl_lsb"] < 1e-9
    assert result["lsb"] == pytest.approx(UNIT * LOAD, rel=1e-12)
    assert iout + ioutb == pytest.approx(numpy.full(256, 255 * UNIT * LOAD), rel=1e-12)


def test_output_conductance_bows_the_curve_upwards(tmp_path):
    # Every cell's one-hot level is 0 V, so k units give R k I / (1 + R k g), concave above the endpoint line.
    conductance = 0.01 / (LOAD * 255)
    iout, _ = levels(tmp_path, ideal(conductance))
    expected = LOAD * CODES * UNIT / (1 + LOAD * CODES * conductance)
    assert iout == pytest.approx(expected, rel=1e-9)
    result = measure.linearity(iout)
    assert result["inl_signed"] == pytest.approx(measure.linearity(expected)["inl_signed"], rel=1e-6)
    assert 0.6 < result["inl_signed"] < 0.65


def test_constant_leakage_moves_65_switches_worth_at_code_0(tmp_path):
    leakage = 2e-9
    iout, ioutb = levels(tmp_path, ideal(leak=lambda level: leakage))
    assert iout[0] == pytest.approx(65 * leakage * LOAD, rel=1e-12)
    assert iout + ioutb == pytest.approx(numpy.full(256, 255 * UNIT * LOAD), rel=1e-12)


def test_rising_leakage_bends_the_curve_into_an_s(tmp_path, table):
    # With g = 0 the outputs sit at R k I and R (255 - k) I. IOUT gains the leakage of the cells on IOUTB
    # and loses that of its own, and the two cancel at mid-scale. A leakage linear in the level leaves
    # the curve nearly straight, but a convex one (zero up to 0.3 V here) pulls the lower half below the
    # endpoint line and lifts the upper half above it, an S rather than a bow.
    def convex(level):
        return 20e-9 * max(0.0, level - 0.3)

    def moved(code):
        count = sum(table[code])
        return (model.CELLS - count) * convex(LOAD * (255 - code) * UNIT) - count * convex(LOAD * code * UNIT)

    iout, _ = levels(tmp_path, ideal(leak=convex))
    result = measure.linearity(iout)
    for code in (64, 192):
        expected = 255 * (code * UNIT + moved(code) - moved(0)) / (255 * UNIT + moved(255) - moved(0)) - code
        assert result["inl"][code] == pytest.approx(expected, rel=1e-6)
    assert result["inl"][64] < -0.04
    assert result["inl"][192] > 0.04


def conventional_wiring(table):
    return study.wiring(study.sequences(table)["1d_conventional"], study.ours(table))


@pytest.mark.parametrize("gradient", [1e-3, -1e-3])
def test_graded_term_gives_its_inl_and_sign(tmp_path, table, gradient):
    # The one-dimensional conventional sequence fills row 0 (3.5 pitches below the centre) first. After
    # four rows (code 128) the units carry 32 x 4 x gradient x (-3.5 - 2.5 - 1.5 - 0.5) = -256 gradient
    # LSB, and full scale is 255 - 3.5 gradient, since the LSB cells sit at row 7.
    iout, _ = levels(tmp_path, ideal(), wiring=conventional_wiring(table), graded_row=gradient)
    result = measure.linearity(iout)
    expected = (128 - 256 * gradient) * 255 / (255 - 3.5 * gradient) - 128
    assert result["inl"][128] == pytest.approx(expected, rel=1e-6)
    assert result["inl_code"] == 128
    assert numpy.sign(result["inl_signed"]) == -numpy.sign(gradient)


@pytest.mark.parametrize("curvature", [1e-3, -1e-3])
def test_symmetrical_term_gives_its_inl_and_sign(tmp_path, table, curvature):
    # Rows 0 and 1 (code 64) sum 8 (12.25 + 6.25) + 2 x 42 - 16 x 10.5 = 64 of row^2 + column^2 - 10.5,
    # and the whole array less the LSB position -14, with the LSB cells' 3 units at +14.
    iout, _ = levels(tmp_path, ideal(), wiring=conventional_wiring(table), symmetrical=curvature)
    result = measure.linearity(iout)
    expected = (64 + 4 * 64 * curvature) * 255 / (255 - 4 * 14 * curvature + 3 * 14 * curvature) - 64
    assert result["inl"][64] == pytest.approx(expected, rel=1e-6)
    assert numpy.sign(result["inl"][64]) == numpy.sign(curvature)


def test_graded_term_is_cancelled_by_our_sequence(tmp_path, table):
    # Only the cells whose point-symmetric partner is still off keep their error: 0.041 LSB against 0.254.
    conventional, _ = levels(tmp_path / "conventional", ideal(), wiring=conventional_wiring(table), graded_row=1e-3)
    ours, _ = levels(tmp_path / "ours", ideal(), graded_row=1e-3)
    assert measure.linearity(ours)["inl_lsb"] < 0.2 * measure.linearity(conventional)["inl_lsb"]


def test_model_follows_its_equation(tmp_path, table):
    # A sample's parameters from the linearity bench, against the equation written out here.
    parameters = model.read_parameters(GOOD)
    iout, ioutb = model.run(GOOD, tmp_path)
    on = numpy.array(table, dtype=float)
    conductance = numpy.array(model.UNITS) * parameters.unit_conductance
    given = numpy.array(parameters.cell_current) + conductance * numpy.array(parameters.cell_voltage)
    outputs = [(on, parameters.load_iout), (1 - on, parameters.load_ioutb)]

    def settle(leaked):
        return [load * (cells @ given + leaked * sign) / (1 + load * (cells @ conductance))
                for (cells, load), sign in zip(outputs, (1, -1))]

    def leak(level):
        return numpy.interp(level, parameters.leak_voltage, parameters.leak_current)

    level_iout, level_ioutb = settle(0.0)
    count = on.sum(axis=1)
    expected = settle((model.CELLS - count) * leak(level_ioutb) - count * leak(level_iout))
    assert iout == pytest.approx(expected[0], rel=1e-10)
    assert ioutb == pytest.approx(expected[1], rel=1e-10)


# Parameters from the one-hot sweep and the output characteristic

# Leakage of one off switch at each point of the output characteristic, largest at the highest IOUT
LEAKS = [3e-9 * 0.7 ** point + 1e-11 * point for point in range(model.LEAK_POINTS)]


def characteristic(conductance, total=255e-6, load=2340.0):
    """Every cell on IOUT, giving total - 255 conductance V less 65 off switches' leakage into IOUTB, while a
    sink draws 0 to 225 uA."""
    sink = numpy.arange(0, 250e-6, 25e-6)
    leaked = model.CELLS * numpy.array(LEAKS)
    voltage = load * (total - sink - leaked) / (1 + load * 255 * conductance)
    return {model.SINK: list(sink), model.IOUT: list(voltage), model.LOAD_IOUT: list(voltage / load),
            model.LOAD_IOUTB: list(leaked)}


def onehot(currents, output, load_iout=2340.0, load_ioutb=2345.0):
    """A one-hot table: row -1 with every cell on IOUTB, then each cell alone on IOUT, with the leakage of the
    output characteristic's table, settled until the levels and the leakage agree."""
    voltages = output[model.IOUT][::-1]
    currents = numpy.array(currents)
    on = numpy.vstack([numpy.zeros(model.CELLS), numpy.eye(model.CELLS)])
    iout_current, ioutb_current = on @ currents, (1 - on) @ currents
    count = on.sum(axis=1)
    leaked = numpy.zeros(len(on))
    for _ in range(5):
        iout, ioutb = load_iout * (iout_current + leaked), load_ioutb * (ioutb_current - leaked)
        leaked = ((model.CELLS - count) * numpy.interp(ioutb, voltages, LEAKS[::-1])
                  - count * numpy.interp(iout, voltages, LEAKS[::-1]))
    return {
        model.SELECT: list(range(-1, model.CELLS)),
        model.IOUT: list(iout),
        model.IOUTB: list(ioutb),
        model.LOAD_IOUT: list(iout / load_iout),
        model.LOAD_IOUTB: list(ioutb / load_ioutb),
    }


@pytest.mark.parametrize("conductance", [1e-10, -3e-11])
def test_extraction_recovers_the_parameters(conductance):
    currents = [units * UNIT * (1 + 0.01 * ((q * 7) % 5 - 2)) for q, units in enumerate(model.UNITS)]
    output = characteristic(conductance)
    columns = onehot(currents, output)
    parameters = model.extract(columns, output)
    assert parameters.cell_current == pytest.approx(currents, rel=1e-9)
    assert parameters.unit_conductance == pytest.approx(conductance, rel=1e-6)
    assert parameters.load_iout == pytest.approx(2340.0, rel=1e-12)
    assert parameters.load_ioutb == pytest.approx(2345.0, rel=1e-12)
    assert parameters.leak_voltage == pytest.approx(output[model.IOUT][::-1], rel=1e-12)
    assert parameters.leak_current == pytest.approx(LEAKS[::-1], rel=1e-12)
    assert parameters.cell_voltage[5] == columns[model.IOUT][6]


def flawed_tables(flaw):
    output = characteristic(1e-10)
    columns = onehot([0.0 if q == 19 and flaw == "dead cell" else units * UNIT for q, units in enumerate(model.UNITS)],
                     output)
    if flaw == "missing row":
        for values in columns.values():
            del values[10]
    elif flaw == "nan":
        columns[model.IOUT][3] = float("nan")
    elif flaw == "nonlinear load":
        columns[model.IOUT][40] *= 1.01
    elif flaw == "missing column":
        del columns[model.LOAD_IOUTB]
    elif flaw == "no leakage column":
        del output[model.LOAD_IOUTB]
    elif flaw == "short characteristic":
        output = {name: values[:2] for name, values in output.items()}
    elif flaw == "inf in characteristic":
        output[model.LOAD_IOUT][4] = float("inf")
    return columns, output


@pytest.mark.parametrize("flaw, message", [
    ("missing row", "step from -1"),
    ("nan", "not finite"),
    ("dead cell", "cell 19 gives no current"),
    ("nonlinear load", "not linear"),
    ("missing column", "lacks"),
    ("no leakage column", "lacks"),
    ("short characteristic", "10 points"),
    ("inf in characteristic", "not finite"),
])
def test_flawed_tables_fail(flaw, message):
    with pytest.raises(model.ModelError, match=message):
        model.extract(*flawed_tables(flaw))


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(GOOD)
    model.write_parameters(tmp_path / "again.txt", parameters, "again")
    assert model.read_parameters(tmp_path / "again.txt") == parameters
    assert len(parameters.cell_current) == model.CELLS


def edited(tmp_path, flaw):
    lines = GOOD.read_text().splitlines()
    problem, _, key = flaw.partition(" ")
    start = {"cell": "cell 17 ", "leak": "leak 4 "}.get(key)
    if flaw == "no end":
        lines.remove("end")
    elif problem == "missing" and start:
        lines = [line for line in lines if not line.startswith(start)]
    elif problem == "repeated":
        lines.insert(-1, next(line for line in lines if line.startswith(start)))
    elif problem == "garbled":
        lines = [line.replace(start, start + "x") for line in lines]
    elif flaw == "trailing garbage":
        lines = [line + "x" if line.startswith("cell 17 ") else line for line in lines]
    elif flaw == "nan":
        lines = [line.rsplit(" ", 1)[0] + " nan" if line.startswith("leak 2 ") else line for line in lines]
    elif flaw == "leak out of order":
        third, fourth = (lines.index(next(line for line in lines if line.startswith(f"leak {k} "))) for k in (3, 4))
        lines[third], lines[fourth] = (lines[fourth].replace("leak 4 ", "leak 3 "),
                                       lines[third].replace("leak 3 ", "leak 4 "))
    elif flaw == "unknown key":
        lines.insert(2, "load 1.0")
    elif flaw == "extra word":
        lines = [line + " 1.0" if line.startswith("cell 3 ") else line for line in lines]
    elif flaw == "missing scalar":
        lines = [line for line in lines if not line.startswith("unit_conductance")]
    elif flaw == "zero load":
        lines = ["load_iout 0" if line.startswith("load_iout ") else line for line in lines]
    elif flaw == "after end":
        lines.append("cell 3 1e-6 1e-3")
    path = tmp_path / "flawed.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


LEAK_FLAWS = ["missing leak", "repeated leak", "garbled leak", "leak out of order"]
FLAWS = ["no end", "missing cell", "repeated cell", "garbled cell", "trailing garbage", "nan", "unknown key",
         "extra word", "missing scalar", "zero load", "after end", *LEAK_FLAWS]


@pytest.mark.parametrize("flaw", FLAWS)
def test_flawed_parameter_file_fails(tmp_path, flaw):
    with pytest.raises(model.ModelError):
        model.read_parameters(edited(tmp_path, flaw))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not written"):
        model.run(tmp_path / "none.txt", tmp_path)


# The bench's own reader must stop too, for a file that reaches it without posvid/model.py.
@pytest.mark.parametrize("flaw", ["no end", "missing cell", "repeated cell", "garbled cell", "unknown key",
                                  "extra word", "missing scalar", "zero load", "after end", "no file", *LEAK_FLAWS])
def test_model_bench_refuses_a_flawed_file(tmp_path, flaw):
    path = tmp_path / "none.txt" if flaw == "no file" else edited(tmp_path, flaw)
    sources = [str(model.ROOT / name) for name in model.SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", *sources], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "bench.vvp", f"+parameters={path}"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "posvid_parameters" in done.stdout + done.stderr
    assert "posvid_model end" not in done.stdout


def model_output(codes):
    return "\n".join(f"posvid_model {code} {code * 1e-3:.12e} {0.255 - code * 1e-3:.12e}" for code in codes)


def test_model_output_parses():
    iout, ioutb = model.parse_levels(model_output(range(256)) + "\nposvid_model end\n")
    assert iout[200] == pytest.approx(0.2)
    assert ioutb[200] == pytest.approx(0.055)


@pytest.mark.parametrize("text, message", [
    (model_output(range(255)) + "\nposvid_model end", "missing"),
    (model_output(range(256)), "no end line"),
    (model_output(range(256)) + "\nposvid_model 12 x 0.1\nposvid_model end", "garbled"),
    (model_output(range(256)) + "\nposvid_model end\nposvid_model 3 0.1 0.1", "after the end"),
])
def test_flawed_model_output_fails(text, message):
    with pytest.raises(measure.MeasurementError, match=message):
        model.parse_levels(text)


# Sequence tables

@pytest.mark.parametrize("name", list(study.NAMES))
def test_sequence_is_a_permutation_with_64_at_the_lsb_position(table, name):
    ranks = study.sequences(table)[name]
    assert sorted(ranks) == list(range(1, 65))
    assert ranks[8 * 7 + 7] == 64


def test_sequence_definitions(table):
    sequences = study.sequences(table)
    assert sequences["1d_conventional"][8:16] == [15, 13, 11, 9, 10, 12, 14, 16]
    assert sequences["1d_hierarchical"][:8] == [6, 2, 1, 5, 7, 3, 4, 8]
    # The two-dimensional hierarchical sequence fills row 2 first and row 7 last.
    assert sequences["2d_hierarchical"][16:24] == [6, 2, 1, 5, 7, 3, 4, 8]
    assert sequences["2d_hierarchical"][56:64] == [62, 58, 57, 61, 63, 59, 60, 64]


def test_our_sequence_pairs_point_symmetric_cells(table):
    # Ranks 4k+1 and 4k+3, and 4k+2 and 4k+4, sit point-symmetric about the matrix centre.
    place = {rank: divmod(q, 8) for q, rank in enumerate(study.ours(table))}
    for k in range(15):
        for first, second in ((4 * k + 1, 4 * k + 3), (4 * k + 2, 4 * k + 4)):
            assert place[first] == tuple(7 - value for value in place[second]), (first, second)


def test_our_sequence_needs_no_rewiring(table):
    assert study.wiring(study.ours(table), study.ours(table)) == list(range(model.CELLS))


def test_wiring_that_moves_an_lsb_cell_fails():
    with pytest.raises(model.ModelError):
        model.check_wiring(list(range(62)) + [63, 62, 64])


# Study bench output

def fake_bench(folder, lines, status=0):
    """An executable that prints the given lines whatever its arguments, as the study bench would."""
    (folder / "output.txt").write_text("".join(line + "\n" for line in lines))
    script = folder / "bench"
    script.write_text(f"#!/bin/sh\ncat {folder / 'output.txt'}\nexit {status}\n")
    script.chmod(0o755)
    return script


def trial_line(number, levels):
    return f"trial {number} " + numpy.asarray(levels, dtype=">f8").tobytes().hex()


def test_study_reads_the_worst_inl_of_every_trial(tmp_path):
    bowed = CODES + 0.3 * numpy.sin(numpy.pi * CODES / 255)
    lines = [trial_line(0, CODES * 1.0), trial_line(1, bowed), "posvid_study end"]
    worst = study.worst_inl(fake_bench(tmp_path, lines), tmp_path / "wiring.txt", 1, 2, (0.0058, 0, 0))
    assert worst[0] == pytest.approx(0, abs=1e-9)
    assert worst[1] == pytest.approx(0.3 * numpy.sin(numpy.pi * 128 / 255), rel=1e-9)


@pytest.mark.parametrize("lines, status", [
    ([trial_line(0, CODES * 1.0)], 0),
    ([trial_line(0, CODES * 1.0), "posvid_study end"], 1),
    ([trial_line(1, CODES * 1.0), trial_line(0, CODES * 1.0), "posvid_study end"], 0),
    ([trial_line(0, CODES * 1.0)[:-16], trial_line(1, CODES * 1.0), "posvid_study end"], 0),
])
def test_flawed_study_output_fails(tmp_path, lines, status):
    with pytest.raises(model.ModelError):
        study.worst_inl(fake_bench(tmp_path, lines, status), tmp_path / "wiring.txt", 1, 2, (0.0058, 0, 0))


def test_study_statistics():
    worst = numpy.array([0.1] * 90 + [0.5] * 9 + [0.8])
    figures = study.statistics(worst)
    assert figures["mean"] == pytest.approx((9 + 4.5 + 0.8) / 100)
    assert figures[0.7] == pytest.approx(0.99)
    assert figures[0.35] == pytest.approx(0.90)
    assert 0.5 <= figures["p99"] <= 0.8
