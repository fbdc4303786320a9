# ---------------------------------------------------------------------------
# model.py   Block runs, model parameters and model comparison
# ---------------------------------------------------------------------------
"""Command bench of the SystemVerilog model: python3 -m awalift.model efficiency|rectifier|sweep|record|record_ac.

Runs at the corner that signoff sets, in $SIGNOFF_DIR, and prints figures as "name = value".
"""

import os
import pathlib
import re
import subprocess
import sys
from time import monotonic

import numpy

from . import cputime, fit, measure, parameters, post, raw, reservoirs

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
SOURCES = ["parameters.sv", "boost_pulse.sv", "boost.sv", "pump.sv", "ldo.sv", "bias_clock.sv",
           "awalift_model.sv", "awalift_model_tb.sv"]
RECTIFIER_SOURCES = ["parameters.sv", "rectifier.sv", "rectifier_tb.sv"]
AC_SOURCES = ["parameters.sv", "boost_pulse.sv", "boost.sv", "pump.sv", "ldo.sv", "bias_clock.sv", "rectifier.sv",
              "awalift_ac_model.sv", "awalift_ac_tb.sv"]

# ---------------------------------------------------------------------------
# Operating points of the block runs
# ---------------------------------------------------------------------------
# Every block is held at the levels that the macro settles to in regulation,
# whatever the corner: the comparator keeps VBOOST near 1.40 V at all three.

HOLD = 1.40
INPUT_LEVELS = {"060": 0.60, "075": 0.75}
PUMP_LOADS = {"100": 100e-6, "300": 300e-6}
PUMP_WINDOWS = [(6e-6, 8e-6), (8e-6, 10e-6), (10e-6, 12e-6)]
PULSE_WINDOW = (1.5e-6, 3.5e-6)
QUIET_WINDOW = (3.77e-6, 4.52e-6)
LX_BEFORE_PEAK = 20e-9
LX_AFTER_PEAK = 30e-9
HANDOVER = 0.3
LOAD_OHMS = post.LOAD_OHMS
LIGHT_OHMS = 100e3
SUPPLY_FREQUENCY = 100e3
CHAIN_WINDOW = (6e-6, 16e-6)
MODEL_SETTLE = 200e-6
MODEL_WINDOW = 100e-6
SWEEP_INPUTS = [0.60, 0.65, 0.70, 0.75]
SWEEP_LOADS = [8e3, 10e3, 12e3]
RECORD_INPUTS = [0.600, 0.625, 0.650, 0.675, 0.700, 0.725, 0.750]
STEP_INPUT = 0.60
STEP_LOADS = [10e3, 100e3, 0.0, 10e3]
STEP_DWELL = 1e-3
STEP_EVERY = 2
STEP_BAND = 0.01
FINAL_SPAN = 100e-6
TRACE_POINTS = 300

# input rectifier block runs and comparison
RECTIFIER_LEVEL = 0.65
PASSIVE_LEVEL = 0.45
RISE_WINDOW = (10e-6, 22e-6)
HOLD_WINDOW = (10e-6, 110e-6)
TURN_ON_JUMP = 1e-3
TURN_OFF_LEVEL = 0.3e-3
FAST_FALL = (180e-6, 200e-6)
SLOW_FALL = (270e-6, 400e-6)
IDLE_WINDOW = (5e-6, 10e-6)
PASSIVE_FIT_FROM = -0.05
STOP_PROBE = "xrect.stop"
AC_EMF = 0.9
AC_FREQUENCY = 100.0
AC_POWER = 1.59e-3
AC_SETTLE = 0.1
STOP_MARGIN = 5e-3

# AC records: the boost per pulse at a 50 ns step, half a second a run
AC_RUNS = [(0.9, 100.0), (1.2, 100.0), (0.9, 1000.0), (1.2, 1000.0)]
AC_DURATION = 0.5
AC_SETTLE_TIME = 0.1
AC_BIN = 20e-6
AC_START_VIN = 0.70
COLD_DURATION = 0.6
COLD_LOAD = 10e3
AC_TRACE_POINTS = 1000
# The plan's undervoltage hold keeps the boost off until VIN passes 0.60 V,
# and the model releases it again below 0.50 V. Neither level is fitted.
UNDERVOLTAGE = (0.60, 0.50)
RECTIFIER_VOUT = 2.4
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ABORTED = re.compile(r"simulation\(s\) aborted|Timestep too small|measure.*failed", re.I)


