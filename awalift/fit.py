# ---------------------------------------------------------------------------
# fit.py   Model parameters from the block runs
# ---------------------------------------------------------------------------
"""The boost pulse in closed form, as the SystemVerilog model has it, and the fits that feed it."""

import math

import numpy


class FitError(Exception):
    """The block figures do not allow a fit."""


# ---------------------------------------------------------------------------
# Boost pulse
# ---------------------------------------------------------------------------

def pulse(vin, vboost, inductance, on_time, on_ohms, off_ohms, fixed_loss=0.0):
    """Peak current, off-time, input charge and energy, and output energy of one DCM pulse.

    on_ohms and off_ohms each include the inductor. With both at zero the input
    energy is L * Ipk**2 / 2 * vboost / (vboost - vin).
    """
    rise = on_ohms * on_time / inductance
    if rise < 1e-9:
        peak = vin * on_time / inductance
        charge_on = 0.5 * peak * on_time
    else:
        peak = vin / on_ohms * (1.0 - math.exp(-rise))
        charge_on = vin / on_ohms * (on_time - peak * inductance / vin)
    across = max(vboost - vin, 0.05)
    fall = off_ohms * peak / across
    if fall < 1e-9:
        off_time = inductance * peak / across
        charge_off = 0.5 * peak * off_time
    else:
        off_time = inductance / off_ohms * math.log1p(fall)
        charge_off = (inductance * peak - across * off_time) / off_ohms
    return {
        "peak": peak,
        "off_time": off_time,
        "input_charge": charge_on + charge_off,
        "input_energy": vin * (charge_on + charge_off),
        "output_energy": vboost * charge_off - fixed_loss,
    }


def on_time(vin, peak, inductance, on_ohms):
    """On-time that gives the peak current through on_ohms."""
    share = peak * on_ohms / vin
    if not 0 <= share < 1:
        raise FitError(f"a peak of {peak:g} A at {vin:g} V through {on_ohms:g} ohm can't be reached")
    return inductance * peak / vin if share < 1e-9 else -inductance / on_ohms * math.log1p(-share)


def fit_boost(levels, inductance, inductor_ohms):
    """Boost parameters from runs at two or more input levels.

    Each level holds vin, vboost, peak (A), switch_ohms and rectifier_ohms (read
    from LX during the pulse), input_energy (everything the pulse takes from VIN)
    and output_energy (into VBOOST), per pulse in J. What the closed-form pulse
    leaves out (the ring after demagnetisation, dead-time diode drops, LX
    capacitance) is fitted as an input correction and a fixed loss, each linear
    in VIN about 0.60 V.
    """
    if len(levels) < 2:
        raise FitError("the boost fit needs two input levels")
    switch_ohms = float(numpy.mean([level["switch_ohms"] for level in levels]))
    rectifier_ohms = float(numpy.mean([level["rectifier_ohms"] for level in levels]))
    if switch_ohms < 0 or rectifier_ohms < 0:
        raise FitError(f"negative switch ({switch_ohms:g}) or rectifier ({rectifier_ohms:g}) resistance")
    on_ohms, off_ohms = inductor_ohms + switch_ohms, inductor_ohms + rectifier_ohms
    time_on = float(numpy.mean([on_time(level["vin"], level["peak"], inductance, on_ohms) for level in levels]))

    volts, corrections, losses = [], [], []
    for level in levels:
        shot = pulse(level["vin"], level["vboost"], inductance, time_on, on_ohms, off_ohms)
        volts.append(level["vin"] - 0.6)
        corrections.append(level["input_energy"] - shot["input_energy"])
        losses.append(shot["output_energy"] - level["output_energy"])
    correction_slope, correction = numpy.polyfit(volts, corrections, 1)
    loss_slope, loss = numpy.polyfit(volts, losses, 1)
    return {
        "boost_on_time": time_on,
        "boost_switch_resistance": switch_ohms,
        "boost_rectifier_resistance": rectifier_ohms,
        "boost_input_correction": float(correction),
        "boost_input_correction_slope": float(correction_slope),
        "boost_fixed_loss": float(loss),
        "boost_fixed_loss_slope": float(loss_slope),
    }


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------

def fit_pump(vboost, loads, levels, input_currents):
    """Output drop, output resistance and loss of the pump from two or more loads.

    The pump is VPUMP = 3 * vboost - drop - I * Rout, drawing 3 * I plus a loss
    of loss_current + loss_slope * I from the boost rail.
    """
    loads = numpy.asarray(loads, dtype=float)
    if loads.size < 2 or numpy.ptp(loads) <= 0:
        raise FitError("the pump fit needs two different loads")
    slope, open_level = numpy.polyfit(loads, numpy.asarray(levels, dtype=float), 1)
    if slope >= 0:
        raise FitError(f"the pump output rises with load ({slope:g} ohm), so a sign is swapped")
    loss_slope, loss_current = numpy.polyfit(loads, numpy.asarray(input_currents, dtype=float) - 3 * loads, 1)
    return {
        "pump_drop": 3 * vboost - float(open_level),
        "pump_output_resistance": -float(slope),
        "pump_loss_current": float(loss_current),
        "pump_loss_slope": float(loss_slope),
    }


