# ---------------------------------------------------------------------------
# test_post.py   Whole-macro figures from a synthetic chain run
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

import rawfile
from awalift import post

TIME = numpy.linspace(0, 100e-6, 100001)


def _chain(folder, input_amps=1.6e-3 / 0.6):
    tau, overshoot = 5e-6, 0.1
    vout = 2.4 * (1 - numpy.exp(-TIME / tau))
    vout += numpy.where(TIME > 40e-6, 0.005 * numpy.sin(2 * math.pi * 1e6 * TIME), 0)
    after = TIME > 60e-6
    vout[after] = 2.41 + overshoot * numpy.exp(-(TIME[after] - 60e-6) / 2e-6)
    vout += numpy.where(TIME > 80e-6, 0.008 * numpy.sin(2 * math.pi * 1e6 * TIME), 0)
    pulse = ((TIME % 250e-9) < 100e-9) * 1.4
    columns = {
        "time": TIME, "v(vout)": vout, "v(xdut.pulse)": pulse, "v(xdut.vddh)": numpy.full_like(TIME, 1.4),
        "v(vin)": numpy.full_like(TIME, 0.6), "i(vmeas)": numpy.full_like(TIME, input_amps),
        "v(xdut.vboost)": numpy.full_like(TIME, 1.4), "v(xdut.vpump)": numpy.full_like(TIME, 3.7),
    }
    rawfile.write(folder / "chain.raw", columns)
    (folder / "run.sp").write_text("* chain\nx1 vout xdut.vddh 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n")


def test_chain_known_answers(tmp_path):
    _chain(tmp_path)
    figures = post.chain(tmp_path)
    assert figures["vout_low_v"] == pytest.approx(2.4, abs=1e-4)
    assert figures["vout_high_v"] == pytest.approx(2.41, abs=1e-4)
    assert figures["ripple_low_mv"] == pytest.approx(10.0, rel=2e-2)
    assert figures["ripple_high_mv"] == pytest.approx(16.0, rel=1e-3)
    assert figures["start_us"] == pytest.approx(5 * math.log(50), rel=1e-3)
    assert figures["step_us"] == pytest.approx(2 * math.log(0.1 / (0.02 * 2.41)), rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(36.0, rel=1e-3)
    assert figures["stress_v"] == pytest.approx(2.51, abs=1e-3)


def test_chain_with_reversed_input_current_fails(tmp_path, capsys):
    _chain(tmp_path, input_amps=-1.6e-3 / 0.6)
    assert post.main(["post", "chain", str(tmp_path)]) == 1
    assert "input power" in capsys.readouterr().err


def test_chain_with_truncated_raw_fails(tmp_path, capsys):
    _chain(tmp_path)
    text = (tmp_path / "chain.raw").read_text()
    (tmp_path / "chain.raw").write_text(text[: len(text) // 2])
    assert post.main(["post", "chain", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_chain_without_raw_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("* chain\n.end\n")
    assert post.main(["post", "chain", str(tmp_path)]) == 1
    assert "No such file" in capsys.readouterr().err


def test_unknown_bench():
    assert post.main(["post", "ripple"]) == 2


def _cold_start(folder, cut_at=None, silent=()):
    """Switch pulses of 100 ns every 250 ns from 3 us, RUN rising at 7.1 us, one pulse cut to 40 ns after it."""
    time = numpy.linspace(0, 8e-6, 80001)
    phase = time % 250e-9
    gate = ((phase >= 20e-9) & (phase < 120e-9) & (time > 3e-6)).astype(float) * 1.1
    gate[(time > 7.31e-6) & (time < 7.37e-6)] = 0          # handover pulse from 7.27 us, cut to 40 ns
    if cut_at is not None:
        gate[(time > cut_at) & (time < cut_at + 30e-9)] = 0
    for moment in silent:
        gate[(time > moment - 10e-9) & (time < moment + 200e-9)] = 0
    run = numpy.where(time > 7.1e-6, 1.0, 0.0)
    current = numpy.where(time < 3e-6, 0.0, 0.012 * numpy.minimum(phase, 100e-9) / 100e-9 * (phase < 200e-9))
    columns = {"time": time, "v(xdut.xswitch.gate)": gate, "v(xdut.run)": run, "v(xdut.vddh)": 0.6 + 0.3 * run,
               "i(lext)": current, "v(xdut.vcasc)": numpy.full_like(time, 1.1)}
    rawfile.write(folder / "cold_start_cycles.raw", columns)


def test_cold_start_known_answers(tmp_path):
    _cold_start(tmp_path)
    figures = post.cold_start_cycles(tmp_path)
    # the window ends one period before RUN, so the cut pulse is left out
    assert figures["gate_high_ns"] == pytest.approx(100, abs=0.5)
    assert figures["missed_cycles"] == 0
    assert figures["longest_gap_ns"] == pytest.approx(250, abs=0.5)
    assert figures["first_pulse_ma"] == pytest.approx(12, rel=1e-3)
    assert figures["vcasc_min_v"] == pytest.approx(1.1)


def test_cold_start_short_pulse_and_missed_cycle(tmp_path):
    _cold_start(tmp_path, cut_at=5.1e-6, silent=[5.77e-6])
    figures = post.cold_start_cycles(tmp_path)
    # the pulse from 5.02 us is cut at 5.1 us, 80 ns; the one at 5.77 us is gone
    assert figures["gate_high_ns"] == pytest.approx(80, abs=0.5)
    assert figures["missed_cycles"] == 1
    assert figures["longest_gap_ns"] == pytest.approx(500, abs=0.5)


def test_cold_start_without_pulses_fails(tmp_path, capsys):
    _cold_start(tmp_path, silent=[3e-6 + 250e-9 * index for index in range(21)])
    assert post.main(["post", "cold_start_cycles", str(tmp_path)]) == 1
    assert "no switch pulse" in capsys.readouterr().err
