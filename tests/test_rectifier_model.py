# ---------------------------------------------------------------------------
# test_rectifier_model.py   Input rectifier fits and model
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess

import numpy
import pytest

from awalift import fit, model

CASES = model.ROOT / "tests" / "cases" / "model"


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def test_path_line_known_answer():
    amps = numpy.linspace(0, 20e-3, 50)
    resistance, drop = fit.path_line(0.8 * amps + 2e-3, amps, 3e-3, 15e-3)
    assert resistance == pytest.approx(0.8)
    assert drop == pytest.approx(2e-3)


def test_path_line_rejects_swapped_sign():
    amps = numpy.linspace(0, 20e-3, 50)
    with pytest.raises(fit.FitError):
        fit.path_line(-0.8 * amps, amps, 3e-3, 15e-3)


def test_path_line_needs_samples():
    amps = numpy.linspace(0, 2e-3, 50)
    with pytest.raises(fit.FitError):
        fit.path_line(0.8 * amps, amps, 3e-3, 15e-3)


def falling_ramp(rate, offset, delay, resistance=0.8, start=20e-3, step=None):
    """Drop falling from start at rate, the switch opening one delay after the drop passes offset."""
    step = step or 2e-4 / rate
    time = numpy.arange(0, (start + 0.03) / rate, step)
    drops = start - rate * time
    opened = (start - offset) / rate + delay
    amps = numpy.where(time < opened, drops / resistance, 0.0)
    return time, drops, amps


@pytest.mark.parametrize("offset", [4e-3, -3e-3])
def test_comparator_known_answer(offset):
    fast = fit.turn_off(*falling_ramp(1e4, offset, 150e-9))
    slow = fit.turn_off(*falling_ramp(1e3, offset, 150e-9))
    assert fast[1] == pytest.approx(1e4, rel=1e-6)
    assert fast[0] == pytest.approx(offset - 1e4 * 150e-9, abs=0.3e-3)
    values = fit.fit_comparator(fast, slow)
    assert values["rectifier_offset"] == pytest.approx(offset, abs=0.3e-3)
    assert values["rectifier_delay"] == pytest.approx(150e-9, rel=0.25)


def test_comparator_ramps_swapped():
    fast = fit.turn_off(*falling_ramp(1e4, 4e-3, 150e-9))
    slow = fit.turn_off(*falling_ramp(1e3, 4e-3, 150e-9))
    with pytest.raises(fit.FitError):
        fit.fit_comparator(slow, fast)


def test_comparator_leading_fast_ramp():
    values = fit.fit_comparator((2.45e-3, 1e4), (2.0e-3, 1e3))
    assert values["rectifier_delay"] == pytest.approx(-50e-9)
    assert values["rectifier_offset"] == pytest.approx(1.95e-3)


def test_turn_off_never_opens():
    time, drops, _ = falling_ramp(1e4, 4e-3, 150e-9)
    with pytest.raises(fit.FitError):
        fit.turn_off(time, drops, drops / 0.8)


def test_turn_off_at_zero_current():
    fast = fit.turn_off(*falling_ramp(1e4, 0.0, 0.0))
    assert fast[0] == pytest.approx(0.0, abs=0.5e-3)


