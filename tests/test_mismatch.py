# ---------------------------------------------------------------------------
# test_mismatch.py   Mismatch record of a sign-off run
# ---------------------------------------------------------------------------
import json
import pathlib

import pytest

from awalift import mismatch

CONFIG = """
[[spec]]
name    = "stress_no_load"
figure  = "no_load.stress_v"
max     = 1.98
unit    = "V"
samples = 3
"""


def _run(tmp_path, values, status="pass", corners=("fast_hot",), config=CONFIG):
    (tmp_path / "record.toml").write_text(config)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"stress_no_load,{corner} sample {number},{value},V,schematic"
              for corner in corners for number, value in enumerate(values, 1)]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    report = {"verdict": "PASS", "version": "1.6c", "checks": {"spec": {"items": [{"name": "stress_no_load", "status": status}]}}}
    (run / "report.json").write_text(json.dumps(report))
    return str(tmp_path / "record.toml"), str(run), str(tmp_path / "out.rst")


@pytest.mark.parametrize("values", [(1.70, 1.85, 1.75), (1.85, 1.75, 1.70)])
def test_worst_is_the_highest_in_either_order(tmp_path, values):
    config, run, output = _run(tmp_path, values)
    assert mismatch.main(["mismatch", config, run, output, "Stress with mismatch"]) == 0
    rows = mismatch.sampled_rows(config)
    found, _ = mismatch.read_samples(run, rows)
    summary, faults = mismatch.summary_lines(rows, found, {"stress_no_load": "pass"})
    assert summary[0][1] == "fast_hot"
    assert summary[0][5] == "1.85"
    assert summary[0][6] == "1.767"
    assert summary[0][8] == "0"
    assert faults == []


def test_each_corner_has_its_own_worst(tmp_path):
    config, run, output = _run(tmp_path, (1.70, 1.85, 1.75), corners=("slow_cold", "fast_hot"),
                               config=CONFIG + 'corners = ["slow_cold", "fast_hot"]\n')
    rows = mismatch.sampled_rows(config)
    found, _ = mismatch.read_samples(run, rows)
    found["stress_no_load"][("slow_cold", 2)] = 1.90
    summary, faults = mismatch.summary_lines(rows, found, {"stress_no_load": "pass"})
    assert [(line[1], line[5], line[8]) for line in summary] == [("fast_hot", "1.85", "0"), ("slow_cold", "1.9", "0")]
    assert faults == []


def test_missing_corner_fails(tmp_path, capsys):
    config, run, output = _run(tmp_path, (1.70, 1.85, 1.75), config=CONFIG + 'corners = ["slow_cold", "fast_hot"]\n')
    assert mismatch.main(["mismatch", config, run, output, "Stress with mismatch"]) == 1
    assert "at fast_hot, not at fast_hot, slow_cold" in capsys.readouterr().err


def test_short_corner_fails(tmp_path, capsys):
    config, run, output = _run(tmp_path, (1.70, 1.85, 1.75), corners=("slow_cold", "fast_hot"),
                               config=CONFIG + 'corners = ["slow_cold", "fast_hot"]\n')
    lines = (pathlib.Path(run) / "spec" / "values.csv").read_text().splitlines()
    (pathlib.Path(run) / "spec" / "values.csv").write_text("\n".join(line for line in lines if line != "stress_no_load,slow_cold sample 3,1.75,V,schematic") + "\n")
    assert mismatch.main(["mismatch", config, run, output, "Stress with mismatch"]) == 1
    assert "2 samples of stress_no_load at slow_cold, not 3" in capsys.readouterr().err


def test_a_miss_is_counted_and_must_agree_with_the_report(tmp_path, capsys):
    config, run, output = _run(tmp_path, (1.70, 1.99, 1.75), status="pass")
    assert mismatch.main(["mismatch", config, run, output, "Stress with mismatch"]) == 1
    assert "1 samples outside its limit" in capsys.readouterr().err
    assert "     - miss" in open(output).read()


def test_missing_sample_fails(tmp_path, capsys):
    config, run, output = _run(tmp_path, (1.70, 1.75))
    assert mismatch.main(["mismatch", config, run, output, "Stress with mismatch"]) == 1
    assert "2 samples of stress_no_load at fast_hot, not 3" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    config, run, output = _run(tmp_path, (1.70, "1.7x", 1.75))
    assert mismatch.main(["mismatch", config, run, output, "Stress with mismatch"]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    config, _, output = _run(tmp_path, (1.70, 1.75, 1.80))
    assert mismatch.main(["mismatch", config, str(tmp_path / "none"), output, "Stress with mismatch"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_drawn_cells_are_named(tmp_path):
    config, run, output = _run(tmp_path, (1.70, 1.75, 1.80))
    assert mismatch.drawn_cells(config) == []
    (tmp_path / "record.toml").write_text(CONFIG + '\n[[cell]]\nname = "pump"\nlayout = "pump.gds"\n')
    assert mismatch.main(["mismatch", config, run, output, "Stress with mismatch"]) == 0
    assert "with pump extracted from its layout" in open(output).read()
