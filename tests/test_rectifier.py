# ---------------------------------------------------------------------------
# test_rectifier.py   Post-processing of the input rectifier bench
# ---------------------------------------------------------------------------
import shutil

import numpy
import pytest

import rawfile
from awalift import rectifier
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def _folder(tmp_path, columns):
    shutil.copy(CASES / "stress_case.sp", tmp_path / "run.sp")
    rawfile.write(tmp_path / "rectifier_ac.raw", columns)
    return tmp_path


def test_stress_of_known_run(tmp_path, capsys):
    time = numpy.linspace(0, 1e-3, 101)
    # the 1.8 V device sees drain - gate = 1.9 V at 0.6 ms, and drain alone 1.5 V
    drain = numpy.where(numpy.isclose(time, 0.6e-3), 1.5, 0.5)
    gate = numpy.where(numpy.isclose(time, 0.6e-3), -0.4, 0.0)
    folder = _folder(tmp_path, {"time": time, "v(drain)": drain, "v(gate)": gate, "v(high)": 3 + 0 * time})
    assert rectifier.main(["rectifier", "rectifier_ac", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "stress_v = 1.9\n" in out
    assert "0.6000 ms" in out


def test_missing_terminal_fails(tmp_path, capsys):
    time = numpy.linspace(0, 1e-3, 11)
    folder = _folder(tmp_path, {"time": time, "v(drain)": time})
    assert rectifier.main(["rectifier", "rectifier_ac", str(folder)]) == 1
    assert "not saved" in capsys.readouterr().err


def test_missing_raw_fails(tmp_path, capsys):
    shutil.copy(CASES / "stress_case.sp", tmp_path / "run.sp")
    assert rectifier.main(["rectifier", "rectifier_ac", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_truncated_raw_fails(tmp_path, capsys):
    time = numpy.linspace(0, 1e-3, 11)
    folder = _folder(tmp_path, {"time": time, "v(drain)": time, "v(gate)": time})
    text = (folder / "rectifier_ac.raw").read_text()
    (folder / "rectifier_ac.raw").write_text(text[: len(text) // 2])
    assert rectifier.main(["rectifier", "rectifier_ac", str(folder)]) == 1


@pytest.mark.parametrize("argv", [["rectifier"], ["rectifier", "chain"]])
def test_unknown_bench_is_refused(argv):
    assert rectifier.main(argv) == 2
