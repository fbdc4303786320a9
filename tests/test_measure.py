# ---------------------------------------------------------------------------
# test_measure.py   Windows, ripple, settling and efficiency
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from awalift import measure

TIME = numpy.linspace(0, 10e-6, 20001)


def test_average_and_integral():
    sine = numpy.sin(2 * math.pi * 1e6 * TIME)
    assert measure.average(TIME, sine, 1e-6, 3e-6) == pytest.approx(0, abs=1e-6)
    assert measure.average(TIME, 2 + sine, 1e-6, 3e-6) == pytest.approx(2, rel=1e-6)
    # a ramp from 0 to 1 V over 10 us averages 0.25 V on its first half
    assert measure.average(TIME, TIME / 10e-6, 0, 5e-6) == pytest.approx(0.25, rel=1e-6)


def test_window_outside_run():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.average(TIME, TIME, 5e-6, 11e-6)
    with pytest.raises(measure.MeasureError, match="empty window"):
        measure.average(TIME, TIME, 5e-6, 5e-6)


def test_peak_to_peak():
    sine = 0.01 * numpy.sin(2 * math.pi * 1e6 * TIME) + 2.4
    assert measure.peak_to_peak(TIME, sine, 2e-6, 8e-6) == pytest.approx(0.02, rel=1e-3)
    # a spike late in the window counts, and one outside it does not
    spiked = sine.copy()
    spiked[numpy.searchsorted(TIME, 7.5e-6)] += 0.03
    spiked[numpy.searchsorted(TIME, 9.5e-6)] -= 0.05
    assert measure.peak_to_peak(TIME, spiked, 2e-6, 8e-6) == pytest.approx(0.04, rel=2e-2)


def test_peak_to_peak_needs_points():
    coarse = numpy.linspace(0, 10e-6, 11)
    with pytest.raises(measure.MeasureError, match="points"):
        measure.peak_to_peak(coarse, coarse, 2e-6, 8e-6)


def test_crossings_tell_edges_apart():
    square = ((TIME % 1e-6) >= 0.4e-6).astype(float)
    rising = measure.crossings(TIME, square, 0.5, rising=True)
    falling = measure.crossings(TIME, square, 0.5, rising=False)
    assert rising[:2] == pytest.approx([0.4e-6, 1.4e-6], abs=1e-9)
    assert falling[:2] == pytest.approx([1.0e-6, 2.0e-6], abs=1e-9)


def test_settling_of_first_order_step():
    tau = 1e-6
    rise = 2.4 * (1 - numpy.exp(-TIME / tau))
    # 2 % band: tau * ln(50)
    assert measure.settling_time(TIME, rise, 2.4, 0.02, 0, 10e-6) == pytest.approx(tau * math.log(50), rel=2e-3)
    # the same falling towards a negative final
    fall = -1 + numpy.exp(-TIME / tau)
    assert measure.settling_time(TIME, fall, -1, 0.02, 0, 10e-6) == pytest.approx(tau * math.log(50), rel=2e-3)
    # measured from a later start
    assert measure.settling_time(TIME, rise, 2.4, 0.02, 1e-6, 10e-6) == pytest.approx(tau * math.log(50) - 1e-6, rel=3e-3)


def test_settling_takes_the_last_exit():
    wave = numpy.full_like(TIME, 2.4)
    wave[(TIME > 2e-6) & (TIME < 3e-6)] = 2.6   # overshoot
    wave[(TIME > 6e-6) & (TIME < 7e-6)] = 2.2   # later undershoot
    assert measure.settling_time(TIME, wave, 2.4, 0.02, 0, 10e-6) == pytest.approx(7e-6, abs=2e-9)
    wave = numpy.full_like(TIME, 2.4)
    wave[(TIME > 2e-6) & (TIME < 3e-6)] = 2.2   # undershoot first
    wave[(TIME > 6e-6) & (TIME < 7e-6)] = 2.6
    assert measure.settling_time(TIME, wave, 2.4, 0.02, 0, 10e-6) == pytest.approx(7e-6, abs=2e-9)


def test_settling_never_reached():
    rise = 2.4 * (1 - numpy.exp(-TIME / 5e-6))
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settling_time(TIME, rise, 2.4, 0.02, 0, 10e-6)


def test_already_settled():
    assert measure.settling_time(TIME, numpy.full_like(TIME, 2.4), 2.4, 0.02, 0, 10e-6) == 0


def _pulses(period=250e-9, width=100e-9):
    return ((TIME % period) < width).astype(float) * 1.4


def test_pulse_window_counts_turn_ons():
    begin, end, pulses = measure.pulse_window(TIME, _pulses(), 0.7, 1.01e-6, 4.01e-6)
    assert begin == pytest.approx(1.25e-6, abs=1e-9)
    assert end == pytest.approx(4.0e-6, abs=1e-9)
    assert pulses == 11


def test_pulse_window_too_short():
    with pytest.raises(measure.MeasureError, match="turn-ons"):
        measure.pulse_window(TIME, _pulses(), 0.7, 1e-6, 3e-6)


def _converter(drift=0.1):
    """1 V and 1 mA in, 0.4 mW out of 400 Ohm, and a 1 nF reservoir rising by drift over 10 us."""
    volts_in = numpy.ones_like(TIME)
    amps_in = numpy.full_like(TIME, 1e-3)
    volts_out = numpy.full_like(TIME, 0.4)
    reservoir = 2.0 + drift * TIME / 10e-6
    return volts_in, amps_in, volts_out, volts_out / 400, reservoir


