# ---------------------------------------------------------------------------
# test_datasheet.py   Electrical characteristics table from synthetic runs
# ---------------------------------------------------------------------------
import json

import pytest

from awalift import datasheet

LIMITS = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.60
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 0.60
temp    = 0

[[spec]]
name   = "output_0v60"
figure = "chain.vout_low_v"
min    = 2.304
max    = 2.496
unit   = "V"
about  = "Output at 0.60 V input"

[[spec]]
name   = "ripple_0v60"
figure = "chain.ripple_low_mv"
max    = 20
unit   = "mV"
about  = "Output ripple at 0.60 V input"

[[spec]]
name    = "ldo_offset"
figure  = "ldo_dc.vout_v"
min     = 2.304
max     = 2.496
unit    = "V"
samples = 2
about   = "LDO output with mismatch"

[[spec]]
name   = "model_efficiency"
figure = "model.efficiency_error_pts"
max    = 3
unit   = "points"
about  = "Model against the transistors"
"""

CONFIG = """
[[spec]]
name    = "pump_margin"
figure  = "pump_load.vpump_v"
min     = 2.75
unit    = "V"
corners = ["slow_cold"]
at      = {load_ua = 333}
about   = "Pump output at 1.25 times the full load"
"""

PENDING = """# open items
awalift:spec:model_efficiency   the model is not built yet
model                           the real-number model
"""

VALUES = """row,where,value,unit,netlist
output_0v60,tt,2.401,V,schematic
output_0v60,slow_cold,2.397,V,schematic
ripple_0v60,tt,8.6,mV,schematic
ripple_0v60,slow_cold,11.9,mV,schematic
ldo_offset,tt sample 1,2.395,V,schematic
ldo_offset,tt sample 2,2.406,V,schematic
pump_margin,slow_cold load_ua=333,3.08,V,schematic
"""

CELLS = {
    "chain": "* The cells of bench chain\n* pump, extracted by the project\n* pump\n.subckt pump A B\n.ends\n",
    "ldo_dc": "* The cells of bench ldo_dc\n* ldo\n.subckt ldo A B\n.ends\n",
    "pump_load": "* The cells of bench pump_load\n* pump, extracted by the project\n",
}


def _folder(tmp_path, values=VALUES, name="run"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    for bench, text in CELLS.items():
        (folder / "spec" / bench / "tt").mkdir(parents=True)
        (folder / "spec" / bench / "tt" / "cells.spice").write_text(text)
    return folder


def _build(tmp_path, folders, pending=PENDING, config=CONFIG):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(config)
    (tmp_path / "pending").write_text(pending)
    return datasheet.build([str(folder) for folder in folders], tmp_path / "limits.toml",
                           tmp_path / "config.toml", tmp_path / "pending")


def _rows(text):
    """Table lines of the page as lists of cells."""
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return {row[0]: row for row in rows}


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_known_run(tmp_path):
    text, faults = _build(tmp_path, [_folder(tmp_path)])
    rows = _rows(text)
    assert faults == []
    assert text.splitlines()[1].startswith(".. electrical.rst   Generated")
    assert rows["Output at 0.60 V input"] == ["Output at 0.60 V input", "tt, slow_cold", "2.304 to 2.496 V", "2.397",
                                              "slow_cold", "extracted pump", "chain", "met"]
    assert rows["Output ripple at 0.60 V input"][3:6] == ["11.9", "slow_cold", "extracted pump"]
    assert rows["LDO output with mismatch"][1] == "tt, 2 samples"
    assert rows["LDO output with mismatch"][3:6] == ["2.406", "tt sample 2", "schematic"]
    assert rows["Pump output at 1.25 times the full load"][1:5] == ["slow_cold, load_ua = 333", "≥ 2.75 V", "3.08",
                                                                    "slow_cold load_ua=333"]
    assert rows["Model against the transistors"][3] == "none"
    assert rows["Model against the transistors"][7] == "open: the model is not built yet"


def test_model_bench_is_marked_as_model(tmp_path):
    values = VALUES + "model_efficiency,tt,1.2,points,schematic\nmodel_efficiency,slow_cold,2.5,points,schematic\n"
    text, faults = _build(tmp_path, [_folder(tmp_path, values)])
    assert faults == []
    assert _rows(text)["Model against the transistors"][3:8] == ["2.5", "slow_cold", "model", "model", "met"]


def test_miss_is_printed(tmp_path):
    text, faults = _build(tmp_path, [_folder(tmp_path, VALUES.replace("11.9,mV", "21.5,mV"))])
    assert faults == []
    assert _rows(text)["Output ripple at 0.60 V input"][3:8] == ["21.5", "slow_cold", "extracted pump", "chain", "missed"]


def test_folders_are_merged(tmp_path):
    lines = VALUES.splitlines()
    first = _folder(tmp_path, "\n".join(lines[:1] + [line for line in lines[1:] if ",tt" in line]) + "\n", "typical")
    second = _folder(tmp_path, "\n".join(lines[:1] + [line for line in lines[1:] if ",slow_cold" in line]) + "\n", "cold")
    text, faults = _build(tmp_path, [first, second])
    assert faults == []
    assert _rows(text)["Output at 0.60 V input"][3:7] == ["2.397", "slow_cold", "extracted pump", f"chain ({second})"]


# ---------------------------------------------------------------------------
# Worst figure, both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_window(order):
    row = {"name": "output", "min": 2.304, "max": 2.496}
    low, high = {"value": 2.330, "corner": "tt"}, {"value": 2.480, "corner": "slow_cold"}
    pair = [low, high] if order == 0 else [high, low]
    assert datasheet.worst(row, pair) is high
    closer = {"value": 2.310, "corner": "fast_hot"}
    pair = [closer, high] if order == 0 else [high, closer]
    assert datasheet.worst(row, pair) is closer


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_maximum(order):
    row = {"name": "ripple", "max": 20}
    small, large = {"value": 8.6, "corner": "tt"}, {"value": 11.9, "corner": "slow_cold"}
    assert datasheet.worst(row, [small, large] if order == 0 else [large, small]) is large


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_minimum(order):
    row = {"name": "efficiency", "min": 15}
    small, large = {"value": 33.2, "corner": "fast_hot"}, {"value": 35.6, "corner": "tt"}
    assert datasheet.worst(row, [small, large] if order == 0 else [large, small]) is small


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_the_table_both_orders(tmp_path, order):
    lines = ["ripple_0v60,tt,14.0,mV,schematic", "ripple_0v60,slow_cold,7.0,mV,schematic"]
    if order:
        lines.reverse()
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("ripple_0v60")) + "\n"
    text, _ = _build(tmp_path, [_folder(tmp_path, values + "\n".join(lines) + "\n")])
    assert _rows(text)["Output ripple at 0.60 V input"][3:5] == ["14", "tt"]


def test_worst_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst({"name": "ripple", "max": 20}, [])


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_values_file_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        _build(tmp_path, [folder])


def test_missing_corner_is_a_fault(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("output_0v60,slow_cold")) + "\n"
    text, faults = _build(tmp_path, [_folder(tmp_path, values)])
    assert faults == ["row output_0v60 has no figure at slow_cold"]
    assert _rows(text)["Output at 0.60 V input"][7] == "met, no figure at slow_cold"


def test_missing_row_not_pending_is_a_fault(tmp_path):
    _, faults = _build(tmp_path, [_folder(tmp_path)], pending="# nothing open\n")
    assert faults == ["row model_efficiency has no figure and is not pending"]


def test_short_samples_are_a_fault(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if "sample 2" not in line) + "\n"
    _, faults = _build(tmp_path, [_folder(tmp_path, values)])
    assert faults == ["row ldo_offset has no figure at tt, 1 of 2 samples"]


@pytest.mark.parametrize("values, message", [
    (VALUES.replace("2.401,V", "2.4x1,V"), "not a number"),
    (VALUES.replace("2.401,V", "nan,V"), "not finite"),
    (VALUES.replace("output_0v60,tt,2.401,V,schematic", "output_0v60,tt,2.401,V"), "fields"),
    (VALUES.replace("row,where", "name,where"), "header"),
    (VALUES.replace(",slow_cold,2.397", ",cold,2.397"), "unknown corner"),
    (VALUES.replace("11.9,mV", "11.9,V"), "unit"),
    (VALUES.replace("load_ua=333", "load_ua=x"), "unreadable point"),
    (VALUES + "stray_row,tt,1.0,V,schematic\n", "neither configuration"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, values, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        _build(tmp_path, [_folder(tmp_path, values)])


def test_truncated_values_fail(tmp_path):
    text = VALUES[:VALUES.index("ripple_0v60,tt") + 12]
    with pytest.raises(datasheet.DatasheetError):
        _build(tmp_path, [_folder(tmp_path, text)])


def test_missing_cells_file_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / "spec" / "chain" / "tt" / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cells.spice"):
        _build(tmp_path, [folder])


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        _build(tmp_path, [_folder(tmp_path)], config="[[spec]\nname = ")


def test_missing_pending_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    with pytest.raises(datasheet.DatasheetError, match="pending"):
        datasheet.build([str(_folder(tmp_path))], tmp_path / "limits.toml", tmp_path / "config.toml",
                        tmp_path / "no_pending")


# ---------------------------------------------------------------------------
# Report of a sign-off run
# ---------------------------------------------------------------------------

def _report(folder, statuses, verdict="OPEN"):
    items = [{"name": name, "status": status} for name, status in statuses.items()]
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "version": "1.6c",
                                                    "checks": {"spec": {"items": items}}}))


def test_report_agrees(tmp_path):
    folder = _folder(tmp_path)
    _report(folder, {"output_0v60": "pass", "ripple_0v60": "pass", "ldo_offset": "pass", "pump_margin": "pass",
                     "model_efficiency": "fail"})
    text, faults = _build(tmp_path, [folder])
    assert faults == []
    assert "SIGNOFF OPEN" in text


def test_report_that_disagrees_is_a_fault(tmp_path):
    folder = _folder(tmp_path)
    _report(folder, {"output_0v60": "fail", "ripple_0v60": "pass", "ldo_offset": "pass", "pump_margin": "pass",
                     "model_efficiency": "fail"})
    _, faults = _build(tmp_path, [folder])
    assert faults == ["output_0v60 is fail in report.json but met by its figures"]


def test_stretch_row_needs_no_report_item(tmp_path):
    config = CONFIG + """