class ModelError(Exception):
    """A run failed, or a figure could not be read."""


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def deck(template, folder, values=None):
    """Writes a run deck from a template under benches/ with the corner's header and netlist."""
    text = (BENCHES / template).read_text().splitlines()
    body = []
    for line in text[1:]:
        if line.startswith(".include sources.inc"):
            line = f".include {BENCHES / 'sources.inc'}"
        elif line.startswith(".include ../cells/"):
            line = f".include {ROOT / 'cells' / line.split('/')[-1]}"
        elif line.startswith(".param") and values:
            for name, value in values.items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value}", line)
        body.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / template
    path.write_text("\n".join([text[0], f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}"] + body) + "\n")
    return path


def simulate(path):
    """Runs one deck in its own folder and returns (printed values, CPU seconds)."""
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (path.parent / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{path}: ngspice exit {result.returncode}")
    bad = [line for line in log.splitlines() if line.startswith("Error") or ABORTED.search(line)]
    if bad:
        raise ModelError(f"{path}: {bad[0]}")
    seconds = cputime.TIME.findall(log)
    if not seconds:
        raise ModelError(f"{path}: ngspice printed no run time")
    return {name: float(value) for name, value in PRINTED.findall(log)}, sum(map(float, seconds))


def printed(values, name, path):
    if name not in values:
        raise ModelError(f"{path}: no {name} printed")
    return values[name]


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

def boost_figures(folder):
    plot = raw.last(folder / "model_boost.raw")
    time, current, lx = plot.time, plot["i(l.xinductor.lext)"], plot["lx"]
    gate, threshold = plot["pulse"], 0.5 * plot["vddh"].max()
    begin, end, pulses = measure.pulse_window(time, gate, threshold, *PULSE_WINDOW, least_pulses=6)
    turn_ons = measure.crossings(time, gate, threshold, rising=True)
    turn_ons = turn_ons[(turn_ons >= begin) & (turn_ons < end)]

    vin, vboost = plot["vin"], plot["vboost"]
    peaks, switch, rectifier = [], [], []
    for start in turn_ons:
        inside = (time >= start) & (time < start + 250e-9)
        moment = time[inside][numpy.argmax(current[inside])]
        peaks.append(current[inside].max())
        on, off = measure.values_at(time, current, [moment - LX_BEFORE_PEAK, moment + LX_AFTER_PEAK])
        lx_on, lx_off = measure.values_at(time, lx, [moment - LX_BEFORE_PEAK, moment + LX_AFTER_PEAK])
        rail = measure.values_at(time, vboost, [moment + LX_AFTER_PEAK])[0]
        switch.append(lx_on / on)
        rectifier.append((lx_off - rail) / off)

    inductor = measure.integral(time, vin * current, begin, end) / pulses
    total = measure.integral(time, vin * plot["i(v.xharvester.vmeas)"], begin, end) / pulses
    delivered = -measure.integral(time, vboost * plot["i(vrect)"], begin, end) / pulses
    rail = measure.integral(time, vboost * plot["i(vsel)"], begin, end) / pulses

    quiet_begin, quiet_end = QUIET_WINDOW
    quiet = quiet_end - quiet_begin
    vin_quiet = measure.integral(time, plot["i(v.xharvester.vmeas)"], *QUIET_WINDOW) / quiet
    vddh_quiet = measure.integral(time, plot["i(vsel)"], *QUIET_WINDOW) / quiet
    cycle = (end - begin) / pulses
    volts_in = measure.average(time, vin, begin, end)
    return {
        "vin": volts_in,
        "vboost": measure.average(time, vboost, begin, end),
        "peak": float(numpy.mean(peaks)),
        "switch_ohms": float(numpy.mean(switch)),
        "rectifier_ohms": float(numpy.mean(rectifier)),
        "inductor_energy": inductor,
        "input_energy": total - vin_quiet * volts_in * cycle,
        "output_energy": delivered,
        "rail_energy": rail,
        "vin_quiet": vin_quiet,
        "vddh_quiet": vddh_quiet,
        "cycle": cycle,
    }


def pump_figures(folder):
    plot = raw.last(folder / "model_pump.raw")
    time = plot.time
    levels = [measure.average(time, plot["vpump"], *window) for window in PUMP_WINDOWS]
    currents = [measure.average(time, plot["i(vpin)"], *window) for window in PUMP_WINDOWS]
    level = fit.pump_level(*levels)
    if level <= 0:
        print(f"* {folder.name}: VPUMP falls through {', '.join(f'{volts:.3f}' for volts in levels)} V, taken as 0 V")
    return level, fit.pump_current(*currents)


def bench_constants():
    """Inductor, source and board values of the shared bench sources."""
    text = (BENCHES / "sources.inc").read_text()
    units = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3, "": 1.0}

    def element(name):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)([unpmk]?)\s*$", text, re.M)
        if not match:
            raise ModelError(f"sources.inc holds no {name}")
        return float(match.group(1)) * units[match.group(2)]

    return {
        "inductance": element("lext"),
        "inductor_resistance": element("rext"),
        "source_resistance": element("rsrc"),
        "board_capacitance": element("cboard"),
    }


def fit_ldo(ldo, path):
    """Regulator parameters from the printed figures of the regulator run."""
    vout = printed(ldo, "ldo_vout_v", path)
    divider = printed(ldo, "ldo_divider_ua", path) * 1e-6
    divider_ohms = vout / divider
    values = {
        "ldo_loop_gain": 10 ** (printed(ldo, "ldo_loop_gain_db", path) / 20),
        "ldo_output": vout,
        "ldo_dropout": printed(ldo, "ldo_dropout_v", path),
        "ldo_divider_resistance": divider_ohms,
        "ldo_quiescent_current": printed(ldo, "ldo_supply_ua", path) * 1e-6 - vout / LOAD_OHMS - divider,
        "ldo_supply_level": printed(ldo, "ldo_vpump_v", path),
    }

    # crossover at each load, against the current that the pass device carries there
    for name, load_ohms, level in (("10k", LOAD_OHMS, "ldo_vout_v"), ("100k", LIGHT_OHMS, "ldo_vout_100k_v"),
                                   ("divider", None, "ldo_vout_divider_v")):
        volts = printed(ldo, level, path)
        values[f"ldo_crossover_{name}"] = printed(ldo, f"ldo_crossover_{name}_khz", path) * 1e3
        values[f"ldo_current_{name}"] = volts / divider_ohms + (volts / load_ohms if load_ohms else 0.0)
    currents = [values[f"ldo_current_{name}"] for name in ("divider", "100k", "10k")]
    if not currents[0] < currents[1] < currents[2]:
        raise ModelError(f"{path}: regulator currents {currents} do not rise with load")

    response = complex(printed(ldo, "supply_100k_re", path), printed(ldo, "supply_100k_im", path))
    values.update(fit.fit_supply(printed(ldo, "supply_dc_re", path), SUPPLY_FREQUENCY, response))
    return values


# ---------------------------------------------------------------------------
# Input rectifier
# ---------------------------------------------------------------------------

def deck_element(template, name):
    """Value of a two-node element of a deck under benches/, in SI units."""
    text = (BENCHES / template).read_text()
    units = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3, "": 1.0}
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)([unpmk]?)\s*$", text, re.M)
    if not match:
        raise ModelError(f"{template} holds no {name}")
    return float(match.group(1)) * units[match.group(2)]


def rectifier_constants():
    """Coil and VIN storage of the rectifier's coil bench."""
    template = "model_rectifier_ac.sp"
    return {
        "coil_resistance": deck_element(template, "rcoil"),
        "coil_inductance": deck_element(template, "lcoil"),
        "storage_capacitance": deck_element(template, "cstore") + deck_element(template, "cboard"),
    }


