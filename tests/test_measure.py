import math

import numpy
import pytest

from posvid import measure

CODES = numpy.arange(256)


def points(levels):
    return list(zip(range(len(levels)), levels))


# Static linearity

def test_ideal_ramp_gives_zero():
    result = measure.linearity(measure.transfer(points(2.35e-3 * CODES)))
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb"] == pytest.approx(2.35e-3)
    assert result["nonmonotonic"] == []


def test_offset_and_gain_do_not_count():
    result = measure.linearity(0.1 + 1.7e-3 * CODES)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bow", [0.3, -0.3, 0.6])
def test_bowed_ramp_gives_its_inl(bow):
    # A parabola through both endpoints, whose peak of 'bow' LSB sits between codes 127 and 128.
    levels = 2e-3 * (CODES + 4 * bow * CODES * (255 - CODES) / 255**2)
    result = measure.linearity(levels)
    peak = 4 * bow * 127 * 128 / 255**2
    assert result["inl_signed"] == pytest.approx(peak, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(abs(bow), rel=1e-3)
    assert result["inl_code"] in (127, 128)
    assert result["dnl_lsb"] == pytest.approx(4 * abs(bow) * 254 / 255**2, rel=1e-3)


def test_swapped_codes_are_caught():
    levels = 1e-3 * CODES.astype(float)
    levels[[100, 101]] = levels[[101, 100]]
    result = measure.linearity(levels)
    assert result["nonmonotonic"] == [101]
    assert result["dnl_signed"] == pytest.approx(-2)
    assert result["dnl_code"] == 101
    assert result["inl_lsb"] == pytest.approx(1)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_worst_inl_in_both_orders(first, second):
    levels = CODES.astype(float)
    levels[50] += first
    levels[200] += second
    result = measure.linearity(levels)
    worst, code = (first, 50) if abs(first) > abs(second) else (second, 200)
    assert result["inl_signed"] == pytest.approx(worst)
    assert result["inl_code"] == code


@pytest.mark.parametrize("first, second", [(0.2, -0.35), (-0.35, 0.2)])
def test_worst_dnl_in_both_orders(first, second):
    levels = numpy.concatenate([[0.0], numpy.cumsum(numpy.ones(255))])
    levels[31:] += first   # step into code 31
    levels[180:] += second  # step into code 180
    levels = levels - (first + second) * CODES / 255  # keep the endpoint line where it was
    result = measure.linearity(levels)
    lsb = result["lsb"]
    expected_code = 31 if abs(first) > abs(second) else 180
    assert result["dnl_code"] == expected_code
    assert result["dnl_lsb"] == pytest.approx(max(abs(first), abs(second)) / lsb, rel=0.05)


def test_missing_point_fails():
    data = points(CODES * 1e-3)
    del data[37]
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.transfer(data)


def test_repeated_point_fails():
    data = points(CODES * 1e-3)
    data[37] = (36, 0.036)
    with pytest.raises(measure.MeasurementError, match="twice"):
        measure.transfer(data)


@pytest.mark.parametrize("bad", [(5, "x"), (5, float("nan")), ("five", 0.005), (5.5, 0.005), (300, 0.3), (5,)])
def test_garbled_point_fails(bad):
    data = points(CODES * 1e-3)
    data[5] = bad
    with pytest.raises(measure.MeasurementError):
        measure.transfer(data)


def test_flat_curve_fails():
    with pytest.raises(measure.MeasurementError):
        measure.linearity(numpy.zeros(256))


# Waveforms

def exponential_step(start, tau, low, high, tail=0.0, tail_tau=1.0):
    times = numpy.linspace(0, 1e-6, 20001)
    late = numpy.clip(times - start, 0, None)
    values = numpy.where(times < start, low, high + (low - high) * numpy.exp(-late / tau) + tail * numpy.exp(-late / tail_tau))
    return times, values


@pytest.mark.parametrize("low, high", [(0.30, 0.302), (0.302, 0.30)])
def test_settle_time_of_a_known_step(low, high):
    times, values = exponential_step(100e-9, 5e-9, low, high)
    lsb = abs(high - low)
    settle = measure.settle_time(times, values, 100e-9, 600e-9, values[-1], 0.01 * lsb)
    assert settle == pytest.approx(5e-9 * math.log(100), rel=0.01)


def test_slow_tail_is_caught():
    # A fast 1 LSB step with a 4 LSB tail of 42 ns: 0.5 LSB is reached at 42 ns x ln 8 = 87 ns.
    lsb = 2e-3
    times, values = exponential_step(100e-9, 2e-9, 0.3, 0.3 + lsb, tail=4 * lsb, tail_tau=42e-9)
    final = measure.value_at(times, values, 600e-9)
    settle = measure.settle_time(times, values, 100e-9, 600e-9, final, 0.5 * lsb)
    assert settle == pytest.approx(42e-9 * math.log(8), rel=0.02)
    assert settle > 80e-9


def test_unsettled_hold_fails():
    times, values = exponential_step(100e-9, 400e-9, 0.3, 0.4)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.settle_time(times, values, 100e-9, 1e-6, 0.4, 1e-3)


def test_settle_window_outside_run_fails():
    times, values = exponential_step(100e-9, 5e-9, 0.3, 0.4)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(times, values, 100e-9, 2e-6, 0.4, 1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_area_of_a_triangle(sign):
    times = numpy.array([0, 100e-9, 110e-9, 120e-9, 500e-9])
    level = numpy.array([0.300, 0.300, 0.300 + sign * 0.010, 0.302 if sign > 0 else 0.300, 0.302 if sign > 0 else 0.300])
    low, high = 0.300, 0.302
    area = measure.glitch_area(times, level, 100e-9, 500e-9, low, high)
    # Above the band the tip is 8 mV high over 18 ns (102 to 120 ns), below it 10 mV over 20 ns.
    expected = 0.5 * 0.008 * 18e-9 if sign > 0 else 0.5 * 0.010 * 20e-9
    assert area == pytest.approx(expected, rel=0.02)


def test_glitch_inside_band_is_zero():
    times = numpy.linspace(0, 1e-6, 101)
    values = 0.301 + 0.0005 * numpy.sin(times * 1e7)
    assert measure.glitch_area(times, values, 0, 1e-6, 0.300, 0.302) == 0


def test_edge_count():
    times = numpy.linspace(0, 2e-6, 200001)
    clock = 1.8 * ((times - 50e-9) % 100e-9 < 50e-9) * (times >= 50e-9)
    assert measure.edge_count(times, clock, 100e-9, 1.2515e-6, 0.9) == 12
    assert measure.edge_count(times, clock, 100e-9, 1.2495e-6, 0.9) == 11
    with pytest.raises(measure.MeasurementError):
        measure.edge_count(times, clock, 1e-6, 0.5e-6, 0.9)


def test_crossing_level():
    times = numpy.linspace(0, 10e-9, 1001)
    falling = numpy.clip(1.1 - 1.1 * (times - 2e-9) / 2e-9, 0, 1.1)
    rising = numpy.clip(1.1 * (times - 3e-9) / 4e-9, 0, 1.1)
    # falling = 1.1 (4 ns - t)/2 ns, rising = 1.1 (t - 3 ns)/4 ns: equal at t = 11/3 ns.
    level = measure.crossing_level(times, falling, rising, 0, 10e-9)
    assert level == pytest.approx(1.1 * (11 / 3 - 3) / 4, rel=1e-3)
    assert measure.crossing_level(times, rising, falling, 0, 10e-9) == pytest.approx(level)


def test_waveforms_that_never_cross_fail():
    times = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.crossing_level(times, times * 0 + 1, times * 0, 0, 1e-9)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.value_at([0, 1, 1], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.value_at([0, 1, 2], [0, float("nan"), 2], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.value_at([0, 1, 2], [0, 1, 2], 3)


# Wake error against the run's last value

def wake_run(tau, tail=0.0, tail_tau=1.0):
    """A rise from zero to 0.6 V at 0.1 us over 3 us, as the wake bench's code 255."""
    times = numpy.linspace(0, 3e-6, 30001)
    late = numpy.clip(times - 100e-9, 0, None)
    values = numpy.where(times < 100e-9, 0.0, 0.6 * (1 - numpy.exp(-late / tau)) - tail * numpy.exp(-late / tail_tau))
    return times, values


def test_wake_error_of_a_known_rise():
    # tau of 200 ns: at 1.6 us the error is 0.6 e^-7.5 V, with one LSB 0.6/255 V
    times, values = wake_run(200e-9)
    error = measure.error_at(times, values, 1.6e-6, 255, 0.5e-6, 0.05)
    assert error == pytest.approx(255 * math.exp(-7.5), rel=0.01)


def test_wake_slow_tail_is_caught():
    # A fast rise with a 2 LSB tail of 600 ns: 1.5 us after the rise the tail is 2 e^-2.5 LSB, less
    # the 2 e^-(2.9/0.6) LSB still left at the run's end, which is flat enough to stand as final.
    lsb = 0.6 / 255
    times, values = wake_run(50e-9, tail=2 * lsb, tail_tau=600e-9)
    error = measure.error_at(times, values, 1.6e-6, 255, 0.5e-6, 0.05)
    assert error == pytest.approx(2 * (math.exp(-2.5) - math.exp(-2.9 / 0.6)), rel=0.01)
    assert error > 0.1


def test_wake_run_still_moving_fails():
    # tau of 1 us: the run's last 0.5 us still move by several LSB
    times, values = wake_run(1e-6)
    with pytest.raises(measure.MeasurementError, match="move by more"):
        measure.error_at(times, values, 1.6e-6, 255, 0.5e-6, 0.05)


def test_wake_run_ending_at_zero_fails():
    times = numpy.linspace(0, 3e-6, 301)
    with pytest.raises(measure.MeasurementError, match="no LSB"):
        measure.error_at(times, numpy.zeros(301), 1.6e-6, 255, 0.5e-6, 0.05)


def test_wake_moment_outside_run_fails():
    times, values = wake_run(200e-9)
    with pytest.raises(measure.MeasurementError, match="3.5e-06 s lies outside the run"):
        measure.error_at(times, values, 3.5e-6, 255, 0.5e-6, 0.05)


def test_wake_flatness_window_longer_than_run_fails():
    times, values = wake_run(200e-9)
    with pytest.raises(measure.MeasurementError, match="flatness window"):
        measure.error_at(times, values, 1.6e-6, 255, 4e-6, 0.05)


# Off gate level and held excursion

def gate_pair():
    """GA falls from 1.05 V to 0 at 100 ns and GB rises from 0 to 1.05 V at 101 ns, each in 1 ns."""
    times = numpy.linspace(0, 200e-9, 2001)
    falling = numpy.clip(1.05 * (101e-9 - times) / 1e-9, 0, 1.05)
    rising = numpy.clip(1.05 * (times - 101e-9) / 1e-9, 0, 1.05)
    return times, falling, rising


def test_off_level_takes_the_high_gate_in_both_orders():
    times, falling, rising = gate_pair()
    assert measure.off_level(times, falling, rising, 99e-9) == pytest.approx(1.05)
    assert measure.off_level(times, rising, falling, 99e-9) == pytest.approx(1.05)
    assert measure.off_level(times, falling, rising, 150e-9) == pytest.approx(1.05)
    # Mid-transition both gates are low: 0.525 V on GA at 100.5 ns.
    assert measure.off_level(times, falling, rising, 100.5e-9) == pytest.approx(0.525, rel=1e-3)


def test_off_level_outside_run_or_garbled_fails():
    times, falling, rising = gate_pair()
    with pytest.raises(measure.MeasurementError):
        measure.off_level(times, falling, rising, 300e-9)
    with pytest.raises(measure.MeasurementError):
        measure.off_level(times, falling, rising[:-1], 99e-9)
    rising[5] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.off_level(times, falling, rising, 99e-9)


def bumps(first, second):
    """Two triangular bumps on zero, of peak 'first' V at 300 ns and 'second' V at 600 ns, 20 ns wide."""
    times = numpy.linspace(0, 1e-6, 10001)
    values = first * numpy.clip(1 - abs(times - 300e-9) / 10e-9, 0, None)
    values += second * numpy.clip(1 - abs(times - 600e-9) / 10e-9, 0, None)
    return times, values


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3), (5e-3, -3e-3), (-3e-3, 5e-3)])
def test_excursion_keeps_the_worst_and_its_sign(first, second):
    times, values = bumps(first, second)
    worst, when = measure.excursion(times, values, 100e-9, 900e-9, 0.0)
    expected, moment = (first, 300e-9) if abs(first) > abs(second) else (second, 600e-9)
    assert worst == pytest.approx(expected, rel=1e-6)
    assert when == pytest.approx(moment, abs=0.2e-9)


def test_excursion_is_taken_from_the_level_and_inside_the_window():
    times, values = bumps(4e-3, -6e-3)
    assert measure.excursion(times, values, 100e-9, 500e-9, 0.0)[0] == pytest.approx(4e-3, rel=1e-6)
    # Against a level of 2 mV the second bump departs by 8 mV.
    assert measure.excursion(times, values + 2e-3, 100e-9, 900e-9, 2e-3)[0] == pytest.approx(-6e-3, rel=1e-6)
    # A window that ends on the rising flank of the first bump reads the interpolated end value.
    assert measure.excursion(times, values, 100e-9, 295e-9, 0.0)[0] == pytest.approx(2e-3, rel=1e-6)


def test_excursion_window_outside_run_or_empty_input_fails():
    times, values = bumps(4e-3, -6e-3)
    with pytest.raises(measure.MeasurementError):
        measure.excursion(times, values, 100e-9, 2e-6, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.excursion(times, values, 500e-9, 400e-9, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.excursion([], [], 0, 1e-9, 0.0)
    values[100] = float("inf")
    with pytest.raises(measure.MeasurementError):
        measure.excursion(times, values, 0, 1e-6, 0.0)


# Supply sensitivity

SUPPLIES = numpy.round(numpy.arange(1.62, 1.981, 0.06), 6)


def test_flat_full_scale_gives_zero():
    result = measure.supply_sensitivity(SUPPLIES, numpy.full(7, 0.6), 1.8)
    assert result["worst"] == pytest.approx(0, abs=1e-12)
    assert result["fullscale"] == pytest.approx(0.6)


def test_linear_full_scale_gives_its_slope():
    # 6 mV/V on 0.6 V at 1.8 V is 1 %/V, whichever way it slopes.
    for sign in (1, -1):
        levels = 0.6 + sign * 6e-3 * (SUPPLIES - 1.8)
        result = measure.supply_sensitivity(SUPPLIES, levels, 1.8)
        assert result["endpoint"] == pytest.approx(1.0, rel=1e-9)
        assert result["local"] == pytest.approx(1.0, rel=1e-9)


def test_full_scale_is_taken_at_the_own_supply():
    levels = 0.6 + 6e-3 * (SUPPLIES - 1.8)
    low = measure.supply_sensitivity(SUPPLIES, levels, 1.62)
    assert low["fullscale"] == pytest.approx(0.6 - 6e-3 * 0.18)
    assert low["endpoint"] == pytest.approx(0.6 / low["fullscale"], rel=1e-9)


@pytest.mark.parametrize("step", [1, 5])
def test_steepest_step_outweighs_the_endpoint(step):
    # One 60 mV step moves 1.2 mV and the rest stay flat: the endpoint slope is a sixth of the step's.
    levels = numpy.full(7, 0.6)
    levels[step + 1:] += 1.2e-3
    result = measure.supply_sensitivity(SUPPLIES, levels, 1.62 if step == 5 else 1.98)
    fullscale = result["fullscale"]
    assert result["local"] == pytest.approx(1.2e-3 / 0.06 / fullscale * 100, rel=1e-9)
    assert result["endpoint"] == pytest.approx(result["local"] / 6, rel=1e-9)
    assert result["worst"] == result["local"]


@pytest.mark.parametrize("supplies, levels, own", [
    (SUPPLIES[:2], [0.6, 0.6], 1.62),
    (SUPPLIES[::-1], numpy.full(7, 0.6), 1.8),
    (SUPPLIES, numpy.full(7, 0.6), 1.81),
    (SUPPLIES, [0.6] * 6, 1.8),
    (SUPPLIES, [0.6, 0.6, math.nan, 0.6, 0.6, 0.6, 0.6], 1.8),
    (SUPPLIES, numpy.zeros(7), 1.8),
])
def test_flawed_supply_sweep_fails(supplies, levels, own):
    with pytest.raises(measure.MeasurementError):
        measure.supply_sensitivity(supplies, levels, own)
