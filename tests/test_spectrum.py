"""Tests of the spectrum bench's record, its SFDR measurement and the model's output pole."""

import math
from pathlib import Path

import numpy
import pytest

from posvid import measure, model, spectrum

CASES = Path(__file__).parent / "cases"
POINTS = 4096
CYCLES = 409


def tone(*spurs):
    """Unit tone in bin CYCLES plus spurs given as (bin, dBc)."""
    n = numpy.arange(POINTS)
    record = numpy.sin(2 * numpy.pi * CYCLES * n / POINTS)
    for spur, dbc in spurs:
        record = record + 10 ** (-dbc / 20) * numpy.cos(2 * numpy.pi * spur * n / POINTS + 0.3)
    return record


def test_pure_tone_has_no_spur_to_speak_of():
    dbc, _ = spectrum.sfdr(0.3 + 0.3 * tone(), CYCLES)
    assert dbc > 200


def test_harmonic_at_minus_60_dbc_reads_60():
    dbc, spur = spectrum.sfdr(tone((3 * CYCLES, 60)), CYCLES)
    assert dbc == pytest.approx(60, abs=0.5)
    assert spur == 3 * CYCLES


@pytest.mark.parametrize("second, third", [(60, 66), (66, 60)])
def test_largest_spur_wins_in_both_orders(second, third):
    dbc, spur = spectrum.sfdr(tone((2 * CYCLES, second), (3 * CYCLES, third)), CYCLES)
    assert dbc == pytest.approx(60, abs=0.5)
    assert spur == (2 * CYCLES if second < third else 3 * CYCLES)


def test_spur_at_nyquist_counts_at_its_own_amplitude():
    n = numpy.arange(POINTS)
    record = tone() + 1e-3 * numpy.cos(numpy.pi * n)
    dbc, spur = spectrum.sfdr(record, CYCLES)
    assert dbc == pytest.approx(60, abs=0.5)
    assert spur == POINTS // 2


def test_ideal_eight_bit_codes_are_coherent():
    codes = spectrum.tone_codes()
    assert codes.min() == 0 and codes.max() == 255
    dbc, _ = spectrum.sfdr(codes.astype(float), CYCLES)
    assert 60 < dbc < 80


@pytest.mark.parametrize("flaw", ["nan", "inf", "short", "odd"])
def test_flawed_record_fails(flaw):
    record = tone((3 * CYCLES, 60))
    if flaw == "nan":
        record[100] = math.nan
    elif flaw == "inf":
        record[7] = math.inf
    elif flaw == "short":
        record = record[:10]
    else:
        record = record[:-1]
    with pytest.raises(measure.MeasurementError):
        spectrum.sfdr(record, CYCLES)


def test_tone_in_another_bin_fails():
    with pytest.raises(measure.MeasurementError, match="not the tone"):
        spectrum.sfdr(tone(), 401)


def record_text(values, skip=None, end=True):
    lines = [f"posvid_spectrum {n} {value:.12e}" for n, value in enumerate(values) if n != skip]
    return "\n".join(lines + (["posvid_spectrum end"] if end else [])) + "\n"


def test_record_reads_in_order():
    values = numpy.linspace(0, 0.6, 16)
    text = record_text(values[::-1])
    assert spectrum.read_record(text, 16) == pytest.approx(values[::-1])


@pytest.mark.parametrize("text, message", [
    (record_text(numpy.ones(16), skip=5), "missing, the first 5"),
    (record_text(numpy.ones(16), end=False), "no end line"),
    (record_text(numpy.ones(16)).replace("posvid_spectrum 3 ", "posvid_spectrum 2 "), "repeated"),
    (record_text(numpy.ones(16)).replace("posvid_spectrum 3 1.000000000000e+00", "posvid_spectrum 3 nan"),
     "sample 3 is nan"),
    (record_text(numpy.ones(16)).replace("posvid_spectrum 3 ", "posvid_spectrum three "), "garbled"),
])
def test_flawed_record_text_fails(text, message):
    with pytest.raises(measure.MeasurementError, match=message):
        spectrum.read_record(text, 16)


def test_wire_load_is_read_from_the_netlist(tmp_path):
    assert spectrum.wire_capacitance() == pytest.approx(0.1e-12)
    (tmp_path / "dac.spice").write_text("cw_ioutb IOUTB VSS 0.1p\n")
    with pytest.raises(measure.MeasurementError, match="no wire load"):
        spectrum.wire_capacitance(tmp_path / "dac.spice")


def test_output_pole_of_the_model(tmp_path):
    # Codes 0 and 255 alternate every 100 ns into R C of 47 ns. In the periodic state the output ends a
    # low sample at L = a V / (1 + a), a = exp(-100 ns / tau), and each sample is taken 95 ns after
    # its edge.
    parameters = model.Parameters([units * 1e-6 for units in model.UNITS], [0.0] * model.CELLS, 0.0,
                                  2350.0, 2350.0, [0.1 * k for k in range(model.LEAK_POINTS)],
                                  [0.0] * model.LEAK_POINTS)
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, parameters, "test")
    capacitance = 20e-12
    record = spectrum.play(path, [0, 255] * 16, capacitance, tmp_path / "run")
    tau = 2350.0 * capacitance
    full = 255e-6 * 2350.0
    a = math.exp(-100e-9 / tau)
    start_high = a * full / (1 + a)
    start_low = full / (1 + a)
    seen = math.exp(-95e-9 / tau)
    assert record[1::2] == pytest.approx(full + (start_high - full) * seen, rel=1e-6)
    assert record[0::2] == pytest.approx(start_low * seen, rel=1e-6)