[[spec]]
name    = "efficiency_stretch"
figure  = "chain.efficiency_pct"
min     = 30
unit    = "%"
stretch = true
corners = ["tt"]
about   = "Efficiency, stretch"
"""
    folder = _folder(tmp_path, VALUES + "efficiency_stretch,tt,28.5,%,schematic\n")
    _report(folder, {"output_0v60": "pass", "ripple_0v60": "pass", "ldo_offset": "pass", "pump_margin": "pass"})
    text, faults = _build(tmp_path, [folder], config=config)
    assert faults == []
    assert _rows(text)["Efficiency, stretch"][3:8] == ["28.5", "tt", "extracted pump", "chain", "missed (stretch)"]


def test_garbled_report_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        _build(tmp_path, [folder])


def test_command_line_fails_on_a_fault(tmp_path, capsys):
    folder = _folder(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text("# nothing open\n")
    output = tmp_path / "electrical.rst"
    status = datasheet.main([str(output), str(folder), "--limits", str(tmp_path / "limits.toml"),
                             "--config", str(tmp_path / "config.toml"), "--pending", str(tmp_path / "pending")])
    assert status == 1
    assert output.exists()
    assert "model_efficiency" in capsys.readouterr().err


def test_sample_at_a_point_keeps_its_point():
    corner, point, sample = datasheet._split_where("tt emf=0.9 freq=100 sample 3", ["tt"], "values.csv", 2)
    assert (corner, point, sample) == ("tt", (("emf", 0.9), ("freq", 100.0)), 3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet._split_where("tt emf=0.9x sample 3", ["tt"], "values.csv", 2)
