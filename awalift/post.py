# ---------------------------------------------------------------------------
# post.py   Figures of the whole-macro benches from their raw files
# ---------------------------------------------------------------------------
"""Run after the chain and no_load decks: python3 -m awalift.post chain|no_load [RUN_FOLDER]."""

import os
import pathlib
import re
import sys

import numpy

from . import measure, netlist, raw, reservoirs, stress

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

PULSE_LEVEL = 0.5          # switch turn-on, as a share of VDDH
LOAD_OHMS = 10e3
BAND = 0.02

CHAIN = {
    "low": (40e-6, 50e-6),
    "high": (55e-6, 65e-6),
    "efficiency": (40e-6, 50e-6),
    "step_at": 50e-6,
}
NO_LOAD = {"power": (28e-6, 50e-6)}
INPUT_VOLTS = "vin"
INPUT_AMPS = "i(v.xharvester.vmeas)"
INDUCTOR_AMPS = "i(l.xinductor.lext)"
COLD_START = {"cycles": (4e-6, 8e-6), "first": (0, 5e-6), "period": 250e-9, "gate_level": 0.5}
DCM = {"cycles": (4e-6, 8e-6), "gate_level": 0.5}
SWITCH_GATE = "xdut.xswitch.gate"
PNP = re.compile(r"sky130_fd_pr__pnp_")


def _turn_ons(plot):
    return plot["xdut.pulse"], PULSE_LEVEL * plot["xdut.vddh"].max()


def _input(plot):
    return plot[INPUT_VOLTS], plot[INPUT_AMPS]


# reservoirs at the run's corner, from its own netlist
def _stored(plot, folder):
    return [(capacitance, plot[net]) for net, capacitance in reservoirs.of_run(folder).items()]


def _substrate(folder, plot, stop):
    """Collected and injected charge of every substrate PNP of the macro from t = 0 to stop, in nC.

    Every PNP of the netlist as simulated must have its currents in the raw
    file, so that a parasitic added later can't drop out of the figure.
    """
    pnps = [device for device in netlist.flatten(folder / "run.sp") if PNP.search(device.model)]
    if not pnps:
        raise measure.MeasureError("the netlist holds no substrate PNP")
    names = [f"i(@q.{device.path}.q{device.model}[ic])" for device in pnps]
    missing = [name for name in names if name not in plot]
    if missing:
        raise measure.MeasureError(f"the raw file holds no collector current of {len(missing)} substrate PNPs, such as {missing[0]}")
    collected = injected = 0.0
    for device, name in zip(pnps, names):
        well = name[2:-5] + "[qbc]"
        into, lost = measure.substrate_charge(plot.time, plot[name], plot[well], 0.0, stop)
        print(f"* {device.path} to {stop * 1e6:.3f} us: {into * 1e9:.4f} nC collected, {lost * 1e9:.4f} nC injected")
        collected += into
        injected += lost
    return 1e9 * collected, 1e9 * injected


def _stress(folder, plot):
    devices = netlist.low_voltage_devices(folder / "run.sp")
    volts, path, pair, seconds = stress.scan(plot, devices)
    print(f"* stress {volts:.4f} V on {path} between {pair[0]} and {pair[1]} at {seconds * 1e6:.3f} us")
    return volts


def chain(folder):
    plot = raw.last(folder / "chain.raw")
    time, vout = plot.time, plot["vout"]
    figures = {}
    for level, (start, stop) in (("low", CHAIN["low"]), ("high", CHAIN["high"])):
        figures[f"vout_{level}_v"] = measure.average(time, vout, start, stop)
        figures[f"ripple_{level}_mv"] = 1e3 * measure.peak_to_peak(time, vout, start, stop)
    figures["start_us"] = 1e6 * measure.settling_time(time, vout, figures["vout_low_v"], BAND, 0.0, CHAIN["low"][1])
    figures["step_us"] = 1e6 * measure.settling_time(time, vout, figures["vout_high_v"], BAND, CHAIN["step_at"], CHAIN["high"][1])
    gate, level = _turn_ons(plot)
    begin, end, pulses = measure.pulse_window(time, gate, level, *CHAIN["efficiency"])
    volts_in, amps_in = _input(plot)
    efficiency = measure.efficiency(time, volts_in, amps_in, vout, vout / LOAD_OHMS, begin, end, _stored(plot, folder))
    print(f"* efficiency window {begin * 1e6:.3f} to {end * 1e6:.3f} us, {pulses} pulses")
    figures["efficiency_pct"] = 100 * efficiency
    figures["substrate_nc"], figures["substrate_injected_nc"] = _substrate(folder, plot, 1e-6 * figures["start_us"])
    figures["stress_v"] = _stress(folder, plot)
    return figures