# ---------------------------------------------------------------------------
# Regulator supply path
# ---------------------------------------------------------------------------

def fit_supply(dc, frequency, response):
    """Supply path H(s) = H0 + Hinf * s / (s + wh) of the regulator from VOUT / VPUMP.

    dc is H0, and response the complex VOUT / VPUMP at a frequency well above
    the loop's dominant pole, where the high-pass part alone has a phase lead.
    Returns H0, Hinf and the corner wh / 2 pi in Hz.
    """
    rest = complex(response) - dc
    if rest.real <= 0 or rest.imag <= 0:
        raise FitError(f"VOUT / VPUMP of {complex(response):.4g} at {frequency:g} Hz is no first-order high-pass")
    corner = frequency * rest.imag / rest.real
    high = abs(rest) * math.hypot(1.0, corner / frequency)
    return {"ldo_supply_dc": float(dc), "ldo_supply_high": float(high), "ldo_supply_corner": float(corner)}


def supply_response(values, frequency):
    """VOUT / VPUMP of the fitted supply path at a frequency in Hz."""
    ratio = 1j * frequency / values["ldo_supply_corner"]
    return values["ldo_supply_dc"] + values["ldo_supply_high"] * ratio / (1 + ratio)


def pump_level(first, second, third, still=2e-3):
    """Final pump output from three window averages, as settled() gives it, floored at 0 V.

    A pump that cannot carry its load keeps falling through the windows, by
    steps that do not shrink or toward a limit below ground. Its level is then
    taken as 0 V, which the output resistance fit turns into a pump too weak for
    that load.
    """
    step, later = second - first, third - second
    if later < -still and step < 0 and later <= step:
        return 0.0
    return max(settled(first, second, third, still), 0.0)


def pump_current(first, second, third, still=2e-6):
    """Final pump input current from three window averages, as settled() gives it.

    While a collapsing pump rail is held up by its reservoir the input current
    still grows by steps that do not shrink, and its last average is taken.
    """
    step, later = second - first, third - second
    if abs(later) > still and step * later > 0 and abs(later) >= abs(step):
        return third
    return settled(first, second, third, still)


def settled(first, second, third, still=2e-3):
    """Final level of a first-order settling from three averages over equal windows.

    Within `still` of each other the last average stands. Otherwise the geometric
    decay of the steps gives the limit (Aitken's extrapolation).
    """
    step, later = second - first, third - second
    if abs(later) <= still:
        return third
    if step == later or later / step <= 0 or later / step >= 1:
        raise FitError(f"the averages {first:g}, {second:g}, {third:g} do not settle")
    return third + later * (later / step) / (1 - later / step)


# ---------------------------------------------------------------------------
# Input rectifier
# ---------------------------------------------------------------------------

def path_line(drops, amps, low, high):
    """Resistance and zero-current drop of a path from the samples carrying low to high amps."""
    drops, amps = numpy.asarray(drops, dtype=float), numpy.asarray(amps, dtype=float)
    inside = (amps >= low) & (amps <= high)
    if inside.sum() < 5 or numpy.ptp(amps[inside]) <= 0:
        raise FitError(f"fewer than five samples between {low:g} and {high:g} A")
    resistance, drop = numpy.polyfit(amps[inside], drops[inside], 1)
    if resistance <= 0:
        raise FitError(f"a path resistance of {resistance:g} ohm, so a sign is swapped")
    return float(resistance), float(drop)


def turn_off(time, drops, amps, level=0.3e-3, quiet=1e-6):
    """Drop across the active switch and its fall rate where a falling ramp ends its conduction.

    The end is the last sample after the peak current at which the current,
    of either sign, exceeds level, before it stays below level for quiet
    seconds. A current that only passes through zero on its way to reverse
    conduction does not end it, and a later turn-on in reverse does not count.
    """
    time, drops, amps = (numpy.asarray(wave, dtype=float) for wave in (time, drops, amps))
    if time.size < 10:
        raise FitError("a turn-off ramp of fewer than ten samples")
    start = int(numpy.argmax(amps))
    if amps[start] <= level:
        raise FitError(f"the switch never carries more than {level:g} A on the ramp")
    conducting = numpy.abs(amps) > level
    opened = None
    for index in range(start, time.size - 1):
        if conducting[index] and not conducting[index + 1]:
            later = numpy.nonzero(conducting[index + 1:])[0]
            resumes = time[index + 1 + later[0]] if later.size else math.inf
            if resumes - time[index] >= quiet:
                opened = index
                break
    if opened is None or time[-1] - time[opened] < quiet:
        raise FitError("the switch is still conducting at the end of the ramp")
    if opened - start < 5:
        raise FitError("the conduction ends within five samples of the peak current")
    rate = -numpy.polyfit(time[start:opened + 1], drops[start:opened + 1], 1)[0]
    if rate <= 0:
        raise FitError("the drop across the switch does not fall")
    return float(drops[opened]), float(rate)


