# ---------------------------------------------------------------------------
# test_ac_start.py   AC cold-start figures
# ---------------------------------------------------------------------------
import numpy

import rawfile
from awalift import ac_start


def _run(tmp_path, time, vin, capsys):
    rawfile.write(tmp_path / "rectifier_start.raw", {"time": time, "v(vin)": vin})
    code = ac_start.main(["ac_start", str(tmp_path)])
    return code, capsys.readouterr()


def test_known_rise(tmp_path, capsys):
    # rises at 10 V/s from zero, so it passes 0.60 V at 60 ms and ends at 0.8 V
    time = numpy.linspace(0, 80e-3, 801)
    code, out = _run(tmp_path, time, 10 * time, capsys)
    assert code == 0
    assert "pass_ms = 60\n" in out.out
    assert "vin_max_v = 0.8\n" in out.out


def test_first_crossing_counts(tmp_path, capsys):
    # passes 0.60 V at 30 ms, falls back below and passes again at 70 ms
    time = numpy.linspace(0, 100e-3, 1001)
    vin = 0.6 + 0.1 * numpy.sin(2 * numpy.pi * (time - 30e-3) / 80e-3)
    vin = numpy.where(time < 30e-3, 20 * time, vin)
    code, out = _run(tmp_path, time, vin, capsys)
    assert code == 0
    assert "pass_ms = 30\n" in out.out


def test_stall_has_no_crossing(tmp_path, capsys):
    time = numpy.linspace(0, 80e-3, 801)
    vin = 0.45 * (1 - numpy.exp(-time / 10e-3))
    code, out = _run(tmp_path, time, vin, capsys)
    assert code == 0
    assert "pass_ms =" not in out.out
    assert "never passes" in out.out
    assert "vin_max_v = 0.4498" in out.out


def test_falling_rail_is_no_pass(tmp_path, capsys):
    # a rail that starts above the target is refused, not read as a pass
    time = numpy.linspace(0, 80e-3, 801)
    code, out = _run(tmp_path, time, 0.7 - time, capsys)
    assert code == 1
    assert "not from zero" in out.err


def test_missing_raw_fails(tmp_path, capsys):
    assert ac_start.main(["ac_start", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_truncated_raw_fails(tmp_path, capsys):
    time = numpy.linspace(0, 80e-3, 801)
    rawfile.write(tmp_path / "rectifier_start.raw", {"time": time, "v(vin)": 10 * time})
    text = (tmp_path / "rectifier_start.raw").read_text()
    (tmp_path / "rectifier_start.raw").write_text(text[: len(text) // 2])
    assert ac_start.main(["ac_start", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path, capsys):
    time = numpy.linspace(0, 80e-3, 801)
    rawfile.write(tmp_path / "rectifier_start.raw", {"time": time, "v(vout)": 10 * time})
    assert ac_start.main(["ac_start", str(tmp_path)]) == 1