def test_turn_on_known_answer():
    drops = numpy.linspace(-0.05, 0.08, 131)
    amps = numpy.where(drops > 0.0455, drops / 0.8, 0.0)
    assert fit.turn_on(drops, amps, 1e-3) == pytest.approx(0.045, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.turn_on(drops, numpy.zeros_like(drops), 1e-3)


def test_first_conduction_known_answer():
    volts = numpy.linspace(0, 0.6, 601)
    amps = numpy.where(volts > 0.38, (volts - 0.38) * 0.15, 0.0) + 1e-6
    assert fit.first_conduction(volts, amps, 1e-6) == pytest.approx(0.382, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.first_conduction(volts, numpy.full_like(volts, 1e-6), 1e-6)


def latch_run(rise=0.75, fall=0.73):
    time = numpy.linspace(0, 2e-3, 4001)
    volts = 0.70 + 0.08 * (1 - numpy.abs(time - 1e-3) / 1e-3)
    state, now = [], 0.0
    for level in volts:
        now = 1.4 if level > rise else 0.0 if level < fall else now
        state.append(now)
    return time, volts, numpy.array(state)


def test_hysteresis_known_answer():
    rise, fall = fit.hysteresis(*latch_run(), 0.7)
    assert rise == pytest.approx(0.75, abs=1e-4)
    assert fall == pytest.approx(0.73, abs=1e-4)


def test_hysteresis_never_clears():
    time, volts, state = latch_run()
    state[2500:] = 1.4
    with pytest.raises(fit.FitError):
        fit.hysteresis(time, volts, state, 0.7)


def test_stop_turn_off_known_answer():
    time = numpy.linspace(0, 200e-6, 20001)
    state = numpy.where(time > 50e-6, 1.4, 0.0)
    amps = numpy.clip(20e-3 * (1 - (time - 80e-6) / 20e-6), 0, 20e-3)
    lag, collapse = fit.stop_turn_off(time, state, 0.7, amps)
    assert lag == pytest.approx(32e-6, abs=0.05e-6)
    assert collapse == pytest.approx(20e-6, abs=0.05e-6)
    with pytest.raises(fit.FitError):
        fit.stop_turn_off(time, state, 0.7, -amps)


# ---------------------------------------------------------------------------
# Efficiency and start
# ---------------------------------------------------------------------------

def test_rectifier_efficiency_known_answer():
    time = numpy.linspace(0, 10e-3, 10001)
    amps = numpy.full_like(time, 5e-3)
    supplies = numpy.full_like(time, 10e-6)
    share = model.rectifier_efficiency(time, numpy.full_like(time, 0.7), amps, numpy.full_like(time, 0.8), amps,
                                       supplies, 0, 10e-3)
    assert share == pytest.approx(3.5e-3 / (4e-3 + 10e-6))


def test_rectifier_efficiency_swapped_sign():
    time = numpy.linspace(0, 10e-3, 101)
    amps = numpy.full_like(time, 5e-3)
    with pytest.raises(model.ModelError):
        model.rectifier_efficiency(time, numpy.full_like(time, 0.7), -amps, numpy.full_like(time, 0.8), amps,
                                   numpy.zeros_like(time), 0, 10e-3)
    with pytest.raises(model.ModelError):
        model.rectifier_efficiency(time, numpy.full_like(time, 0.7), amps, numpy.full_like(time, 0.8), -amps,
                                   numpy.zeros_like(time), 0, 10e-3)


def test_settled_start():
    time = numpy.linspace(0, 0.1, 1001)
    trace = {"time": time, "vin": 0.6 + time}
    assert model.settled_start(trace, 0.01) == pytest.approx(0.69)
    assert model.settled_start(trace, 0.01, stop_fall=0.68) == pytest.approx(0.675)
    with pytest.raises(model.ModelError):
        model.settled_start({"time": time[:150], "vin": trace["vin"][:150]}, 0.01)


# ---------------------------------------------------------------------------
# SystemVerilog rectifier
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bridge(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model tests")
    folder = tmp_path_factory.mktemp("rectifier")
    return model.compile_rectifier(folder)


def run_bridge(binary, folder, parameter_file, start_vin, capacitance=1.0, duration=10e-3, run=1):
    trace = folder / "bridge.trace"
    arguments = [f"+params={parameter_file}", "+amplitude=0.9", "+frequency=100", f"+capacitance={capacitance}",
                 "+power=0", f"+duration={duration}", f"+start_vin={start_vin}", f"+run={run}",
                 f"+trace={trace}", "+every=1"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    return result, (model.read_trace(trace) if result.returncode == 0 and "FATAL" not in result.stdout else None)


def test_active_path_known_answer(bridge, tmp_path):
    # VIN held at 0.65 V by 1 F: conduction while 0.9 sin(wt) > 0.65, through 11 ohm
    result, trace = run_bridge(bridge, tmp_path, CASES / "rectifier.params", 0.65)
    assert trace is not None, result.stdout + result.stderr
    angle = math.asin(0.65 / 0.9)
    charge = 2 * (2 * 0.9 * math.cos(angle) - 0.65 * (math.pi - 2 * angle)) / 11 / (2 * math.pi * 100)
    square = 2 * (0.9 ** 2 * ((math.pi - 2 * angle) / 2 + math.sin(2 * angle) / 2) - 4 * 0.65 * 0.9 * math.cos(angle)
                  + 0.65 ** 2 * (math.pi - 2 * angle)) / 121 / (2 * math.pi * 100)
    time = trace["time"]
    delivered = numpy.trapezoid(trace["output_current"], time)
    assert delivered == pytest.approx(charge, rel=0.01)
    share = model.trace_efficiency(trace, 0.0, 10e-3)
    assert share == pytest.approx(0.65 * charge / (0.65 * charge + 1.0 * square), rel=2e-3)
    assert trace["output_current"].min() >= 0


def test_stopped_active_path_leaves_no_path(bridge, tmp_path):
    result, trace = run_bridge(bridge, tmp_path, CASES / "rectifier.params", 0.76)
    assert trace is not None, result.stdout + result.stderr
    assert numpy.abs(trace["output_current"]).max() == 0
    assert trace["stopped"][1:].min() == 1


def test_passive_path_conducts_before_run(bridge, tmp_path):
    result, trace = run_bridge(bridge, tmp_path, CASES / "rectifier.params", 0.0, capacitance=220e-6, duration=50e-3,
                               run=0)
    assert trace is not None, result.stdout + result.stderr
    assert 0.3 < trace["vin"][-1] < 0.9
    assert trace["supply_current"].max() == 0


def test_missing_parameter_fails(bridge, tmp_path):
    result, trace = run_bridge(bridge, tmp_path, CASES / "rectifier_missing_lag.params", 0.65)
    assert trace is None
    assert "rectifier_stop_lag" in result.stdout + result.stderr


def test_hold_time_known_answer():
    time = numpy.linspace(0, 60e-6, 6001)
    amps = numpy.where((time > 6e-6) & (time < 36e-6), numpy.where(time < 12e-6, 0.06, -0.05), 0.0)
    assert fit.hold_time(time, amps, 1e-3, 0.3e-3) == pytest.approx(30e-6, abs=0.02e-6)
    with pytest.raises(fit.FitError):
        fit.hold_time(time, numpy.abs(amps), 1e-3, 0.3e-3)