def turn_on(drops, amps, jump):
    """Drop across the open switch at the sample before the current first jumps by more than jump."""
    drops, amps = numpy.asarray(drops, dtype=float), numpy.asarray(amps, dtype=float)
    steps = numpy.nonzero(numpy.diff(amps) > jump)[0]
    if not steps.size or steps[0] == 0:
        raise FitError(f"the current never jumps by {jump:g} A, or jumps at once")
    return float(drops[steps[0]])


def hold_time(time, amps, jump, level, quiet=1e-6):
    """Time from the turn-on, the first jump of current, to the end of that conduction.

    On a fall that reaches the far side of zero within the turn-on hold, the
    switch carries reverse current until the hold runs out. The conduction
    ends where the current stays below level for quiet seconds.
    """
    time, amps = numpy.asarray(time, dtype=float), numpy.asarray(amps, dtype=float)
    steps = numpy.nonzero(numpy.diff(amps) > jump)[0]
    if not steps.size:
        raise FitError(f"the current never jumps by {jump:g} A")
    start = steps[0] + 1
    conducting = numpy.abs(amps) > level
    for index in range(start, time.size - 1):
        if conducting[index] and not conducting[index + 1]:
            later = numpy.nonzero(conducting[index + 1:])[0]
            if (time[index + 1 + later[0]] if later.size else time[-1]) - time[index] >= quiet:
                if amps[index] >= 0:
                    raise FitError("the switch opens on forward current, so the fall never reached the hold")
                return float(time[index] - time[start])
    raise FitError("the switch never opens after its turn-on")


def fit_comparator(fast, slow):
    """Offset and delay from two turn-offs, each (drop at opening, fall rate in V/s).

    The switch opens one delay after the drop falls through the offset, so
    drop = offset - rate * delay. The pin's edge reaches the comparator through
    the switch's own gate capacitance as well, so the delay can come out
    negative, and the model then opens the switch at once.
    """
    (fast_drop, fast_rate), (slow_drop, slow_rate) = fast, slow
    if fast_rate <= slow_rate:
        raise FitError(f"the fast ramp ({fast_rate:g} V/s) is not faster than the slow one ({slow_rate:g} V/s)")
    delay = (slow_drop - fast_drop) / (fast_rate - slow_rate)
    return {"rectifier_offset": float(slow_drop + slow_rate * delay), "rectifier_delay": float(delay)}


def first_conduction(volts, amps, idle, gap=0.2e-3):
    """Pin level at which the current first leaves its idle value by more than gap."""
    volts, amps = numpy.asarray(volts, dtype=float), numpy.asarray(amps, dtype=float)
    away = numpy.nonzero(numpy.abs(amps - idle) > gap)[0]
    if not away.size or away[0] == 0:
        raise FitError("the path never conducts on the ramp, or conducts from its start")
    return float(volts[away[0]])


def hysteresis(time, volts, state, level):
    """Rising and falling thresholds of a latch: volts where state crosses level up, then down."""
    time, volts, state = (numpy.asarray(wave, dtype=float) for wave in (time, volts, state))
    above = state > level
    rises = numpy.nonzero(~above[:-1] & above[1:])[0]
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if not rises.size or not falls.size or falls[-1] < rises[0]:
        raise FitError("the latch does not set and clear on the triangle")
    rise = float(volts[rises[0] + 1])
    fall = float(volts[falls[falls > rises[0]][0] + 1])
    if fall >= rise:
        raise FitError(f"the latch clears at {fall:g} V, not below where it sets ({rise:g} V)")
    return rise, fall


def stop_turn_off(time, state, level, amps):
    """Lag and collapse time of the switch current after a stop sets.

    The lag runs from the stop's crossing of level to where the current has
    fallen to 90 % of its value there, and the collapse is the fall from 90 to
    10 % stretched to the whole of a straight fall.
    """
    time, state, amps = (numpy.asarray(wave, dtype=float) for wave in (time, state, amps))
    sets = numpy.nonzero((state[:-1] <= level) & (state[1:] > level))[0]
    if not sets.size:
        raise FitError("the stop never sets")
    start = sets[0] + 1
    held = amps[start]
    if held <= 0:
        raise FitError(f"the switch carries {held:g} A when the stop sets, so nothing conducts or a sign is swapped")
    after = amps[start:]
    high = numpy.nonzero(after < 0.9 * held)[0]
    low = numpy.nonzero(after < 0.1 * held)[0]
    if not high.size or not low.size:
        raise FitError("the switch current never falls after the stop sets")
    lag = float(time[start + high[0]] - time[start])
    collapse = float(time[start + low[0]] - time[start + high[0]]) / 0.8
    return lag, collapse
