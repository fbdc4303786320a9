# ---------------------------------------------------------------------------
# test_crossings.py   Crossing-corner table from a synthetic run
# ---------------------------------------------------------------------------
import json

import pytest

from awalift import crossings

LIMITS = """
[[spec]]
name   = "ldo_offset"
figure = "ldo_dc.vout_v"
min    = 2.304
max    = 2.496
unit   = "V"
"""

PROJECT = """
[[spec]]
name   = "selector_sag"
figure = "selector.sag_mv"
max    = 100
unit   = "mV"
at     = {ramp_us = [2, 40]}
"""

CONFIG = """
[[corner]]
name    = "cold"
process = "ss"
vdd     = 0.60
temp    = 0
params  = {vboost = 1.30, vpump = 2.9}

[[corner]]
name    = "hot"
process = "ff"
vdd     = 0.60
temp    = 70
res     = "high"
cap     = "high"
params  = {vboost = 1.50, vpump = 4.5}
""" + LIMITS + PROJECT

VALUES = """row,where,value,unit,netlist
ldo_offset,cold,2.401,V,schematic
ldo_offset,hot,2.398,V,schematic
selector_sag,cold ramp_us=2,43.2,mV,schematic
selector_sag,cold ramp_us=40,12.5,mV,schematic
selector_sag,hot ramp_us=2,112.0,mV,schematic
selector_sag,hot ramp_us=40,8.0,mV,schematic
"""


def _run(folder, values=VALUES, config=CONFIG, items=None):
    sources = {"specification": folder / "limits.toml", "project": folder / "project.toml"}
    sources["specification"].write_text(LIMITS)
    sources["project"].write_text(PROJECT)
    (folder / "config.toml").write_text(config)
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec" / "values.csv").write_text(values)
    items = items or {"ldo_offset": "pass", "selector_sag": "fail"}
    report = {"version": "1.0", "verdict": "FAIL",
              "checks": {"spec": {"items": [{"name": name, "status": status} for name, status in items.items()]}}}
    (folder / "report.json").write_text(json.dumps(report))
    return sources


def _table(folder, sources):
    corners, rows = crossings.load_rows(folder / "config.toml", sources)
    names = [corner["name"] for corner in corners]
    values, netlists = crossings.read_values(folder, names, rows)
    _, _, statuses = crossings.read_report(folder)
    return crossings.judge_lines(names, rows, values, statuses), netlists


def test_known_run(tmp_path):
    (lines, faults), netlists = _table(tmp_path, _run(tmp_path))
    assert faults == []
    assert netlists == {"schematic"}
    assert lines[0] == ["bias", "ldo_dc.vout_v", "specification ldo_offset", "2.304 to 2.496 V", "2.401", "2.398", "pass"]
    assert lines[1] == ["supply_select", "selector.sag_mv (ramp_us = 2)", "project selector_sag", "≤ 100 mV",
                        "43.2", "112 (miss)", "miss"]
    assert lines[2][-3:] == ["12.5", "8", "pass"]


def test_miss_at_either_corner(tmp_path):
    swapped = VALUES.replace("cold ramp_us=2,43.2", "cold ramp_us=2,112.0").replace("hot ramp_us=2,112.0", "hot ramp_us=2,43.2")
    (lines, faults), _ = _table(tmp_path, _run(tmp_path, swapped))
    assert faults == []
    assert lines[1][-3:] == ["112 (miss)", "43.2", "miss"]


def test_limits_both_sides(tmp_path):
    low = VALUES.replace("cold,2.401", "cold,2.2").replace("hot,2.398", "hot,2.6")
    (lines, faults), _ = _table(tmp_path, _run(tmp_path, low, items={"ldo_offset": "fail", "selector_sag": "fail"}))
    assert faults == []
    assert lines[0][-3:] == ["2.2 (miss)", "2.6 (miss)", "miss"]


def test_missing_figure_is_no_pass(tmp_path):
    short = "\n".join(line for line in VALUES.splitlines() if not line.startswith("ldo_offset,hot")) + "\n"
    (lines, faults), _ = _table(tmp_path, _run(tmp_path, short, items={"ldo_offset": "error", "selector_sag": "fail"}))
    assert lines[0][-3:] == ["2.401", "none", "no figure"]
    assert faults == ["ldo_offset has no figure at hot"]


def test_disagreement_with_report(tmp_path):
    (_, faults), _ = _table(tmp_path, _run(tmp_path, items={"ldo_offset": "fail", "selector_sag": "pass"}))
    assert len(faults) == 2


@pytest.mark.parametrize("garbled, message", [
    (VALUES.replace("2.401", "2.4O1"), "not a number"),
    (VALUES.replace(",43.2,mV,schematic", ",43.2"), "fields"),
    (VALUES.replace("row,where", "name,where"), "header"),
    (VALUES.replace("cold ramp_us=40", "cool ramp_us=40"), "unknown corner"),
    (VALUES.replace("ramp_us=40", "ramp_us"), "unreadable point"),
    (VALUES.replace("12.5,mV", "12.5,V"), "unit"),
    (VALUES + "ldo_offset,cold,2.402,V,schematic\n", "second value"),
    (VALUES + "ldo_dc,cold,2.402,V,schematic\n", "not in the configuration"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, garbled, message):
    sources = _run(tmp_path, garbled)
    with pytest.raises(crossings.CrossingsError, match=message):
        _table(tmp_path, sources)


def test_limit_differs_from_source(tmp_path):
    sources = _run(tmp_path, config=CONFIG.replace("max    = 100", "max    = 120"))
    with pytest.raises(crossings.CrossingsError, match="max is 120"):
        _table(tmp_path, sources)


def test_row_without_source(tmp_path):
    sources = _run(tmp_path, config=CONFIG.replace('name   = "ldo_offset"', 'name   = "ldo_trim"'))
    with pytest.raises(crossings.CrossingsError, match="ldo_trim repeats no row"):
        _table(tmp_path, sources)


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    sources = _run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    monkeypatch.setattr(crossings, "SOURCES", sources)
    output = tmp_path / "crossings.rst"
    assert crossings.main(["crossings", str(tmp_path / "config.toml"), str(tmp_path), str(output)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not output.exists()


def test_truncated_report_fails(tmp_path):
    _run(tmp_path)
    text = (tmp_path / "report.json").read_text()
    (tmp_path / "report.json").write_text(text[: len(text) // 2])
    with pytest.raises(crossings.CrossingsError, match="no spec items"):
        crossings.read_report(tmp_path)


def test_page(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SOURCES", _run(tmp_path))
    output = tmp_path / "crossings.rst"
    assert crossings.main(["crossings", str(tmp_path / "config.toml"), str(tmp_path), str(output)]) == 0
    page = output.read_text()
    assert "SIGNOFF FAIL" in page and "schematic netlists" in page
    assert "     - 112 (miss)" in page
    assert "   * - hot\n     - ff\n     - 70\n     - 0.60\n     - high\n     - high\n     - 1.50\n     - 4.5" in page
