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
