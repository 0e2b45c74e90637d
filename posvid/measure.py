"""Static and transient measurements of the DAC output, shared by the benches."""

import math

import numpy


class MeasurementError(ValueError):
    """The input can't give a figure: missing, repeated, garbled or too short."""


def _finite(values, what):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} holds a value that is not a number") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{what} must be a non-empty list of numbers")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{what} holds a NaN or an infinite value")
    return array


def _worst(values):
    """The entry of largest magnitude, sign kept, and its index."""
    index = int(numpy.argmax(numpy.abs(values)))
    return float(values[index]), index


# Static linearity

def transfer(points, codes=256):
    """Order (code, value) pairs by code, and refuse a missing, repeated or garbled point."""
    found = {}
    for point in points:
        try:
            code, value = point
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"garbled point {point!r}") from error
        if isinstance(code, float) and not code.is_integer() or not isinstance(code, (int, float, numpy.integer, numpy.floating)):
            raise MeasurementError(f"code {code!r} is not a whole number")
        code = int(code)
        if not 0 <= code < codes:
            raise MeasurementError(f"code {code} lies outside 0 to {codes - 1}")
        if code in found:
            raise MeasurementError(f"code {code} appears twice")
        found[code] = value
    if missing := [code for code in range(codes) if code not in found]:
        raise MeasurementError(f"{len(missing)} codes are missing, the first {missing[0]}")
    return _finite([found[code] for code in range(codes)], "the transfer curve")


def linearity(levels):
    """Endpoint INL and DNL in LSB of a transfer curve indexed by code.

    The line runs through the first and last codes. Returns a dict with the arrays inl and dnl, the
    worst of each with its sign and code, the LSB, and the codes whose step goes backwards.
    """
    levels = _finite(levels, "the transfer curve")
    if levels.size < 3:
        raise MeasurementError("a transfer curve needs at least three codes")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0:
        raise MeasurementError("the first and last codes give the same output")
    codes = numpy.arange(levels.size)
    inl = (levels - levels[0]) / lsb - codes
    dnl = numpy.diff(levels) / lsb - 1
    worst_inl, inl_code = _worst(inl)
    worst_dnl, dnl_step = _worst(dnl)
    return {
        "lsb": float(lsb), "inl": inl, "dnl": dnl,
        "inl_lsb": abs(worst_inl), "inl_signed": worst_inl, "inl_code": inl_code,
        "dnl_lsb": abs(worst_dnl), "dnl_signed": worst_dnl, "dnl_code": dnl_step + 1,
        "nonmonotonic": [int(step) + 1 for step in numpy.flatnonzero(dnl < -1)],
    }


# Waveforms

def _waveform(times, values):
    times, values = _finite(times, "the time axis"), _finite(values, "the waveform")
    if times.size != values.size:
        raise MeasurementError("time and value lists differ in length")
    if times.size < 2 or numpy.any(numpy.diff(times) <= 0):
        raise MeasurementError("the time axis must rise strictly")
    return times, values


def value_at(times, values, when):
    times, values = _waveform(times, values)
    if not times[0] <= when <= times[-1]:
        raise MeasurementError(f"{when:g} s lies outside the run")
    return float(numpy.interp(when, times, values))


def crossings(times, values, level, rising=True):
    """Times at which the waveform passes the level in one direction, by linear interpolation."""
    times, values = _waveform(times, values)
    below = values < level
    found = numpy.flatnonzero(below[:-1] & ~below[1:]) if rising else numpy.flatnonzero(~below[:-1] & below[1:])
    return [float(times[i] + (level - values[i]) * (times[i + 1] - times[i]) / (values[i + 1] - values[i])) for i in found]