def window(plot, names, start, stop):
    inside = (plot.time >= start) & (plot.time <= stop)
    if inside.sum() < 10:
        raise ModelError(f"fewer than ten samples between {start:g} and {stop:g} s")
    return [plot.time[inside]] + [plot[name][inside] for name in names]


def active_figures(folder, level=RECTIFIER_LEVEL, vout=RECTIFIER_VOUT):
    """Path resistance, comparator thresholds and delay, and the idle supply currents of the active run."""
    plot = raw.last(folder / "model_rectifier_active.raw")
    _, pin, amps = window(plot, ["ac1", "i(vvin)"], *RISE_WINDOW)
    turn_on = fit.turn_on(pin - level, amps, TURN_ON_JUMP)
    time, amps = window(plot, ["i(vvin)"], *HOLD_WINDOW)
    hold = fit.hold_time(time, amps, TURN_ON_JUMP, TURN_OFF_LEVEL)

    # path line over the low currents of the fast fall, with the switch closed
    _, pin, amps = window(plot, ["ac1", "i(vvin)"], *FAST_FALL)
    peak = float(amps.max())
    resistance, _ = fit.path_line(pin - level, amps, 0.05 * peak, 0.3 * peak)
    turn_offs = []
    for start, stop in (FAST_FALL, SLOW_FALL):
        time, pin, amps = window(plot, ["ac1", "i(vvin)"], start, stop)
        turn_offs.append(fit.turn_off(time, pin - level, amps, TURN_OFF_LEVEL))

    values = {"rectifier_path_resistance": resistance, "rectifier_turn_on": turn_on, "rectifier_hold": hold}
    values.update(fit.fit_comparator(*turn_offs))
    for name, source in (("rectifier_quiescent_current", "i(vvddh)"), ("rectifier_vout_current", "i(vvout)")):
        values[name] = -measure.average(plot.time, plot[source], *IDLE_WINDOW)
        if values[name] < 0:
            raise ModelError(f"{folder}: the idle rectifier gives {-values[name]:g} A back through {source}, "
                             "so a sign is swapped")
    return values


def passive_figures(folder, level=PASSIVE_LEVEL):
    """Threshold, resistance and drop of the passive path from the coil's ramp at a cold start."""
    plot = raw.last(folder / "model_rectifier_passive.raw")
    pin, amps = plot["ac1"] - plot["ac2"], plot["i(vcoil)"]
    threshold = fit.first_conduction(pin, amps, 0.0)
    near = pin >= level + PASSIVE_FIT_FROM
    resistance, drop = fit.path_line(pin[near] - level, amps[near], float(amps[near].min()), float(amps[near].max()))
    return {"rectifier_passive_threshold": threshold, "rectifier_passive_resistance": resistance,
            "rectifier_passive_drop": drop}


def stop_figures(folder):
    plot = raw.last(folder / "model_rectifier_stop.raw")
    name = f"{STOP_PROBE}"
    if name not in plot:
        raise ModelError(f"{folder}: the raw file holds no {name}")
    state = plot[name]
    level = 0.5 * (state.max() + state.min())
    rise, fall = fit.hysteresis(plot.time, plot["vin"], state, level)
    lag, collapse = fit.stop_turn_off(plot.time, state, level, plot["i(vcoil)"])
    return {"rectifier_stop_rise": rise, "rectifier_stop_fall": fall, "rectifier_stop_lag": lag,
            "rectifier_stop_collapse": collapse}


def rectifier_runs(folder):
    """Runs the rectifier's block decks and returns {name: (deck, (printed values, seconds))}."""
    runs = {}
    for name, values in (("active", {"level": RECTIFIER_LEVEL, "hold": HOLD}), ("passive", {"level": PASSIVE_LEVEL}),
                         ("stop", {"hold": HOLD})):
        path = deck(f"model_rectifier_{name}.sp", folder / f"rectifier_{name}", values)
        runs[f"rectifier_{name}"] = (path, simulate(path))
    return runs


def fit_rectifier(runs):
    """Rectifier parameters from its finished block runs."""
    values = rectifier_constants()
    values.update(active_figures(runs["rectifier_active"][0].parent))
    values.update(passive_figures(runs["rectifier_passive"][0].parent))
    values.update(stop_figures(runs["rectifier_stop"][0].parent))
    return values


def rectifier_figures(values):
    return {
        "rectifier_path_ohm": values["rectifier_path_resistance"],
        "rectifier_turn_on_mv": 1e3 * values["rectifier_turn_on"],
        "rectifier_offset_mv": 1e3 * values["rectifier_offset"],
        "rectifier_delay_ns": 1e9 * values["rectifier_delay"],
        "rectifier_hold_us": 1e6 * values["rectifier_hold"],
        "rectifier_quiescent_ua": 1e6 * values["rectifier_quiescent_current"],
        "rectifier_vout_ua": 1e6 * values["rectifier_vout_current"],
        "rectifier_stop_rise_v": values["rectifier_stop_rise"],
        "rectifier_stop_fall_v": values["rectifier_stop_fall"],
        "rectifier_stop_lag_us": 1e6 * values["rectifier_stop_lag"],
        "rectifier_stop_collapse_us": 1e6 * values["rectifier_stop_collapse"],
        "rectifier_passive_threshold_v": values["rectifier_passive_threshold"],
        "rectifier_passive_ohm": values["rectifier_passive_resistance"],
        "rectifier_passive_drop_mv": 1e3 * values["rectifier_passive_drop"],
    }


def rectifier_efficiency(time, vin, output_current, terminal_voltage, coil_current, supply_power, begin, end):
    """Power into VIN over power into AC1 and AC2 and the rectifier's supplies over [begin, end]."""
    into_vin = measure.integral(time, numpy.asarray(vin) * numpy.asarray(output_current), begin, end)
    into_pins = measure.integral(time, numpy.asarray(terminal_voltage) * numpy.asarray(coil_current), begin, end)
    supplies = measure.integral(time, supply_power, begin, end)
    if into_pins <= 0:
        raise ModelError(f"the coil gives {into_pins:g} J into AC1 and AC2, so a sign is swapped or nothing ran")
    if into_vin < 0 or supplies < 0:
        raise ModelError(f"the rectifier gives {into_vin:g} J into VIN and {-supplies:g} J to its supplies, "
                         "so a sign is swapped")
    return into_vin / (into_pins + supplies)


