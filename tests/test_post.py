# ---------------------------------------------------------------------------
# test_post.py   Whole-macro figures from a synthetic chain run
# ---------------------------------------------------------------------------
import math
import pathlib

import numpy
import pytest

import rawfile
from awalift import post

STAND_IN = pathlib.Path(__file__).resolve().parent / "cases" / "reservoirs" / "sky130_fd_pr_stand_in.spice"

TIME = numpy.linspace(0, 65e-6, 65001)


def _chain(folder, input_amps=1.6e-3 / 0.6):
    tau, overshoot = 4e-6, 0.1
    vout = 2.4 * (1 - numpy.exp(-TIME / tau))
    vout += numpy.where(TIME > 35e-6, 0.005 * numpy.sin(2 * math.pi * 1e6 * TIME), 0)
    after = TIME > 50e-6
    vout[after] = 2.41 + overshoot * numpy.exp(-(TIME[after] - 50e-6) / 0.5e-6)
    vout += numpy.where(TIME > 53e-6, 0.008 * numpy.sin(2 * math.pi * 1e6 * TIME), 0)
    pulse = ((TIME % 250e-9) < 100e-9) * 1.4
    columns = {
        "time": TIME, "v(vout)": vout, "v(xdut.pulse)": pulse, "v(xdut.vddh)": numpy.full_like(TIME, 1.4),
        "v(vin)": numpy.full_like(TIME, 0.6), "i(v.xharvester.vmeas)": numpy.full_like(TIME, input_amps),
        "v(xdut.vboost)": numpy.full_like(TIME, 1.4), "v(xdut.vpump)": numpy.full_like(TIME, 3.7),
    }
    columns |= _substrate_pnps()
    rawfile.write(folder / "chain.raw", columns)
    (folder / "run.sp").write_text(CHAIN_DECK)
    (folder / "cells.spice").write_text("* cells\n")


# The corner's header stands in with linear reservoir devices: 11.2 nF on
# VBOOST, 1.5 nF on VPUMP and 1.0 nF on VOUT.
CHAIN_DECK = f"""* chain
.include {STAND_IN}
.include cells.spice
.subckt awalift vin lx vddh vcasc topa gnd
xsub_rectifier gnd vboost lx sky130_fd_pr__pnp_05v5_W0p68L0p68 m=3142
xsub_cascode_a gnd vcasc topa sky130_fd_pr__pnp_05v5_W0p68L0p68 m=60
xboost_mim vboost gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2800
xboost_mos gnd vboost gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=20 m=2800
xpump_mim vpump gnd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=1200
.ends awalift
xdut vin lx xdut.vddh vcasc topa 0 awalift
x1 vout xdut.vddh 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xout vout 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1250
.end
"""


def _substrate_pnps():
    """20 uA from the rectifier PNP, whose well takes 1 pC in the first 10 us, and 2 uA from one cascode PNP."""
    rectifier = "@q.xdut.xsub_rectifier.qsky130_fd_pr__pnp_05v5_w0p68l0p68"
    cascode = "@q.xdut.xsub_cascode_a.qsky130_fd_pr__pnp_05v5_w0p68l0p68"
    return {
        f"i({rectifier}[ic])": numpy.full_like(TIME, -20e-6), f"{rectifier}[qbc]": -1e-12 * numpy.minimum(TIME / 10e-6, 1),
        f"i({cascode}[ic])": numpy.full_like(TIME, -2e-6), f"{cascode}[qbc]": numpy.zeros_like(TIME),
    }


def test_chain_known_answers(tmp_path):
    _chain(tmp_path)
    figures = post.chain(tmp_path)
    assert figures["vout_low_v"] == pytest.approx(2.4, abs=1e-4)
    assert figures["vout_high_v"] == pytest.approx(2.41, abs=1e-4)
    assert figures["ripple_low_mv"] == pytest.approx(10.0, rel=2e-2)
    assert figures["ripple_high_mv"] == pytest.approx(16.0, rel=1e-3)
    assert figures["start_us"] == pytest.approx(4 * math.log(50), rel=1e-3)
    assert figures["step_us"] == pytest.approx(0.5 * math.log(0.1 / (0.02 * 2.41)), rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(36.0, rel=1e-3)
    assert figures["stress_v"] == pytest.approx(2.51, abs=1e-3)
    assert figures["substrate_nc"] == pytest.approx(22e-6 * 4 * math.log(50) * 1e3, rel=1e-3)
    assert figures["substrate_injected_nc"] == pytest.approx(22e-6 * 4 * math.log(50) * 1e3 - 1e-3, rel=1e-3)


def test_chain_with_an_unsaved_pnp_fails(tmp_path, capsys):
    _chain(tmp_path)
    deck = CHAIN_DECK.replace(".ends awalift", "xsub_precharge gnd vcasc vin sky130_fd_pr__pnp_05v5_W0p68L0p68 m=38\n.ends awalift")
    (tmp_path / "run.sp").write_text(deck)
    assert post.main(["post", "chain", str(tmp_path)]) == 1
    assert "xsub_precharge" in capsys.readouterr().err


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
               "i(l.xinductor.lext)": current, "v(xdut.vcasc)": numpy.full_like(time, 1.1)}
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


def _late_phase_start(folder, run_at, silent=()):
    """Switch pulses of 110 ns from 141 ns into each period, as at slow_cold_low_rc, RUN rising at run_at."""
    time = numpy.linspace(0, 8e-6, 80001)
    phase = time % 250e-9
    gate = ((phase >= 141e-9) | (phase < 1e-9)) & (time > 3e-6)
    gate = gate.astype(float) * 1.1
    for moment in silent:
        gate[(time > moment - 10e-9) & (time < moment + 200e-9)] = 0
    run = numpy.where(time > run_at, 1.0, 0.0)
    columns = {"time": time, "v(xdut.xswitch.gate)": gate, "v(xdut.run)": run, "v(xdut.vddh)": 0.6 + 0.3 * run,
               post.INDUCTOR_AMPS: numpy.full_like(time, 0.012), "v(xdut.vcasc)": numpy.full_like(time, 1.1)}
    rawfile.write(folder / "cold_start_cycles.raw", columns)


def test_cold_start_pulse_across_the_window_end(tmp_path):
    # the window ends at 6.648 us, 7 ns into the pulse from 6.641 us, which is left out but not missed
    _late_phase_start(tmp_path, run_at=6.898e-6)
    figures = post.cold_start_cycles(tmp_path)
    assert figures["gate_high_ns"] == pytest.approx(110, abs=0.5)
    assert figures["missed_cycles"] == 0


def test_cold_start_missed_cycle_late_phase(tmp_path):
    _late_phase_start(tmp_path, run_at=6.898e-6, silent=[5.141e-6, 6.391e-6])
    assert post.cold_start_cycles(tmp_path)["missed_cycles"] == 2


def test_cold_start_early_handover(tmp_path, capsys):
    # a handover at 4.5 us moves the window on VIN back to 3.25 us, where a pulse is missing
    _late_phase_start(tmp_path, run_at=4.498e-6, silent=[3.391e-6])
    figures = post.cold_start_cycles(tmp_path)
    assert figures["gate_high_ns"] == pytest.approx(110, abs=0.5)
    assert figures["missed_cycles"] == 1
    _late_phase_start(tmp_path, run_at=1.2e-6)
    assert post.main(["post", "cold_start_cycles", str(tmp_path)]) == 1
    assert "too early" in capsys.readouterr().err