def no_load(folder):
    plot = raw.last(folder / "no_load.raw")
    gate, level = _turn_ons(plot)
    begin, end, pulses = measure.pulse_window(plot.time, gate, level, *NO_LOAD["power"])
    volts_in, amps_in = _input(plot)
    power = measure.window_power(plot.time, volts_in, amps_in, begin, end, _stored(plot, folder))
    print(f"* power window {begin * 1e6:.3f} to {end * 1e6:.3f} us, {pulses} pulses")
    return {"power_uw": 1e6 * power, "stress_v": _stress(folder, plot)}


def cold_start_cycles(folder):
    """Switch pulses while VDDH is still VIN, and the gaps between pulses through the handover."""
    plot = raw.last(folder / "cold_start_cycles.raw")
    time, gate, period = plot.time, plot[SWITCH_GATE], COLD_START["period"]
    start, stop = COLD_START["cycles"]
    handover = measure.crossings(time, plot["xdut.run"], 0.5 * plot["xdut.vddh"].max(), rising=True)
    # The handover cycle itself is left out: VDDH jumps mid-pulse and cuts that one pulse short.
    before = min(stop, handover[0] - period) if handover.size else stop
    # Fast and hot corners hand over from 4.5 us, so the window on VIN starts earlier to keep four periods.
    on_vin = min(start, before - 4 * period)
    if on_vin < 0:
        raise measure.MeasureError(f"VDDH leaves VIN at {before:g} s, too early for four periods on VIN")
    begins, widths = measure.pulse_widths(time, gate, COLD_START["gate_level"], on_vin, before)
    if not widths.size:
        raise measure.MeasureError(f"no switch pulse between {on_vin:g} and {before:g} s")
    every_turn_on = measure.crossings(time, gate, COLD_START["gate_level"], rising=True)
    turn_ons = every_turn_on[(every_turn_on >= start) & (every_turn_on <= stop)]
    if turn_ons.size < 2:
        raise measure.MeasureError(f"{turn_ons.size} switch turn-ons between {start:g} and {stop:g} s")
    first = time[(time >= COLD_START["first"][0]) & (time <= COLD_START["first"][1])]
    _, all_widths = measure.pulse_widths(time, gate, COLD_START["gate_level"], start, stop)
    print(f"* VDDH on VIN from {on_vin * 1e6:.3f} until {before * 1e6:.3f} us; shortest pulse over the whole window {all_widths.min() * 1e9:.1f} ns")
    return {
        "gate_high_ns": 1e9 * float(widths.min()),
        "missed_cycles": measure.missed_cycles(every_turn_on, period, on_vin, before),
        "longest_gap_ns": 1e9 * float(max(numpy.diff(turn_ons).max(), stop - turn_ons[-1], turn_ons[0] - start)),
        "first_pulse_ma": 1e3 * float(measure.values_at(time, plot[INDUCTOR_AMPS], first).max()),
        "vcasc_min_v": float(measure.values_at(time, plot["xdut.vcasc"], time[(time >= start) & (time <= stop)]).min()),
    }


def boost_dcm(folder):
    plot = raw.last(folder / "boost_dcm.raw")
    time = plot.time
    turn_ons = measure.crossings(time, plot["xswitch.gate"], DCM["gate_level"], rising=True)
    turn_ons = turn_ons[(turn_ons >= DCM["cycles"][0]) & (turn_ons <= DCM["cycles"][1])]
    if turn_ons.size < 10:
        raise measure.MeasureError(f"only {turn_ons.size} switch turn-ons in the window")
    current = measure.values_at(time, plot[INDUCTOR_AMPS], turn_ons)
    return {"turn_on_ma": 1e3 * float(current.max()), "pulses": int(turn_ons.size)}


BENCHES = {"chain": chain, "no_load": no_load, "cold_start_cycles": cold_start_cycles, "boost_dcm": boost_dcm}


def run(argv, module, benches, errors):
    """Run the post script of the bench named in argv on its run folder and print its figures."""
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: python3 -m awalift.{module} {'|'.join(benches)} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[1]](folder)
    except errors as error:
        print(f"error: {argv[1]} post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run(argv, "post", BENCHES, (raw.RawError, measure.MeasureError, netlist.NetlistError, stress.StressError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