def test_efficiency_known_answer():
    volts_in, amps_in, volts_out, amps_out, reservoir = _converter()
    stored = 0.5 * 1e-9 * (2.1 ** 2 - 2.0 ** 2)
    expected = 0.4e-3 / (1e-3 - stored / 10e-6)
    found = measure.efficiency(TIME, volts_in, amps_in, volts_out, amps_out, 0, 10e-6, [(1e-9, reservoir)])
    assert found == pytest.approx(expected, rel=1e-6)
    assert found == pytest.approx(0.40837, rel=1e-4)
    # leaving the stored energy in would read 2 points low
    plain = measure.efficiency(TIME, volts_in, amps_in, volts_out, amps_out, 0, 10e-6)
    assert plain == pytest.approx(0.4, rel=1e-6)


def test_efficiency_swapped_signs():
    volts_in, amps_in, volts_out, amps_out, reservoir = _converter()
    with pytest.raises(measure.MeasureError, match="input power"):
        measure.efficiency(TIME, volts_in, -amps_in, volts_out, amps_out, 0, 10e-6)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.efficiency(TIME, volts_in, amps_in, volts_out, -amps_out, 0, 10e-6)


def test_window_power_with_pulsed_input_and_stored_energy():
    """Pulses of 1 nJ every 2.5 us feed a 10 nF rail that the load drains: 400 uW however the window sits."""
    period, charge_time = 2.5e-6, 100e-9
    time = numpy.linspace(0, 50e-6, 200001)
    phase = time % period
    amps = numpy.where(phase < charge_time, 1e-9 / charge_time, 0.0)
    volts = numpy.ones_like(time)
    rail = numpy.empty_like(time)
    energy = 0.5 * 10e-9 * 1.4 ** 2
    for index, (moment, share) in enumerate(zip(time, phase)):
        delivered = min(share, charge_time) / charge_time * 1e-9
        rail[index] = math.sqrt(2 * (energy + delivered - 0.4e-3 * share) / 10e-9)
    gate = (phase < charge_time).astype(float)
    first = measure.pulse_window(time, gate, 0.5, 5e-6, 35e-6)
    shifted = measure.pulse_window(time, gate, 0.5, 5e-6 + period / 2, 35e-6 + period / 2)
    powers = [measure.window_power(time, volts, amps, begin, end) for begin, end, _ in (first, shifted)]
    assert powers[0] == pytest.approx(400e-6, rel=1e-3)
    assert abs(powers[1] / powers[0] - 1) < 0.02
    # a window that does not end on a turn-on needs the stored energy taken out
    odd = measure.window_power(time, volts, amps, 5e-6, 31.3e-6, [(10e-9, rail)])
    assert odd == pytest.approx(0.4e-3, rel=1e-2)


def test_pulse_widths_skip_a_cut_pulse():
    pulses = _pulses(width=100e-9)
    begins, widths = measure.pulse_widths(TIME, pulses, 0.7, 1.01e-6, 2.05e-6)
    # turn-ons at 1.25, 1.5, 1.75 and 2.0 us; the last one ends after the window
    assert begins == pytest.approx([1.25e-6, 1.5e-6, 1.75e-6], abs=1e-9)
    assert widths == pytest.approx([100e-9] * 3, abs=1e-9)


def test_pulse_widths_pick_out_a_short_one():
    pulses = _pulses(width=100e-9)
    pulses[(TIME > 1.55e-6) & (TIME < 1.6e-6)] = 0   # one pulse cut to 50 ns
    _, widths = measure.pulse_widths(TIME, pulses, 0.7, 1.01e-6, 2.0e-6)
    assert widths.min() == pytest.approx(50e-9, abs=1e-9)
    assert widths.max() == pytest.approx(100e-9, abs=1e-9)


def test_missed_cycles_from_spacing():
    turn_ons = 1.14e-6 + 250e-9 * numpy.arange(12)
    assert measure.missed_cycles(turn_ons, 250e-9, 1e-6, 3.648e-6) == 0
    # a window end just after a turn-on is no missed cycle
    assert measure.missed_cycles(turn_ons, 250e-9, 1e-6, 3.641e-6) == 0
    gone = numpy.delete(turn_ons, [3, 7, 8])
    assert measure.missed_cycles(gone, 250e-9, 1e-6, 3.648e-6) == 3
    # a miss outside the window does not count
    assert measure.missed_cycles(gone, 250e-9, 1e-6, 2.5e-6) == 1
    assert measure.missed_cycles(numpy.delete(turn_ons, [0]), 250e-9, 1e-6, 3.648e-6) == 1


def test_missed_cycles_after_the_last_turn_on():
    turn_ons = 1.14e-6 + 250e-9 * numpy.arange(4)
    assert measure.missed_cycles(turn_ons, 250e-9, 1e-6, 3.648e-6) == 7
    assert measure.missed_cycles(turn_ons[::-1], 250e-9, 1e-6, 3.648e-6) == 7
    with pytest.raises(measure.MeasureError):
        measure.missed_cycles([], 250e-9, 1e-6, 3.648e-6)


def test_values_at():
    assert measure.values_at(TIME, TIME * 1e6, [1e-6, 2.5e-6]) == pytest.approx([1.0, 2.5])
    with pytest.raises(measure.MeasureError):
        measure.values_at(TIME, TIME, [11e-6])
