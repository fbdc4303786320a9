# ---------------------------------------------------------------------------
# test_model.py   Model blocks, fits, parameter files and records
# ---------------------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess

import numpy
import pytest

from awalift import fit, model, model_records, parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SOURCES = ["parameters.sv", "boost_pulse.sv", "pump.sv", "blocks_tb.sv"]
POINT = {"vin": 0.6, "vboost": 1.4, "inductance": 4.7e-6, "on_time": 100e-9}


def hand_energy(vin, vboost, inductance, on_time):
    peak = vin * on_time / inductance
    return peak, 0.5 * inductance * peak ** 2 * vboost / (vboost - vin)


# ---------------------------------------------------------------------------
# SystemVerilog bench
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model tests")
    binary = tmp_path_factory.mktemp("model") / "blocks.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / "model" / name) for name in SOURCES],
                   check=True)
    return binary


def run_blocks(binary, parameter_file, on_ohms=0.0, off_ohms=0.0, fixed_loss=0.0, vpump=3.6, **point):
    values = dict(POINT, **point)
    arguments = [f"+{name}={value}" for name, value in values.items()]
    arguments += [f"+params={parameter_file}", f"+on_ohms={on_ohms}", f"+off_ohms={off_ohms}",
                  f"+fixed_loss={fixed_loss}", "+pump_vboost=1.4", f"+pump_vpump={vpump}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


# ---------------------------------------------------------------------------
# Boost pulse
# ---------------------------------------------------------------------------

def test_pulse_matches_hand_formula():
    peak, energy = hand_energy(**POINT)
    shot = fit.pulse(POINT["vin"], POINT["vboost"], POINT["inductance"], POINT["on_time"], 0.0, 0.0)
    assert shot["peak"] == pytest.approx(peak, rel=1e-9)
    assert shot["input_energy"] == pytest.approx(energy, rel=1e-9)
    assert shot["output_energy"] == pytest.approx(energy, rel=1e-9)
    assert energy == pytest.approx(0.6702e-9, rel=1e-3)


def test_pulse_losses_lower_output():
    lossless = fit.pulse(0.6, 1.4, 4.7e-6, 100e-9, 0.0, 0.0)
    lossy = fit.pulse(0.6, 1.4, 4.7e-6, 100e-9, 6.0, 8.5, 20e-12)
    assert lossy["output_energy"] < lossy["input_energy"] < lossless["input_energy"]
    assert lossy["peak"] < lossless["peak"]


def test_systemverilog_pulse_matches_hand_formula(blocks):
    peak, energy = hand_energy(**POINT)
    code, figures, log = run_blocks(blocks, CASES / "pump.params")
    assert code == 0, log
    assert figures["peak"] == pytest.approx(peak, rel=1e-6)
    assert figures["input_energy"] == pytest.approx(energy, rel=1e-6)
    assert figures["output_energy"] == pytest.approx(energy, rel=1e-6)


def test_systemverilog_pulse_matches_python_with_losses(blocks):
    code, figures, log = run_blocks(blocks, CASES / "pump.params", on_ohms=6.0, off_ohms=8.5, fixed_loss=20e-12,
                                    vin=0.75)
    assert code == 0, log
    shot = fit.pulse(0.75, 1.4, 4.7e-6, 100e-9, 6.0, 8.5, 20e-12)
    for name in ("peak", "off_time", "input_energy", "output_energy"):
        assert figures[name] == pytest.approx(shot[name], rel=1e-6)


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------

def test_pump_output_at_load(blocks):
    # 3 * 1.4 - 0.1 - 3.6 = 0.5 V over 1.7 kOhm
    code, figures, log = run_blocks(blocks, CASES / "pump.params")
    assert code == 0, log
    assert figures["pump_output_current"] == pytest.approx(0.5 / 1700, rel=1e-6)
    assert figures["pump_input_current"] == pytest.approx(3 * 0.5 / 1700 + 45e-6, rel=1e-6)


def test_pump_never_sinks(blocks):
    code, figures, log = run_blocks(blocks, CASES / "pump.params", vpump=4.5)
    assert code == 0, log
    assert figures["pump_output_current"] == 0
    assert figures["pump_input_current"] == pytest.approx(45e-6, rel=1e-6)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def synthetic_boost(switch_ohms=2.0, rectifier_ohms=5.0, time_on=104e-9, correction=(-10e-12, 40e-12),
                    loss=(45e-12, 60e-12)):
    levels = []
    for vin, extra, fixed in zip((0.6, 0.75), correction, loss):
        shot = fit.pulse(vin, 1.4, 4.7e-6, time_on, 3.9 + switch_ohms, 3.9 + rectifier_ohms)
        levels.append({"vin": vin, "vboost": 1.4, "peak": shot["peak"], "switch_ohms": switch_ohms,
                       "rectifier_ohms": rectifier_ohms, "input_energy": shot["input_energy"] + extra,
                       "output_energy": shot["output_energy"] - fixed})
    return levels


def test_boost_fit_known_answer():
    values = fit.fit_boost(synthetic_boost(), 4.7e-6, 3.9)
    assert values["boost_on_time"] == pytest.approx(104e-9, rel=1e-9)
    assert values["boost_switch_resistance"] == pytest.approx(2.0)
    assert values["boost_rectifier_resistance"] == pytest.approx(5.0)
    assert values["boost_input_correction"] == pytest.approx(-10e-12, abs=1e-18)
    assert values["boost_input_correction_slope"] == pytest.approx(50e-12 / 0.15, rel=1e-6)
    assert values["boost_fixed_loss"] == pytest.approx(45e-12, abs=1e-18)
    assert values["boost_fixed_loss_slope"] == pytest.approx(15e-12 / 0.15, rel=1e-6)


def test_boost_fit_in_either_order():
    levels = synthetic_boost()
    assert fit.fit_boost(levels[::-1], 4.7e-6, 3.9) == pytest.approx(fit.fit_boost(levels, 4.7e-6, 3.9))


def test_boost_fit_needs_two_levels():
    with pytest.raises(fit.FitError):
        fit.fit_boost(synthetic_boost()[:1], 4.7e-6, 3.9)


def test_pump_fit_known_answer():
    loads = [100e-6, 300e-6]
    levels = [4.13 - 1290 * load for load in loads]
    currents = [3 * load + 150e-6 - 0.1 * load for load in loads]
    values = fit.fit_pump(1.4, loads, levels, currents)
    assert values["pump_output_resistance"] == pytest.approx(1290)
    assert values["pump_drop"] == pytest.approx(4.2 - 4.13)
    assert values["pump_loss_current"] == pytest.approx(150e-6)
    assert values["pump_loss_slope"] == pytest.approx(-0.1)
    swapped = fit.fit_pump(1.4, loads[::-1], levels[::-1], currents[::-1])
    assert swapped == pytest.approx(values)


def test_pump_fit_rejects_rising_output():
    with pytest.raises(fit.FitError):
        fit.fit_pump(1.4, [100e-6, 300e-6], [3.8, 4.0], [500e-6, 1000e-6])


def test_settled_extrapolates_first_order():
    final, start, ratio = 3.0, 3.6, math.exp(-2 / 2.5)
    averages = [final + (start - final) * ratio ** k for k in range(3)]
    assert fit.settled(*averages) == pytest.approx(final, rel=1e-9)
    assert fit.settled(3.0, 3.0005, 3.0009) == pytest.approx(3.0009)


def test_settled_rejects_growth():
    with pytest.raises(fit.FitError):
        fit.settled(3.0, 3.1, 3.3)


def test_pump_level_settles_as_before():
    final, start, ratio = 2.8, 3.6, math.exp(-2 / 17)
    averages = [final + (start - final) * ratio ** k for k in range(1, 4)]
    assert fit.pump_level(*averages) == pytest.approx(final, rel=1e-9)
    assert fit.pump_level(3.7358, 3.7393, 3.7407) == pytest.approx(fit.settled(3.7358, 3.7393, 3.7407))


def test_pump_level_collapse_is_ground():
    # a tenth of the flying capacitance at 300 uA: the limit lies far below ground
    assert fit.settled(2.5292, 2.2537, 1.9863) < -5
    assert fit.pump_level(2.5292, 2.2537, 1.9863) == 0.0
    assert fit.pump_level(2.5, 2.2, 1.8) == 0.0


def test_pump_level_rejects_rising_growth():
    with pytest.raises(fit.FitError):
        fit.pump_level(3.0, 3.1, 3.3)
    with pytest.raises(fit.FitError):
        fit.pump_level(3.0, 3.1, 2.9)


def test_pump_current_growth_takes_last():
    assert fit.pump_current(268.99e-6, 287.05e-6, 306.42e-6) == pytest.approx(306.42e-6)
    assert fit.pump_current(441.68e-6, 442.51e-6, 440.90e-6) == pytest.approx(440.90e-6)
    final, start, ratio = 1.0e-3, 1.03e-3, 0.45
    averages = [final + (start - final) * ratio ** k for k in range(3)]
    assert fit.pump_current(*averages) == pytest.approx(final, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.pump_current(1.0e-3, 1.01e-3, 0.99e-3)


# ---------------------------------------------------------------------------
# Regulator
# ---------------------------------------------------------------------------

LDO = {"ldo_loop_gain": 5000, "ldo_crossover_10k": 1e6, "ldo_crossover_100k": 1e6, "ldo_crossover_divider": 1e6,
       "ldo_current_10k": 260e-6, "ldo_current_100k": 44e-6, "ldo_current_divider": 20e-6, "ldo_output": 2.4,
       "ldo_dropout": 0.03, "ldo_quiescent_current": 5e-6, "ldo_divider_resistance": 120e3,
       "ldo_supply_dc": 0.01, "ldo_supply_high": 0.3, "ldo_supply_corner": 130e3, "ldo_supply_level": 3.3,
       "output_capacitance": 1e-9}


@pytest.fixture(scope="module")
def regulator(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model tests")
    binary = tmp_path_factory.mktemp("model") / "ldo.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] +
                   [str(ROOT / "model" / name) for name in ("parameters.sv", "ldo.sv", "ldo_tb.sv")], check=True)
    return binary


def run_regulator(binary, folder, load_before=0.0, load_after=10e3, vpump=3.3, **changes):
    parameter_file = folder / "ldo.params"
    parameters.write(parameter_file, dict(LDO, **changes), "made by the test")
    arguments = [f"+params={parameter_file}", "+start=2.4", f"+vpump={vpump}", f"+load_before={load_before}",
                 f"+load_after={load_after}", "+amplitude=0.1", "+frequency=100e3", "+settle=200e-6"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


def hand_dip(current, crossover, conductance, capacitance=1e-9):
    """Peak of dI / (C (s + wL) (s + wc)) after a current step."""
    fast, slow = 2 * math.pi * crossover, conductance / capacitance
    peak = math.log(fast / slow) / (fast - slow)
    return current / (capacitance * (fast - slow)) * (math.exp(-slow * peak) - math.exp(-fast * peak))


def test_regulator_load_step_dip(regulator, tmp_path):
    # divider alone to 10 kOhm: 240 uA into a 1 MHz loop on 1 nF, about 36 mV
    figures = run_regulator(regulator, tmp_path)
    dip = hand_dip(2.4 / 10e3, 1e6, 1 / 10e3 + 1 / 120e3)
    assert dip == pytest.approx(35.6e-3, rel=0.01)
    assert figures["settled"] == pytest.approx(2.4, abs=1e-6)
    assert -figures["step_low"] == pytest.approx(dip, rel=0.03)
    assert figures["step_high"] < 1e-6
    assert abs(figures["step_final"]) < 1e-4


def test_regulator_unload_overshoot(regulator, tmp_path):
    figures = run_regulator(regulator, tmp_path, load_before=10e3, load_after=0.0)
    assert figures["step_high"] > 20e-3
    assert figures["step_low"] > -1e-6


def test_regulator_slower_loop_dips_deeper(regulator, tmp_path):
    fast = run_regulator(regulator, tmp_path)
    slow = run_regulator(regulator, tmp_path, ldo_crossover_10k=5e5, ldo_crossover_100k=5e5,
                         ldo_crossover_divider=5e5)
    assert slow["step_low"] == pytest.approx(2 * fast["step_low"], rel=0.1)


def test_regulator_crossover_follows_pass_current(regulator, tmp_path):
    fast = run_regulator(regulator, tmp_path)
    light = run_regulator(regulator, tmp_path, ldo_crossover_100k=2.5e5, ldo_crossover_divider=2.5e5)
    slow = run_regulator(regulator, tmp_path, ldo_crossover_10k=2.5e5, ldo_crossover_100k=2.5e5,
                         ldo_crossover_divider=2.5e5)
    assert fast["step_low"] > light["step_low"] > slow["step_low"]


def test_regulator_supply_ripple(regulator, tmp_path):
    # 100 mV at 100 kHz through 0.01 + 0.3 s / (s + 2 pi 130 kHz), about 18.9 mV
    figures = run_regulator(regulator, tmp_path)
    gain = fit.supply_response(LDO, 100e3)
    assert abs(gain) == pytest.approx(0.1892, rel=1e-3)
    assert figures["ripple"] == pytest.approx(0.1 * abs(gain), rel=0.03)
    assert figures["supply_shift"] == pytest.approx(0.01 * 0.1, rel=0.01)


def test_regulator_supply_shift_keeps_sign(regulator, tmp_path):
    figures = run_regulator(regulator, tmp_path, ldo_supply_dc=-0.01)
    assert figures["supply_shift"] == pytest.approx(-0.01 * 0.1, rel=0.01)


def test_regulator_dropout(regulator, tmp_path):
    figures = run_regulator(regulator, tmp_path, vpump=2.35, ldo_supply_dc=0.0, ldo_supply_high=0.0)
    assert figures["settled"] == pytest.approx(2.35 - 0.03, abs=1e-3)


def test_supply_fit_known_answer():
    response = fit.supply_response(LDO, 100e3)
    values = fit.fit_supply(0.01, 100e3, response)
    assert values["ldo_supply_dc"] == pytest.approx(0.01)
    assert values["ldo_supply_high"] == pytest.approx(0.3, rel=1e-9)
    assert values["ldo_supply_corner"] == pytest.approx(130e3, rel=1e-9)


def test_supply_fit_rejects_lag():
    response = fit.supply_response(LDO, 100e3)
    with pytest.raises(fit.FitError):
        fit.fit_supply(0.01, 100e3, response.conjugate())
    with pytest.raises(fit.FitError):
        fit.fit_supply(0.01, 100e3, -response)


REGULATOR_RUN = {"ldo_vout_v": 2.4, "ldo_divider_ua": 20.0, "ldo_supply_ua": 275.0, "ldo_vpump_v": 3.3,
                 "ldo_loop_gain_db": 74.0, "ldo_crossover_10k_khz": 850.0, "ldo_crossover_100k_khz": 215.0,
                 "ldo_crossover_divider_khz": 140.0, "ldo_vout_100k_v": 2.4, "ldo_vout_divider_v": 2.4,
                 "ldo_dropout_v": 0.025, "supply_dc_re": 1.3e-5, "supply_100k_re": 0.12, "supply_100k_im": 0.16}


def test_regulator_fit_known_answer():
    values = model.fit_ldo(REGULATOR_RUN, "run")
    assert values["ldo_divider_resistance"] == pytest.approx(120e3)
    assert values["ldo_quiescent_current"] == pytest.approx(275e-6 - 240e-6 - 20e-6)
    assert values["ldo_current_10k"] == pytest.approx(260e-6)
    assert values["ldo_current_100k"] == pytest.approx(44e-6)
    assert values["ldo_current_divider"] == pytest.approx(20e-6)
    assert values["ldo_crossover_100k"] == pytest.approx(215e3)
    assert values["ldo_loop_gain"] == pytest.approx(10 ** (74 / 20))
    assert values["ldo_supply_corner"] == pytest.approx(100e3 * 0.16 / (0.12 - 1.3e-5))


@pytest.mark.parametrize("name", ["ldo_crossover_100k_khz", "ldo_vout_divider_v", "supply_100k_im"])
def test_regulator_fit_missing_figure(name):
    run = dict(REGULATOR_RUN)
    del run[name]
    with pytest.raises(model.ModelError):
        model.fit_ldo(run, "run")


def test_regulator_fit_rejects_shut_gate_solution():
    with pytest.raises(model.ModelError):
        model.fit_ldo(dict(REGULATOR_RUN, ldo_vout_100k_v=1e-16), "run")


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    parameters.write(path, {"pump_drop": 0.1, "pump_output_resistance": 1290.5}, "made by the test")
    values = parameters.read(path)
    assert values == {"pump_drop": 0.1, "pump_output_resistance": 1290.5}
    assert path.read_text().startswith("# made by the test")


def test_parameter_file_missing(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / "none.params")


def test_parameter_name_missing():
    values = parameters.read(CASES / "pump_missing_slope.params")
    with pytest.raises(parameters.ParameterError):
        parameters.value(values, "pump_loss_slope")


def test_parameter_file_garbled():
    with pytest.raises(parameters.ParameterError):
        parameters.read(CASES / "pump_garbled.params")


def test_parameter_file_repeated_name(tmp_path):
    path = tmp_path / "twice.params"
    path.write_text("pump_drop = 0.1\npump_drop = 0.2\n")
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)


@pytest.mark.parametrize("case", ["none.params", "pump_missing_slope.params", "pump_garbled.params"])
def test_systemverilog_reader_fails(blocks, case):
    code, figures, log = run_blocks(blocks, CASES / case)
    assert code != 0
    assert "FATAL" in log
    assert "pump_output_current" not in figures


# ---------------------------------------------------------------------------
# Model traces
# ---------------------------------------------------------------------------

def test_trace_missing(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_trace(tmp_path / "none.trace")


def test_trace_garbled(tmp_path):
    path = tmp_path / "garbled.trace"
    path.write_text("time vin input_current vboost vpump vout pulse\n0 0.6 1e-3 1.4 3.7 2.4 0\n25e-9 0.6 x 1.4 3.7 2.4 1\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path)


def test_trace_truncated(tmp_path):
    path = tmp_path / "truncated.trace"
    path.write_text("time vin input_current vboost vpump vout pulse\n0 0.6 1e-3 1.4 3.7 2.4 0\n25e-9 0.6 1e-3\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def synthetic_steps(dip=0.05, overshoot=0.12, tau=20e-6, dwell=1e-3):
    """VOUT at 2.4 V with a dip after the first step and an overshoot after the second."""
    time = numpy.arange(0, 3 * dwell, 50e-9)
    vout = numpy.full(time.size, 2.4)
    for k, size in ((1, -dip), (2, overshoot)):
        after = time > k * dwell
        since = time[after] - time[after][0]
        vout[after] += size * numpy.exp(-since / tau) * (time[after] < (k + 1) * dwell)
    rails = {"vpump": numpy.linspace(3.7, 4.1, time.size), "vboost": numpy.full(time.size, 1.4)}
    return dict({"time": time, "vout": vout}, **rails), [10e3, 0.0, 100e3], dwell


def test_step_figures_known_answer():
    trace, loads, dwell = synthetic_steps()
    rows = model.step_figures(trace, loads, dwell)
    assert rows[0]["dip_mv"] is None
    assert rows[1]["load_from_ohms"] == 10e3 and rows[1]["load_to_ohms"] == 0.0
    assert rows[1]["dip_mv"] == pytest.approx(50, rel=1e-3)
    assert rows[1]["overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert rows[2]["overshoot_mv"] == pytest.approx(120, rel=1e-3)
    assert rows[2]["dip_mv"] == pytest.approx(0, abs=1e-6)
    # within 1 % (24 mV) once the exponential falls below it
    assert rows[1]["settling_us"] == pytest.approx(20 * math.log(50 / 24), rel=0.01)
    assert rows[2]["settling_us"] == pytest.approx(20 * math.log(120 / 24), rel=0.01)
    assert rows[2]["vpump_max_v"] == pytest.approx(4.1, abs=1e-3)


def test_step_figures_truncated_trace_fails():
    trace, loads, dwell = synthetic_steps()
    with pytest.raises(model.ModelError):
        model.step_figures(trace, loads + [10e3], dwell)


def test_decimated_keeps_extremes():
    trace, _, _ = synthetic_steps()
    bins = model.decimated(trace, 300)
    assert len(bins) == 300
    assert min(row["vout_low_v"] for row in bins) == pytest.approx(2.35, abs=1e-6)
    assert max(row["vout_high_v"] for row in bins) == pytest.approx(2.52, abs=1e-6)


def test_record_table_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    model.write_table(path, [{"vin_v": 0.6, "transistor_efficiency_pct": None},
                             {"vin_v": 0.625, "transistor_efficiency_pct": 33.5}], "made by the test")
    rows = model_records.read_table(path)
    assert rows == [{"vin_v": 0.6, "transistor_efficiency_pct": None},
                    {"vin_v": 0.625, "transistor_efficiency_pct": 33.5}]


@pytest.mark.parametrize("text", ["", "# title\nvin_v,load_ohms\n", "# title\nvin_v,load_ohms\n0.6\n",
                                  "# title\nvin_v,load_ohms\n0.6,x\n", "vin_v,load_ohms\n0.6,1e4\n0.65,1e4\n"])
def test_record_table_garbled(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(model_records.RecordError):
        model_records.read_table(path)


def test_record_corner_missing(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.gather(tmp_path)


# ---------------------------------------------------------------------------
# Command exit
# ---------------------------------------------------------------------------

@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))


def test_simulate_fails_on_ngspice_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the model tests")
    path = tmp_path / "broken.sp"
    path.write_text("* broken deck\nr1 a 0 1k\nx1 a 0 nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(model.ModelError):
        model.simulate(path)


def test_main_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model", "sweep"]) != 0


def test_main_failed_run_exits_nonzero(monkeypatch, signoff_environment, capsys):
    def failed(folder):
        raise model.ModelError("ngspice exit 1")
    monkeypatch.setitem(model.COMMANDS, "sweep", failed)
    assert model.main(["model", "sweep"]) == 1
    assert "vout_min_v" not in capsys.readouterr().out


def test_main_unfinite_figure_exits_nonzero(monkeypatch, signoff_environment):
    monkeypatch.setitem(model.COMMANDS, "sweep", lambda folder: {"vout_min_v": float("nan")})
    assert model.main(["model", "sweep"]) == 1


def test_records_written_from_every_corner(tmp_path):
    trace, loads, dwell = synthetic_steps()
    steps = model.step_figures(trace, loads, dwell)
    points = [{"vin_v": vin, "load_ohms": load, "efficiency_pct": 30 + 10 * vin, "vout_v": 2.4, "ripple_mv": 5.0,
               "transistor_efficiency_pct": None, "transistor_vout_v": None} for vin in (0.6, 0.75)
              for load in (8e3, 10e3, 12e3)]
    points[2].update(transistor_efficiency_pct=35.0, transistor_vout_v=2.401)
    for corner in model_records.CORNERS:
        folder = tmp_path / "run" / "spec" / model_records.BENCH / corner
        folder.mkdir(parents=True)
        model.write_table(folder / "sweep.csv", points, "made by the test")
        model.write_table(folder / "steps.csv", steps, "made by the test")
        model.write_table(folder / "steps_trace.csv", model.decimated(trace, 300), "made by the test")
        parameters.write(folder / "model.params", {"ldo_loop_gain": 5000.0}, "made by the test")
        write_ac_record(tmp_path / "run" / "spec" / model_records.AC_BENCH / corner)
    out = tmp_path / "doc"
    assert model_records.main(["model_records", str(tmp_path / "run"), str(out)]) == 0
    for name in ("parameters.csv", "sweep.csv", "steps.csv", "steps_trace.csv", "rectifier_parameters.csv",
                 "ac.csv", "ac_trace.csv", "cold_start.csv"):
        lines = (out / name).read_text().splitlines()
        assert lines[0].startswith("# ") and "model-records" in lines[0]
        assert lines[1].startswith("corner,") or lines[1].startswith("parameter,")
    assert len((out / "steps_trace.csv").read_text().splitlines()) == 2 + 3 * 300
    assert len((out / "ac_trace.csv").read_text().splitlines()) == 2 + 3 * 4 * model_records.AC_POINTS
    assert "rectifier_path_resistance" in (out / "rectifier_parameters.csv").read_text()
    for name in ("efficiency_output.png", "load_steps.png", "ac_input.png", "cold_start.png"):
        assert (out / name).stat().st_size > 10e3


def synthetic_ac_trace(bins=2000, duration=0.5):
    time = numpy.linspace(duration / bins, duration, bins)
    ripple = 0.02 * numpy.sin(2 * math.pi * 100 * time)
    return {"time": time, "vin_low": 0.70 + ripple - 0.001, "vin_high": 0.70 + ripple + 0.001,
            "vout_low": numpy.full(bins, 2.39), "vout_high": numpy.full(bins, 2.41), "vboost": numpy.full(bins, 1.4),
            "vpump": numpy.full(bins, 3.8), "emf_energy": 2e-3 * time, "output_energy": 1e-3 * time,
            "pulses": numpy.full(bins, 40.0), "stopped": (time % 0.01 > 0.008).astype(float)}


def write_ac_record(folder):
    folder.mkdir(parents=True)
    trace = synthetic_ac_trace()
    rows = []
    for name in model_records.AC_RUNS:
        model.write_table(folder / name, model.binned(trace, 1000), "made by the test")
        rows.append(dict({"emf_v": 0.9, "frequency_hz": 100.0}, **model.ac_figures(trace)))
    model.write_table(folder / "ac.csv", rows, "made by the test")
    model.write_table(folder / "cold_start.csv", model.binned(trace, 1000), "made by the test")
    parameters.write(folder / "model.params", {"ldo_loop_gain": 5000.0, "rectifier_path_resistance": 0.8,
                                               "coil_resistance": 10.0}, "made by the test")


def test_records_name_a_corner_without_ac_record(tmp_path, capsys):
    test_records_written_from_every_corner(tmp_path)
    shutil.rmtree(tmp_path / "run" / "spec" / model_records.AC_BENCH / "slow_cold")
    out = tmp_path / "doc_missing"
    assert model_records.main(["model_records", str(tmp_path / "run"), str(out)]) == 1
    assert "no AC record of corner slow_cold" in capsys.readouterr().err
    lines = (out / "ac.csv").read_text().splitlines()
    assert "no record of slow_cold" in lines[0]
    assert not any(line.startswith("slow_cold,") for line in lines)
    assert (out / "ac_input.png").stat().st_size > 10e3


def test_ac_figures_known_answer():
    figures = model.ac_figures(synthetic_ac_trace())
    assert figures["efficiency_pct"] == pytest.approx(50.0)
    assert figures["vin_min_v"] == pytest.approx(0.70 - 0.021, abs=1e-4)
    assert figures["vin_max_v"] == pytest.approx(0.70 + 0.021, abs=1e-4)
    assert figures["vout_min_v"] == pytest.approx(2.39)
    assert figures["stopped_pct"] == pytest.approx(20.0, abs=0.5)


def test_ac_figures_swapped_energy_fails():
    trace = synthetic_ac_trace()
    trace["emf_energy"] = -trace["emf_energy"]
    with pytest.raises(model.ModelError):
        model.ac_figures(trace)


def test_ac_figures_short_trace_fails():
    trace = synthetic_ac_trace(bins=20, duration=0.05)
    with pytest.raises(model.ModelError):
        model.ac_figures(trace)


def test_cold_start_figures_known_answer():
    time = numpy.linspace(1e-3, 0.3, 300)
    vin = numpy.minimum(time / 0.2 * 0.65, 0.7)
    vout = numpy.where(time > 0.19, 2.4, 0.5)
    trace = {"time": time, "vin_low": vin, "vin_high": vin, "vout_low": vout, "vout_high": vout}
    figures = model.cold_start_figures(trace, 2.4)
    assert figures["vin_release_ms"] == pytest.approx(185, abs=1.5)
    assert figures["regulation_ms"] == pytest.approx(190, abs=1.5)
    with pytest.raises(model.ModelError):
        model.cold_start_figures(dict(trace, vout_low=vout * 0, vout_high=vout * 0), 2.4)


def test_records_fail_without_a_corner(tmp_path):
    folder = tmp_path / "run" / "spec" / model_records.BENCH / "tt"
    folder.mkdir(parents=True)
    assert model_records.main(["model_records", str(tmp_path / "run"), str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc").exists()
