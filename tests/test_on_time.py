# ---------------------------------------------------------------------------
# test_on_time.py   Switch on-time and sag recovery figures
# ---------------------------------------------------------------------------
import numpy
import pytest

import rawfile
from awalift import measure, on_time, raw

TIME = numpy.linspace(0, 5e-6, 50001)


def _gate(widths, starts, high=1.2):
    """Gate wave with pulses of the given widths in seconds starting at the given times."""
    wave = numpy.zeros_like(TIME)
    for width, start in zip(widths, starts):
        wave[(TIME >= start) & (TIME < start + width)] = high
    return wave


# ---------------------------------------------------------------------------
# Longest stretch above a level
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(110e-9, 300e-9), (300e-9, 110e-9)])
def test_longest_pulse_in_either_order(order):
    wave = _gate(order, (2.0e-6, 3.0e-6))
    assert on_time.longest_high(TIME, wave, 0.3, 1.5e-6, 5e-6) == pytest.approx(300e-9, abs=0.5e-9)


def test_pulse_cut_by_window_end_counts_to_the_end():
    wave = _gate((110e-9, 10e-6), (2.0e-6, 4.5e-6))
    assert on_time.longest_high(TIME, wave, 0.3, 1.5e-6, 5e-6) == pytest.approx(500e-9, abs=0.5e-9)


def test_gate_high_over_whole_window():
    wave = numpy.full_like(TIME, 1.2)
    assert on_time.longest_high(TIME, wave, 0.3, 1.5e-6, 5e-6) == pytest.approx(3.5e-6, rel=1e-9)


def test_gate_never_high_reads_zero():
    assert on_time.longest_high(TIME, numpy.zeros_like(TIME), 0.3, 1.5e-6, 5e-6) == 0.0


def test_truncated_gate_fails():
    with pytest.raises(measure.MeasureError, match="length"):
        on_time.longest_high(TIME, numpy.zeros(TIME.size // 2), 0.3, 1.5e-6, 5e-6)


def test_window_past_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        on_time.longest_high(TIME, numpy.zeros_like(TIME), 0.3, 1.5e-6, 8e-6)


# ---------------------------------------------------------------------------
# Recovery into the band
# ---------------------------------------------------------------------------

def test_known_recovery():
    vout = numpy.where(TIME < 3.2e-6, 2.0, 2.40)
    assert on_time.recovery_time(TIME, vout, 2.40, 0.02, 2e-6, 5e-6) == pytest.approx(1.2e-6, abs=1e-9)


def test_last_excursion_counts():
    vout = numpy.where((TIME > 2.5e-6) & (TIME < 2.6e-6), 2.0, 2.40)
    vout[(TIME > 3.9e-6) & (TIME < 4.0e-6)] = 2.5
    assert on_time.recovery_time(TIME, vout, 2.40, 0.02, 2e-6, 5e-6) == pytest.approx(2.0e-6, abs=1e-9)


def test_never_leaving_the_band_reads_zero():
    assert on_time.recovery_time(TIME, numpy.full_like(TIME, 2.41), 2.40, 0.02, 2e-6, 5e-6) == 0.0


def test_still_outside_at_the_end_fails():
    with pytest.raises(measure.MeasureError, match="still outside"):
        on_time.recovery_time(TIME, numpy.full_like(TIME, 1.1), 2.40, 0.02, 2e-6, 5e-6)


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------

def _on_time_run(folder, gate):
    columns = {"time": TIME, "v(xswitch.gate)": gate, "i(v.xharvester.vmeas)": numpy.where(TIME > 3e-6, 20e-3, 3e-3)}
    rawfile.write(folder / "on_time.raw", columns)


def test_on_time_figures(tmp_path):
    _on_time_run(tmp_path, _gate((110e-9, 190e-9), (2.0e-6, 3.5e-6)))
    figures = on_time.on_time(tmp_path)
    assert figures["on_max_ns"] == pytest.approx(190, abs=0.5)
    assert figures["input_ma"] == pytest.approx(20, rel=1e-3)
    assert figures["input_peak_ma"] == pytest.approx(20, rel=1e-6)


def test_on_time_without_gate_fails(tmp_path):
    rawfile.write(tmp_path / "on_time.raw", {"time": TIME, "i(v.xharvester.vmeas)": numpy.zeros_like(TIME)})
    with pytest.raises(raw.RawError, match="gate"):
        on_time.on_time(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(raw.RawError):
        on_time.on_time(tmp_path)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "on_time.raw").write_text("Title: test case\nNo. Variables: 3\nValues:\n 0 1e-9\n")
    with pytest.raises(raw.RawError):
        on_time.on_time(tmp_path)


def test_sag_figures(tmp_path):
    time = numpy.linspace(0, 32e-6, 32001)
    vout = numpy.full_like(time, 2.40)
    vout[(time > 8e-6) & (time < 12e-6)] = 1.9
    vout[(time > 25e-6) & (time < 28e-6)] = 2.30
    amps = numpy.where((time > 4e-6) & (time < 5e-6), 12e-3, 3e-3)
    rawfile.write(tmp_path / "input_sag.raw", {"time": time, "v(vout)": vout, "i(vmeas)": amps})
    figures = on_time.input_sag(tmp_path)
    assert figures["vout_min_v"] == pytest.approx(1.9)
    assert figures["input_max_ma"] == pytest.approx(12, rel=1e-6)
    assert figures["input_recovery_us"] == pytest.approx(2.0, abs=2e-3)
    assert figures["clock_recovery_us"] == pytest.approx(1.0, abs=2e-3)