def settle_time(times, values, start, stop, final, band):
    """Time from start to the last moment in [start, stop] that the waveform lies outside final +- band.

    The final value is given, taken at the end of the hold. Zero if it never leaves the band.
    """
    times, values = _waveform(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError("the settling window lies outside the run")
    if band <= 0:
        raise MeasurementError("the settling band must be positive")
    inside = (times >= start) & (times <= stop)
    window_times, error = times[inside], numpy.abs(values[inside] - final) - band
    if error.size == 0 or error[-1] > 0:
        raise MeasurementError("the waveform has not settled by the end of the hold")
    outside = numpy.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # Interpolate where the error comes back inside the band.
    t0, t1, e0, e1 = window_times[last], window_times[last + 1], error[last], error[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - start)


def glitch_area(times, values, start, stop, low, high):
    """Area in V*s that the waveform spends outside the band [low, high] between start and stop."""
    times, values = _waveform(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError("the glitch window lies outside the run")
    if high < low:
        raise MeasurementError("the band's top lies below its bottom")
    grid = numpy.union1d(times[(times > start) & (times < stop)], [start, stop])
    # Refine so that band crossings between samples are not smeared over a whole step.
    fine = numpy.linspace(0, 1, 9)[:-1]
    grid = numpy.concatenate([grid[:-1, None] + fine[None, :] * numpy.diff(grid)[:, None], grid[-1:, None]], axis=None)
    wave = numpy.interp(grid, times, values)
    outside = numpy.maximum(wave - high, 0) + numpy.maximum(low - wave, 0)
    return float(numpy.sum((outside[1:] + outside[:-1]) * numpy.diff(grid)) / 2)


def error_at(times, values, when, codes, tail, flatness):
    """Error in LSB at one moment against the run's last value, with one LSB the last value over codes.

    The last value stands for the final one only if the waveform holds within flatness LSB of it over
    the run's last tail seconds; a run that ends still moving can't give the figure.
    """
    times, values = _waveform(times, values)
    final = float(values[-1])
    if final <= 0:
        raise MeasurementError("the run ends at or below zero, so it gives no LSB")
    if not times[0] <= times[-1] - tail:
        raise MeasurementError("the flatness window lies outside the run")
    lsb = final / codes
    late = values[times >= times[-1] - tail]
    if numpy.max(numpy.abs(late - final)) > flatness * lsb:
        raise MeasurementError(f"the run's last {tail * 1e9:g} ns move by more than {flatness:g} LSB")
    return abs(value_at(times, values, when) - final) / lsb


def edge_count(times, clock, after, until, threshold):
    """Rising clock edges after one moment up to and including the last one before another."""
    if until <= after:
        raise MeasurementError("the count ends before it starts")
    return sum(after < edge <= until for edge in crossings(times, clock, threshold, rising=True))


def first_crossing(times, values, level, after=-math.inf, rising=True):
    found = [time for time in crossings(times, values, level, rising) if time > after]
    if not found:
        raise MeasurementError(f"the waveform never {'rises' if rising else 'falls'} through {level:g}")
    return found[0]


def crossing_level(times, first, second, start, stop):
    """Voltage at which two waveforms cross between start and stop (the highest, if several)."""
    times, first = _waveform(times, first)
    _, second = _waveform(times, second)
    inside = numpy.flatnonzero((times >= start) & (times <= stop))
    if inside.size < 2:
        raise MeasurementError("the crossing window holds too few points")
    difference = first[inside] - second[inside]
    levels = []
    for i, j in zip(inside[:-1], inside[1:]):
        d0, d1 = first[i] - second[i], first[j] - second[j]
        if d0 == 0:
            levels.append(first[i])
        elif d0 * d1 < 0:
            share = d0 / (d0 - d1)
            levels.append(first[i] + share * (first[j] - first[i]))
    if not levels and difference[-1] == 0:
        levels.append(first[inside[-1]])
    if not levels:
        raise MeasurementError("the two waveforms do not cross in the window")
    return float(max(levels))


def off_level(times, first, second, when):
    """Level of the higher of two complementary gates at one moment, which is the off switch's gate."""
    return max(value_at(times, first, when), value_at(times, second, when))


def excursion(times, values, start, stop, level):
    """Largest departure from a level between start and stop, sign kept, with the moment it occurs.

    Samples inside the window count, and so do the interpolated values at its two ends.
    """
    times, values = _waveform(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError("the excursion window lies outside the run")
    inside = (times > start) & (times < stop)
    window_times = numpy.concatenate([[start], times[inside], [stop]])
    window = numpy.interp(window_times, times, values) - level
    worst, index = _worst(window)
    return worst, float(window_times[index])


def supply_sensitivity(supplies, levels, own):
    """Full scale's slope against its supply, in %/V of the full scale at the supply 'own'.

    Returns the endpoint slope over the sweep, the steepest slope between adjacent points, and the larger
    of the two. The sweep must rise strictly and hold a point at 'own'.
    """
    supplies, levels = _finite(supplies, "the supply sweep"), _finite(levels, "the full-scale levels")
    if supplies.size != levels.size or supplies.size < 3:
        raise MeasurementError("the supply sweep needs three points or more, one level each")
    if numpy.any(numpy.diff(supplies) <= 0):
        raise MeasurementError("the supply sweep must rise strictly")
    at_own = numpy.flatnonzero(numpy.abs(supplies - own) < 1e-6)
    if at_own.size != 1:
        raise MeasurementError(f"the supply sweep has no point at {own:g} V")
    fullscale = levels[at_own[0]]
    if fullscale <= 0:
        raise MeasurementError("the full scale at the own supply is not positive")
    endpoint = abs(levels[-1] - levels[0]) / (supplies[-1] - supplies[0]) / fullscale * 100
    local = float(numpy.max(numpy.abs(numpy.diff(levels) / numpy.diff(supplies)))) / fullscale * 100
    return {"fullscale": float(fullscale), "endpoint": float(endpoint), "local": local,
            "worst": max(float(endpoint), local)}