def compile_rectifier(folder):
    binary = folder / "rectifier.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(MODEL / name) for name in RECTIFIER_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_rectifier(binary, parameter_file, folder, name, start_vin, duration, values, emf=AC_EMF,
                  frequency=AC_FREQUENCY, power=AC_POWER, every=1):
    """The rectifier model alone on the storage and the macro's input power; returns its trace."""
    trace = folder / f"{name}.trace"
    arguments = [f"+params={parameter_file}", f"+amplitude={emf}", f"+frequency={frequency}",
                 f"+capacitance={values['storage_capacitance']}", f"+power={power}", f"+duration={duration}",
                 f"+start_vin={start_vin}", "+run=1", f"+trace={trace}", f"+every={every}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"rectifier model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_trace(trace)


def trace_efficiency(trace, begin, end, vddh=HOLD, vout=RECTIFIER_VOUT):
    supplies = vddh * trace["supply_current"] + vout * trace["vout_current"]
    return rectifier_efficiency(trace["time"], trace["vin"], trace["output_current"], trace["terminal_voltage"],
                                trace["coil_current"], supplies, begin, end)


def raw_efficiency(folder, begin, end):
    plot = raw.last(folder / "model_rectifier_ac.raw")
    supplies = -plot["vddh"] * plot["i(vvddh)"] - plot["vout"] * plot["i(vvout)"]
    return rectifier_efficiency(plot.time, plot["vin"], plot["i(vvin)"], plot["ac1"] - plot["ac2"],
                                plot["i(vcoil)"], supplies, begin, end)


def settled_start(trace, period, margin=STOP_MARGIN, stop_fall=None):
    """VIN at the start of the last whole period of a settling trace, kept below the stop's release."""
    time, vin = trace["time"], trace["vin"]
    last = numpy.floor(time[-1] / period + 1e-9) * period - period
    if last < period:
        raise ModelError(f"a settling trace of {time[-1]:g} s holds fewer than two periods")
    level = float(numpy.interp(last, time, vin))
    return min(level, stop_fall - margin) if stop_fall is not None else level


def rectifier_comparison(folder, parameter_file, values, seconds):
    """Model and transistor rectifier efficiency over one period from the model's settled VIN."""
    binary = compile_rectifier(folder)
    period = 1 / AC_FREQUENCY
    settling = run_rectifier(binary, parameter_file, folder, "rectifier_settle", values["rectifier_stop_fall"],
                             AC_SETTLE, values, every=40)
    start = settled_start(settling, period, stop_fall=values["rectifier_stop_fall"])
    trace = run_rectifier(binary, parameter_file, folder, "rectifier_period", start, period, values)
    model_share = trace_efficiency(trace, 0.0, period)

    path = deck("model_rectifier_ac.sp", folder / "rectifier_ac",
                {"emf": AC_EMF, "start_vin": f"{start:.6f}", "load_mw": AC_POWER * 1e3, "hold": HOLD})
    _, seconds["rectifier_ac"] = simulate(path)
    transistor_share = raw_efficiency(path.parent, 0.0, period)
    plot = raw.last(path.parent / "model_rectifier_ac.raw")
    print(f"* rectifier from VIN {start:.4f} V: model VIN {trace['vin'].min():.4f} to {trace['vin'].max():.4f} V, "
          f"transistors {plot['vin'].min():.4f} to {plot['vin'].max():.4f} V")
    return {
        "rectifier_error_pts": abs(100 * (model_share - transistor_share)),
        "rectifier_model_pct": 100 * model_share,
        "rectifier_transistor_pct": 100 * transistor_share,
        "rectifier_start_vin_v": start,
    }


# ---------------------------------------------------------------------------
# Parameter runs and fit
# ---------------------------------------------------------------------------

# One simulation at a time, so that each keeps the core that the sign-off
# gives the bench and its rusage time stays true.
def block_runs(folder):
    """Runs every block deck and returns {name: (deck, (printed values, seconds))}."""
    runs = {}
    for key, level in INPUT_LEVELS.items():
        path = deck("model_boost.sp", folder / f"boost_{key}", {"level": level, "hold": HOLD})
        runs[f"boost_{key}"] = (path, simulate(path))
    for key, load in PUMP_LOADS.items():
        path = deck("model_pump.sp", folder / f"pump_{key}", {"hold": HOLD, "load_ua": load * 1e6})
        runs[f"pump_{key}"] = (path, simulate(path))
    for name, template in (("skip", "model_skip.sp"), ("ldo", "model_ldo_loop.sp")):
        path = deck(template, folder / name, {"hold": HOLD} if name == "ldo" else None)
        runs[name] = (path, simulate(path))
    return runs


RESERVOIR_NAMES = {"boost_capacitance": "xdut.vboost", "pump_capacitance": "xdut.vpump", "output_capacitance": "vout"}


def fit_blocks(runs, capacitances):
    """Model parameters and figures from the finished block runs and the reservoirs at the corner."""
    results = {name: result for name, (_, result) in runs.items()}
    constants = bench_constants()
    values = dict(constants)
    for name, net in RESERVOIR_NAMES.items():
        values[name] = capacitances[net]

    boost = [boost_figures(runs[f"boost_{key}"][0].parent) for key in INPUT_LEVELS]
    values.update(fit.fit_boost(boost, constants["inductance"], constants["inductor_resistance"]))
    low = boost[0]
    driver = low["rail_energy"] - low["vddh_quiet"] * low["vboost"] * low["cycle"]
    values["boost_driver_energy"] = driver
    values["vddh_quiescent_current"] = float(numpy.mean([level["vddh_quiet"] for level in boost]))
    values["vin_quiescent_current"] = float(numpy.mean([level["vin_quiet"] for level in boost]))
    values["selector_handover"] = HANDOVER

    skip, _ = results["skip"]
    path = runs["skip"][0]
    values["skip_rise"] = printed(skip, "skip_rise_v", path)
    values["skip_fall"] = printed(skip, "skip_fall_v", path)

    pump = {key: pump_figures(runs[f"pump_{key}"][0].parent) for key in PUMP_LOADS}
    values.update(fit.fit_pump(HOLD, list(PUMP_LOADS.values()), [pump[key][0] for key in PUMP_LOADS],
                               [pump[key][1] for key in PUMP_LOADS]))

    ldo, _ = results["ldo"]
    path = runs["ldo"][0]
    values.update(fit_ldo(ldo, path))
    gain = values["ldo_loop_gain"]
    supply_1meg = complex(printed(ldo, "supply_1meg_re", path), printed(ldo, "supply_1meg_im", path))

    figures = {
        "boost_peak_060_ma": 1e3 * boost[0]["peak"],
        "boost_peak_075_ma": 1e3 * boost[1]["peak"],
        "boost_input_060_nj": 1e9 * boost[0]["input_energy"],
        "boost_input_075_nj": 1e9 * boost[1]["input_energy"],
        "boost_inductor_060_nj": 1e9 * boost[0]["inductor_energy"],
        "boost_inductor_075_nj": 1e9 * boost[1]["inductor_energy"],
        "boost_output_060_nj": 1e9 * boost[0]["output_energy"],
        "boost_output_075_nj": 1e9 * boost[1]["output_energy"],
        "boost_on_time_ns": 1e9 * values["boost_on_time"],
        "boost_switch_ohm": values["boost_switch_resistance"],
        "boost_rectifier_ohm": values["boost_rectifier_resistance"],
        "boost_fixed_loss_pj": 1e12 * values["boost_fixed_loss"],
        "boost_input_correction_pj": 1e12 * values["boost_input_correction"],
        "boost_driver_pj": 1e12 * driver,
        "skip_rise_v": values["skip_rise"],
        "skip_fall_v": values["skip_fall"],
        "pump_open_v": 3 * HOLD - values["pump_drop"],
        "pump_output_kohm": 1e-3 * values["pump_output_resistance"],
        "pump_loss_ua": 1e6 * values["pump_loss_current"],
        "ldo_loop_gain_db": 20 * numpy.log10(gain),
        "ldo_crossover_khz": 1e-3 * values["ldo_crossover_10k"],
        "ldo_crossover_100k_khz": 1e-3 * values["ldo_crossover_100k"],
        "ldo_crossover_divider_khz": 1e-3 * values["ldo_crossover_divider"],
        "ldo_supply_dc_db": 20 * numpy.log10(abs(values["ldo_supply_dc"])),
        "ldo_supply_high_db": 20 * numpy.log10(values["ldo_supply_high"]),
        "ldo_supply_corner_khz": 1e-3 * values["ldo_supply_corner"],
        "ldo_supply_1meg_db": 20 * numpy.log10(abs(supply_1meg)),
        "ldo_supply_1meg_model_db": 20 * numpy.log10(abs(fit.supply_response(values, 1e6))),
        "ldo_dropout_mv": 1e3 * values["ldo_dropout"],
        "ldo_quiescent_ua": 1e6 * values["ldo_quiescent_current"],
        "ldo_divider_kohm": 1e-3 * values["ldo_divider_resistance"],
        "vddh_quiescent_ua": 1e6 * values["vddh_quiescent_current"],
        "vin_quiescent_ua": 1e6 * values["vin_quiescent_current"],
    }
    seconds = {name: result[1] for name, result in results.items()}
    return values, figures, seconds


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def compile_model(folder):
    binary = folder / "awalift_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(MODEL / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, parameter_file, folder, name, vin, load_ohms, values, loads=None, dwell=None, every=1):
    """One settled model run; returns the trace as a dict of arrays, time from the window start.

    With a list of loads, each holds for one dwell from the window start, and
    load_ohms is the first of them. A load of zero is the divider alone.
    """
    trace = folder / f"{name}.trace"
    conductance = 1 / load_ohms if load_ohms else 0.0
    current = values["ldo_output"] * (conductance + 1 / values["ldo_divider_resistance"]) + values["ldo_quiescent_current"]
    start_vpump = 3 * HOLD - values["pump_drop"] - current * values["pump_output_resistance"]
    window = MODEL_WINDOW if loads is None else len(loads) * dwell
    arguments = [f"+params={parameter_file}", f"+vin={vin}", f"+load={load_ohms}", f"+start_vboost={HOLD}",
                 f"+start_vpump={start_vpump}", f"+start_vout={values['ldo_output']}",
                 f"+settle={MODEL_SETTLE}", f"+window={window}", f"+trace={trace}", f"+every={every}"]
    if loads is not None:
        arguments += [f"+loads={','.join(f'{load:g}' for load in loads)}", f"+dwell={dwell}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_trace(trace)


def read_trace(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    names = lines[0].split() if lines else []
    if names[:1] != ["time"] or len(lines) < 3:
        raise ModelError(f"{path}: no trace")
    try:
        data = numpy.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: garbled trace") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ModelError(f"{path}: rows of unequal length")
    return {name: data[:, column] for column, name in enumerate(names)}


def model_efficiency(trace, load_ohms, values):
    """Efficiency of a model trace, with the window and stored energy of the transistor bench."""
    time, vout = trace["time"], trace["vout"]
    begin, end, pulses = measure.pulse_window(time, trace["pulse"], 0.5, time[0], time[-1])
    stored = [(values["boost_capacitance"], trace["vboost"]), (values["pump_capacitance"], trace["vpump"]),
              (values["output_capacitance"], vout)]
    return measure.efficiency(time, trace["vin"], trace["input_current"], vout, vout / load_ohms, begin, end, stored), pulses


def chain_efficiency(folder, values, load_ohms=LOAD_OHMS):
    plot = raw.last(folder / "model_chain.raw")
    time = plot.time
    gate, level = post._turn_ons(plot)
    begin, end, pulses = measure.pulse_window(time, gate, level, *CHAIN_WINDOW)
    volts_in, amps_in = post._input(plot)
    vout = plot["vout"]
    stored = [(values[name], plot[net]) for name, net in RESERVOIR_NAMES.items()]
    return measure.efficiency(time, volts_in, amps_in, vout, vout / load_ohms, begin, end, stored), pulses


def chain_output(folder):
    """Average and peak-to-peak output of the chain run over its efficiency window."""
    plot = raw.last(folder / "model_chain.raw")
    time, vout = plot.time, plot["vout"]
    return measure.average(time, vout, *CHAIN_WINDOW), measure.peak_to_peak(time, vout, *CHAIN_WINDOW)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def prepare(folder, rectifier=False):
    runs = block_runs(folder)
    capacitances = reservoirs.of_model(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                       folder / "reservoirs")
    values, figures, seconds = fit_blocks(runs, capacitances)
    figures.update({f"{name.split('_')[0]}_capacitance_nf": 1e9 * values[name] for name in RESERVOIR_NAMES})
    if rectifier:
        rectifier_blocks = rectifier_runs(folder)
        values.update(fit_rectifier(rectifier_blocks))
        values["undervoltage_rise"], values["undervoltage_fall"] = UNDERVOLTAGE
        figures.update(rectifier_figures(values))
        seconds.update({name: result[1] for name, (_, result) in rectifier_blocks.items()})
    parameter_file = folder / "model.params"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    parameters.write(parameter_file, values, f"Awalift model parameters, block runs at corner {corner} in {folder}")
    parameters.read(parameter_file)
    return parameter_file, values, figures, seconds


def efficiency(folder):
    chain = deck("model_chain.sp", folder / "chain")
    _, chain_seconds = simulate(chain)
    parameter_file, values, figures, seconds = prepare(folder)
    seconds["chain"] = chain_seconds
    binary = compile_model(folder)
    trace = run_model(binary, parameter_file, folder, "efficiency", 0.60, LOAD_OHMS, values)
    model, model_pulses = model_efficiency(trace, LOAD_OHMS, values)
    transistor, chain_pulses = chain_efficiency(chain.parent, values)
    print(f"* model window {model_pulses} pulses, transistor window {chain_pulses} pulses")
    for name, value in seconds.items():
        print(f"* ngspice {name}: {value:.1f} s")
    result = {
        "efficiency_error_pts": abs(100 * (model - transistor)),
        "model_efficiency_pct": 100 * model,
        "transistor_efficiency_pct": 100 * transistor,
        "ngspice_total_s": sum(seconds.values()),
    }
    result.update(figures)
    return result


def rectifier(folder):
    """The rectifier's block runs, its fit, and its efficiency on the model and on transistors."""
    runs = rectifier_runs(folder)
    values = fit_rectifier(runs)
    seconds = {name: result[1] for name, (_, result) in runs.items()}
    parameter_file = folder / "rectifier.params"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    parameters.write(parameter_file, values, f"Awalift rectifier model parameters, block runs at corner {corner} in {folder}")
    result = rectifier_comparison(folder, parameter_file, values, seconds)
    for name, value in seconds.items():
        print(f"* ngspice {name}: {value:.1f} s")
    result.update(rectifier_figures(values))
    result["ngspice_total_s"] = sum(seconds.values())
    return result


def sweep(folder):
    parameter_file, values, figures, seconds = prepare(folder)
    binary = compile_model(folder)
    lows, highs, ripples, efficiencies = [], [], [], []
    for vin in SWEEP_INPUTS:
        for load in SWEEP_LOADS:
            name = f"sweep_{vin:.2f}_{load / 1e3:.0f}k"
            trace = run_model(binary, parameter_file, folder, name, vin, load, values)
            time, vout = trace["time"], trace["vout"]
            level = measure.average(time, vout, time[0], time[-1])
            ripple = measure.peak_to_peak(time, vout, time[0], time[-1])
            share, _ = model_efficiency(trace, load, values)
            print(f"* {name}: vout {level:.4f} V, ripple {1e3 * ripple:.2f} mV, efficiency {100 * share:.2f} %")
            lows.append(vout.min())
            highs.append(vout.max())
            ripples.append(ripple)
            efficiencies.append(share)
    result = {
        "vout_min_v": float(min(lows)),
        "vout_max_v": float(max(highs)),
        "ripple_max_mv": 1e3 * float(max(ripples)),
        "efficiency_min_pct": 100 * float(min(efficiencies)),
        "ngspice_total_s": sum(seconds.values()),
    }
    result.update(figures)
    return result


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def sweep_point(trace, load_ohms, values):
    time, vout = trace["time"], trace["vout"]
    share, _ = model_efficiency(trace, load_ohms, values)
    return {
        "efficiency_pct": 100 * share,
        "vout_v": measure.average(time, vout, time[0], time[-1]),
        "ripple_mv": 1e3 * measure.peak_to_peak(time, vout, time[0], time[-1]),
        "vout_min_v": float(vout.min()),
        "vout_max_v": float(vout.max()),
        "vpump_v": measure.average(time, trace["vpump"], time[0], time[-1]),
        "vboost_v": measure.average(time, trace["vboost"], time[0], time[-1]),
    }


def step_figures(trace, loads, dwell):
    """Dip, overshoot and settling of every load step, and the rails over each dwell."""
    time, vout = trace["time"], trace["vout"]
    spacing = time[1] - time[0]
    if len(loads) * dwell > time[-1] + spacing:
        raise ModelError(f"a trace of {time[-1]:g} s holds no {len(loads)} load steps of {dwell:g} s")
    rows = []
    for k, load in enumerate(loads):
        start, stop = k * dwell, min((k + 1) * dwell - spacing, time[-1])
        inside = (time >= start) & (time < stop)
        final = measure.average(time, vout, stop - FINAL_SPAN, stop)
        row = {"load_from_ohms": loads[k - 1] if k else load, "load_to_ohms": load, "final_v": final,
               "dip_mv": None, "overshoot_mv": None, "settling_us": None}
        if k:
            before = measure.average(time, vout, start - FINAL_SPAN, start - spacing)
            row["dip_mv"] = 1e3 * (before - vout[inside].min())
            row["overshoot_mv"] = 1e3 * (vout[inside].max() - before)
            row["settling_us"] = 1e6 * measure.settling_time(time, vout, final, STEP_BAND, start, stop)
        for rail in ("vpump", "vboost"):
            row[f"{rail}_min_v"] = float(trace[rail][inside].min())
            row[f"{rail}_max_v"] = float(trace[rail][inside].max())
        rows.append(row)
    return rows


def decimated(trace, points):
    """Bins of a trace: time at the bin start, VOUT low and high, VPUMP and VBOOST averages."""
    bins = numpy.array_split(numpy.arange(trace["time"].size), points)
    return [{"time_s": float(trace["time"][b[0]]), "vout_low_v": float(trace["vout"][b].min()),
             "vout_high_v": float(trace["vout"][b].max()), "vpump_v": float(trace["vpump"][b].mean()),
             "vboost_v": float(trace["vboost"][b].mean())} for b in bins if b.size]


def write_table(path, rows, title):
    names = list(rows[0])
    lines = [f"# {title}", ",".join(names)]
    for row in rows:
        lines.append(",".join("" if row.get(name) is None else f"{row[name]:.6g}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def record(folder):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    parameter_file, values, figures, seconds = prepare(folder)
    binary = compile_model(folder)

    # input sweep
    points = []
    for vin in RECORD_INPUTS:
        for load in SWEEP_LOADS:
            trace = run_model(binary, parameter_file, folder, f"record_{vin:.3f}_{load / 1e3:.0f}k", vin, load, values)
            point = {"vin_v": vin, "load_ohms": load}
            point.update(sweep_point(trace, load, values))
            points.append(point)

    # worst point on transistors
    worst = min(points, key=lambda point: point["efficiency_pct"])
    chain = deck("model_chain.sp", folder / "chain", {"input_level": worst["vin_v"], "load_ohms": worst["load_ohms"]})
    _, seconds["chain"] = simulate(chain)
    transistor, _ = chain_efficiency(chain.parent, values, worst["load_ohms"])
    level, ripple = chain_output(chain.parent)
    for point in points:
        point["transistor_efficiency_pct"] = 100 * transistor if point is worst else None
        point["transistor_vout_v"] = level if point is worst else None
        point["transistor_ripple_mv"] = 1e3 * ripple if point is worst else None

    # load steps
    trace = run_model(binary, parameter_file, folder, "steps", STEP_INPUT, STEP_LOADS[0], values,
                      loads=STEP_LOADS, dwell=STEP_DWELL, every=STEP_EVERY)
    steps = step_figures(trace, STEP_LOADS, STEP_DWELL)

    source = f"signoff corner {corner}, {folder}"
    write_table(folder / "sweep.csv", points, f"Model input sweep, {source}")
    write_table(folder / "steps.csv", steps, f"Model load steps at {STEP_INPUT} V, {source}")
    write_table(folder / "steps_trace.csv", decimated(trace, TRACE_POINTS),
                f"Model load steps at {STEP_INPUT} V, {TRACE_POINTS} bins, {source}")

    for name, value in seconds.items():
        print(f"* ngspice {name}: {value:.1f} s")
    print(f"* lowest efficiency at {worst['vin_v']:.3f} V into {worst['load_ohms'] / 1e3:.0f} kOhm")
    at_10k = [point for point in points if point["load_ohms"] == LOAD_OHMS]
    result = {
        "worst_vin_v": worst["vin_v"],
        "worst_load_kohm": 1e-3 * worst["load_ohms"],
        "worst_model_efficiency_pct": worst["efficiency_pct"],
        "worst_transistor_efficiency_pct": 100 * transistor,
        "worst_efficiency_error_pts": abs(worst["efficiency_pct"] - 100 * transistor),
        "worst_model_vout_v": worst["vout_v"],
        "worst_transistor_vout_v": level,
        "worst_model_ripple_mv": worst["ripple_mv"],
        "worst_transistor_ripple_mv": 1e3 * ripple,
        "efficiency_10k_min_pct": min(point["efficiency_pct"] for point in at_10k),
        "efficiency_10k_max_pct": max(point["efficiency_pct"] for point in at_10k),
        "vout_min_v": min(point["vout_min_v"] for point in points),
        "vout_max_v": max(point["vout_max_v"] for point in points),
        "ripple_max_mv": max(point["ripple_mv"] for point in points),
        "step_dip_max_mv": max(step["dip_mv"] for step in steps[1:]),
        "step_overshoot_max_mv": max(step["overshoot_mv"] for step in steps[1:]),
        "step_settling_max_us": max(step["settling_us"] for step in steps[1:]),
        "ngspice_total_s": sum(seconds.values()),
    }
    result.update(figures)
    return result


def compile_ac_model(folder):
    binary = folder / "awalift_ac_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(MODEL / name) for name in AC_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_ac_model(binary, parameter_file, folder, name, emf, frequency, duration, loads, start, dwell=STEP_DWELL):
    """The macro on the coil from a start (vin, vboost, vpump, vout); returns its binned trace."""
    trace = folder / f"{name}.trace"
    vin, vboost, vpump, vout = start
    arguments = [f"+params={parameter_file}", f"+amplitude={emf}", f"+frequency={frequency}",
                 f"+duration={duration}", f"+dwell={dwell}", f"+bin={AC_BIN}", f"+start_vin={vin}",
                 f"+start_vboost={vboost}", f"+start_vpump={vpump}", f"+start_vout={vout}",
                 f"+loads={','.join(f'{load:g}' for load in loads)}", f"+trace={trace}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"AC model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    trace = read_trace(trace)
    if trace["time"][-1] < duration * (1 - 1e-6):
        raise ModelError(f"AC model run {name} stops at {trace['time'][-1]:g} s of {duration:g} s")
    return trace


def ac_figures(trace, settle=AC_SETTLE_TIME):
    """VIN and VOUT ranges, efficiency from the EMF and the share of time stopped, after settle."""
    time = trace["time"]
    inside = time > settle
    if inside.sum() < 10:
        raise ModelError(f"fewer than ten bins after {settle:g} s")
    first = numpy.nonzero(inside)[0][0] - 1
    if first < 0:
        raise ModelError("the trace starts after the settling time")
    emf_energy = trace["emf_energy"][-1] - trace["emf_energy"][first]
    output_energy = trace["output_energy"][-1] - trace["output_energy"][first]
    if emf_energy <= 0 or output_energy < 0:
        raise ModelError(f"the EMF gives {emf_energy:g} J for {output_energy:g} J out, so a sign is swapped")
    return {
        "vin_min_v": float(trace["vin_low"][inside].min()),
        "vin_max_v": float(trace["vin_high"][inside].max()),
        "vout_min_v": float(trace["vout_low"][inside].min()),
        "vout_max_v": float(trace["vout_high"][inside].max()),
        "efficiency_pct": 100 * output_energy / emf_energy,
        "stopped_pct": 100 * float(trace["stopped"][inside].mean()),
    }


def cold_start_figures(trace, output_level, band=STEP_BAND):
    """Times at which VIN passes the undervoltage release and VOUT last enters its band."""
    time = trace["time"]
    above = numpy.nonzero(trace["vin_high"] > UNDERVOLTAGE[0])[0]
    if not above.size:
        raise ModelError(f"VIN never passes {UNDERVOLTAGE[0]:g} V in {time[-1]:g} s")
    outside = (trace["vout_low"] < output_level * (1 - band)) | (trace["vout_high"] > output_level * (1 + band))
    if outside[-1]:
        raise ModelError(f"VOUT is still outside {output_level:g} V +- {100 * band:g} % at {time[-1]:g} s")
    last = numpy.nonzero(outside)[0]
    return {"vin_release_ms": 1e3 * float(time[above[0]]),
            "regulation_ms": 1e3 * float(time[last[-1]] if last.size else 0.0),
            "vin_final_v": float(trace["vin_high"][-1])}


def binned(trace, points):
    """Fewer bins of a binned trace, keeping the extremes."""
    groups = numpy.array_split(numpy.arange(trace["time"].size), points)
    rows = []
    for group in groups:
        if not group.size:
            continue
        rows.append({"time_s": float(trace["time"][group[-1]]), "vin_low_v": float(trace["vin_low"][group].min()),
                     "vin_high_v": float(trace["vin_high"][group].max()),
                     "vout_low_v": float(trace["vout_low"][group].min()),
                     "vout_high_v": float(trace["vout_high"][group].max()),
                     "vboost_v": float(trace["vboost"][group].mean()), "vpump_v": float(trace["vpump"][group].mean()),
                     "stopped": float(trace["stopped"][group].mean())})
    return rows


def record_ac(folder):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    parameter_file, values, figures, seconds = prepare(folder, rectifier=True)
    binary = compile_ac_model(folder)
    current = values["ldo_output"] * (1 / LOAD_OHMS + 1 / values["ldo_divider_resistance"])
    start = (AC_START_VIN, HOLD, 3 * HOLD - values["pump_drop"] - current * values["pump_output_resistance"],
             values["ldo_output"])
    source = f"model at signoff corner {corner}, {folder}"

    rows, result = [], {}
    for emf, frequency in AC_RUNS:
        name = f"ac_e{round(10 * emf):02d}_f{frequency:.0f}"
        began = monotonic()
        trace = run_ac_model(binary, parameter_file, folder, name, emf, frequency, AC_DURATION, STEP_LOADS, start)
        row = {"emf_v": emf, "frequency_hz": frequency}
        row.update(ac_figures(trace))
        rows.append(row)
        print(f"* {name}: {monotonic() - began:.0f} s of Icarus")
        write_table(folder / f"{name}.csv", binned(trace, AC_TRACE_POINTS),
                    f"Model on the coil, E {emf:g} V at {frequency:g} Hz, load steps every {STEP_DWELL * 1e3:g} ms "
                    f"({', '.join(f'{load:g}' for load in STEP_LOADS)} ohm, 0 for the divider alone), "
                    f"{AC_TRACE_POINTS} bins, {source}")
        result.update({f"{name[3:]}_{key}": value for key, value in row.items() if key not in ("emf_v", "frequency_hz")})
    write_table(folder / "ac.csv", rows, f"Model on the coil over {AC_SETTLE_TIME:g} to {AC_DURATION:g} s, "
                                         f"efficiency from the EMF into the load, {source}")

    began = monotonic()
    trace = run_ac_model(binary, parameter_file, folder, "cold_start", AC_RUNS[0][0], AC_RUNS[0][1], COLD_DURATION,
                         [COLD_LOAD], (0.0, 0.0, 0.0, 0.0), dwell=COLD_DURATION)
    print(f"* cold_start: {monotonic() - began:.0f} s of Icarus")
    cold = cold_start_figures(trace, values["ldo_output"])
    write_table(folder / "cold_start.csv", binned(trace, AC_TRACE_POINTS),
                f"Model cold start from zero on the coil, E {AC_RUNS[0][0]:g} V at {AC_RUNS[0][1]:g} Hz, "
                f"{COLD_LOAD:g} ohm, {AC_TRACE_POINTS} bins, {source}")
    result.update({f"cold_{key}": value for key, value in cold.items()})

    for name, value in seconds.items():
        print(f"* ngspice {name}: {value:.1f} s")
    result.update({
        "vin_min_v": min(row["vin_min_v"] for row in rows),
        "vin_max_v": max(row["vin_max_v"] for row in rows),
        "vout_min_v": min(row["vout_min_v"] for row in rows),
        "vout_max_v": max(row["vout_max_v"] for row in rows),
        "ngspice_total_s": sum(seconds.values()),
    })
    result.update(figures)
    return result


COMMANDS = {"efficiency": efficiency, "rectifier": rectifier, "sweep": sweep, "record": record, "record_ac": record_ac}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: python3 -m awalift.model {'|'.join(COMMANDS)}", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"error: model: {', '.join(missing)} not set; run through signoff", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = COMMANDS[argv[1]](folder)
    except (ModelError, fit.FitError, parameters.ParameterError, raw.RawError, measure.MeasureError) as error:
        print(f"error: model {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not numpy.isfinite(value):
            print(f"error: model {argv[1]}: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
