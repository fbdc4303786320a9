# ---------------------------------------------------------------------------
# measure.py   Window, ripple, settling and efficiency measurements
# ---------------------------------------------------------------------------
"""Measurements over sampled waveforms. Every function raises MeasureError rather than guess."""

import numpy


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


def _check(time, *waves):
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards")
    for wave in waves:
        if numpy.shape(wave) != time.shape:
            raise MeasureError("a waveform and its time axis differ in length")
    return time


def _inside(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    slack = 1e-9 * (time[-1] - time[0])  # the last time point can fall a rounding short of tstop
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")


def _cut(time, wave, start, stop):
    """The wave on [start, stop], with both ends interpolated."""
    inner = (time > start) & (time < stop)
    ends = numpy.interp([start, stop], time, wave)
    return numpy.concatenate(([start], time[inner], [stop])), numpy.concatenate(([ends[0]], wave[inner], [ends[1]]))


def integral(time, wave, start, stop):
    time = _check(time, wave)
    _inside(time, start, stop)
    t, w = _cut(time, numpy.asarray(wave, dtype=float), start, stop)
    return float(numpy.sum((w[1:] + w[:-1]) * numpy.diff(t)) / 2)


def average(time, wave, start, stop):
    return integral(time, wave, start, stop) / (stop - start)


def peak_to_peak(time, wave, start, stop, least_points=20):
    time = _check(time, wave)
    _inside(time, start, stop)
    t, w = _cut(time, numpy.asarray(wave, dtype=float), start, stop)
    if t.size < least_points:
        raise MeasureError(f"only {t.size} points in the ripple window")
    return float(w.max() - w.min())


def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses level in the given direction, by linear interpolation."""
    time = _check(time, wave)
    wave = numpy.asarray(wave, dtype=float) - level
    before, after = wave[:-1], wave[1:]
    found = numpy.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def pulse_widths(time, wave, level, start, stop):
    """(turn-on times, widths) of the pulses above level that begin and end inside [start, stop]."""
    rises = crossings(time, wave, level, rising=True)
    falls = crossings(time, wave, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    begins, widths = [], []
    for rise in rises:
        after = falls[falls > rise]
        if after.size and after[0] <= stop:
            begins.append(rise)
            widths.append(after[0] - rise)
    return numpy.array(begins), numpy.array(widths)


def missed_cycles(turn_ons, period, start, stop):
    """Clock cycles in [start, stop] without a turn-on, found from the spacing of the turn-ons around them.

    A gap of n periods between two turn-ons holds n - 1 missed cycles, each counted if it falls inside the
    window. Before the first turn-on and after the last, every whole period inside the window is missed.
    """
    turn_ons = numpy.sort(numpy.asarray(turn_ons, dtype=float))
    if not turn_ons.size:
        raise MeasureError("no turn-on to count cycles from")
    if not start < stop or not period > 0:
        raise MeasureError(f"empty window {start:g} to {stop:g} s or period {period:g} s")
    slots = []
    for early, late in zip(turn_ons[:-1], turn_ons[1:]):
        count = round((late - early) / period)
        slots.extend(early + (late - early) * index / count for index in range(1, count))
    slots.extend(turn_ons[0] - period * index for index in range(1, int((turn_ons[0] - start) / period) + 1))
    slots.extend(turn_ons[-1] + period * index for index in range(1, int((stop - turn_ons[-1]) / period) + 1))
    return sum(start <= slot <= stop for slot in slots)


def values_at(time, wave, moments):
    time = _check(time, wave)
    moments = numpy.asarray(moments, dtype=float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasureError("a moment lies outside the run")
    return numpy.interp(moments, time, wave)


def pulse_window(time, gate, level, start, stop, least_pulses=10):
    """From the first switch turn-on at or after start to the last one at or before stop.

    Returns (begin, end, pulses), where pulses counts the turn-ons in [begin, end).
    """
    edges = crossings(time, gate, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_pulses + 1:
        raise MeasureError(f"{edges.size} switch turn-ons between {start:g} and {stop:g} s, and a window needs {least_pulses + 1}")
    return float(edges[0]), float(edges[-1]), int(edges.size - 1)


def settling_time(time, wave, final, band, start, stop):
    """Time from start until the wave last enters final +- band (a fraction of final) within [start, stop]."""
    time = _check(time, wave)
    _inside(time, start, stop)
    t, w = _cut(time, numpy.asarray(wave, dtype=float), start, stop)
    outside = numpy.abs(w - final) > band * abs(final)
    if outside[-1]:
        raise MeasureError(f"the wave is still outside {final:g} +- {100 * band:g} % at {stop:g} s")
    if not outside.any():
        return 0.0
    last = numpy.nonzero(outside)[0][-1]
    # the crossing back into the band, between the last outside point and the next
    edge = final + numpy.sign(w[last] - final) * band * abs(final)
    share = (w[last] - edge) / (w[last] - w[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def substrate_charge(time, collector_amps, well_charge, start, stop):
    """(collected, injected) charge of a substrate PNP over [start, stop], positive into the substrate.

    collector_amps is ngspice's collector current of a PNP (negative when it flows into the substrate)
    and well_charge its base-collector junction charge. Injected is what the collector took less the
    charge left on the well-to-substrate junction, which comes back when the well falls.
    """
    time = _check(time, collector_amps, well_charge)
    collected = -integral(time, collector_amps, start, stop)
    ends = numpy.interp([start, stop], time, numpy.asarray(well_charge, dtype=float))
    held = -(ends[1] - ends[0])
    injected = collected - held
    if injected < -(0.02 * abs(held) + 1e-15):
        raise MeasureError(f"the PNP collected {collected:g} C against {held:g} C held on its well, so a sign is swapped")
    return collected, injected


def stored_energy(capacitance, volts):
    return 0.5 * capacitance * volts ** 2


def window_power(time, volts_in, amps_in, begin, end, stored=()):
    """Average input power over [begin, end] less the change of stored energy.

    stored holds (capacitance, wave) pairs for the reservoirs inside the macro.
    """
    energy = integral(time, numpy.asarray(volts_in) * numpy.asarray(amps_in), begin, end)
    for capacitance, wave in stored:
        ends = numpy.interp([begin, end], time, wave)
        energy -= stored_energy(capacitance, ends[1]) - stored_energy(capacitance, ends[0])
    return energy / (end - begin)


def efficiency(time, volts_in, amps_in, volts_out, amps_out, begin, end, stored=()):
    """Output energy over input energy in [begin, end], with the change of stored energy taken out of the input."""
    power_in = window_power(time, volts_in, amps_in, begin, end, stored)
    power_out = average(time, numpy.asarray(volts_out) * numpy.asarray(amps_out), begin, end)
    if power_in <= 0:
        raise MeasureError(f"input power over the window is {power_in:g} W")
    if power_out < 0:
        raise MeasureError(f"output power over the window is {power_out:g} W, so a sign is swapped")
    return power_out / power_in
