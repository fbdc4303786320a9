# ---------------------------------------------------------------------------
# crossings.py   Crossing-corner table from a sign-off run
# ---------------------------------------------------------------------------
"""python3 -m awalift.crossings CONFIG RUN_FOLDER OUTPUT"""

import csv
import itertools
import json
import math
import pathlib
import sys
import tomllib

SOURCES = {"specification": "signoff/awalift.limits.toml", "project": "signoff/awalift.toml"}

BLOCKS = {
    "selector":          "supply_select",
    "cold_start_cycles": "cascode_bias, clock path",
    "skip_threshold":    "skip_comparator",
    "boost_dcm":         "boost_switch, rectifier",
    "ldo_dc":            "bias",
    "pump_load":         "pump",
    "pump_drive":        "pump",
    "ldo_ac":            "ldo",
    "ldo_start":         "ldo",
    "ldo_line":          "ldo",
}

HEADER = ["row", "where", "value", "unit", "netlist"]


class CrossingsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration and the rows it repeats
# ---------------------------------------------------------------------------

def _read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None


def _source_rows(sources):
    found = {}
    for source, path in sources.items():
        for row in _read_toml(path).get("spec", []):
            found.setdefault(row["name"], (source, row))
    return found


def at_points(row):
    """Every combination of the row's 'at' values, as sorted (name, value) tuples."""
    at = row.get("at", {})
    names = sorted(at)
    lists = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [tuple(zip(names, map(float, values))) for values in itertools.product(*lists)]


def load_rows(config, sources):
    """Rows of the crossing configuration, each checked against the row it repeats."""
    settings = _read_toml(config)
    corners = settings.get("corner", [])
    if not corners:
        raise CrossingsError(f"{config} has no [[corner]]")
    known = _source_rows(sources)
    rows = []
    for row in settings.get("spec", []):
        name, bench = row["name"], row["figure"].split(".")[0]
        if name not in known:
            raise CrossingsError(f"row {name} repeats no row of {', '.join(map(str, sources.values()))}")
        source, original = known[name]
        for key in ("figure", "min", "max", "unit", "at"):
            if original.get(key) != row.get(key):
                raise CrossingsError(f"row {name}: {key} is {row.get(key)!r} here and {original.get(key)!r} in the {source}'s row")
        if bench not in BLOCKS:
            raise CrossingsError(f"row {name}: bench {bench} belongs to no known block")
        rows.append(dict(row, source=source, block=BLOCKS[bench], points=at_points(row)))
    if not rows:
        raise CrossingsError(f"{config} has no [[spec]] row")
    return corners, rows


def corner_lines(corners):
    lines = []
    for corner in corners:
        params = corner.get("params", {})
        lines.append([corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:.2f}",
                      corner.get("res", "typical"), corner.get("cap", "typical"),
                      f"{params['vboost']:.2f}", f"{params['vpump']:.1f}"])
    return lines


# ---------------------------------------------------------------------------
# Figures of the run
# ---------------------------------------------------------------------------

def where_point(text, corners):
    corner, *assignments = text.split()
    if corner not in corners:
        raise CrossingsError(f"unknown corner {corner!r} in {text!r}")
    point = []
    for assignment in assignments:
        name, equals, value = assignment.partition("=")
        try:
            point.append((name, float(value)))
        except ValueError:
            raise CrossingsError(f"unreadable point {assignment!r} in {text!r}") from None
        if not equals or not name:
            raise CrossingsError(f"unreadable point {assignment!r} in {text!r}")
    return corner, tuple(sorted(point))


def value_lines(run_folder):
    """(path, line number, row, where, value, unit, netlist) of every line of spec/values.csv."""
    path = pathlib.Path(run_folder) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    table = list(csv.reader(lines))
    if not table or table[0] != HEADER:
        raise CrossingsError(f"{path} does not start with the header {','.join(HEADER)}")
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(HEADER):
            raise CrossingsError(f"{path} line {number}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise CrossingsError(f"{path} line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingsError(f"{path} line {number}: value {text!r} is not finite")
        yield path, number, name, where, value, unit, netlist


def read_values(run_folder, corners, rows):
    """{(row, corner, point): value} from spec/values.csv, and the netlists it names."""
    units = {row["name"]: row.get("unit", "") for row in rows}
    values, netlists = {}, set()
    for path, number, name, where, value, unit, netlist in value_lines(run_folder):
        if name not in units:
            raise CrossingsError(f"{path} line {number}: row {name} is not in the configuration")
        if unit != units[name]:
            raise CrossingsError(f"{path} line {number}: unit {unit!r}, not {units[name]!r}")
        corner, point = where_point(where, corners)
        key = (name, corner, point)
        if key in values:
            raise CrossingsError(f"{path} line {number}: a second value for {name} at {where}")
        values[key] = value
        netlists.add(netlist)
    return values, netlists


def read_report(run_folder):
    """Verdict and the status of each spec item of report.json."""
    path = pathlib.Path(run_folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        return report["verdict"], report.get("version", ""), items
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise CrossingsError(f"{path} has no spec items and verdict: {error!r}") from None


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"≥ {row['min']:g}{unit}" if "min" in row else f"≤ {row['max']:g}{unit}"


def _figure_text(row, point):
    text = row["figure"]
    if point:
        text += " (" + ", ".join(f"{name} = {value:g}" for name, value in point) + ")"
    return text


def judge_lines(corners, rows, values, statuses):
    """Table lines, and the rows whose figures are missing or disagree with the sign-off run's items."""
    lines, faults = [], []
    for row in rows:
        row_within = True
        for point in row["points"]:
            cells, result = [], "pass"
            for corner in corners:
                value = values.get((row["name"], corner, point))
                if value is None:
                    cells.append("none")
                    result = "no figure"
                    faults.append(" ".join([f"{row['name']} has no figure at {corner}", *(f"{name}={value:g}" for name, value in point)]))
                elif within(row, value):
                    cells.append(f"{value:.4g}")
                else:
                    cells.append(f"{value:.4g} (miss)")
                    result = "miss" if result == "pass" else result
                    row_within = False
            lines.append([row["block"], _figure_text(row, point), f"{row['source']} {row['name']}",
                          limit_text(row), *cells, result])
        status = statuses.get(row["name"])
        if status is None:
            faults.append(f"report.json has no item for {row['name']}")
        elif status != "error" and (status == "pass") != row_within:
            faults.append(f"{row['name']} is {status} in report.json but {'met' if row_within else 'missed'} by its figures")
    return lines, faults


def list_table(heading, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [heading, *lines]:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}" for cell in line[1:])
    return text


def render(corners, lines, config, run_folder, verdict, version, netlists):
    netlist = "schematic" if netlists == {"schematic"} else ", ".join(sorted(netlists)) or "no"
    names = [corner["name"] for corner in corners]
    text = [
        ".. ---------------------------------------------------------------------------",
        ".. crossings.rst   Block benches at the crossing corners",
        ".. ---------------------------------------------------------------------------",
        "",
        "========================",
        "Awalift crossing corners",
        "========================",
        "",
        "The locked corners pair slow transistors with high passives and fast ones with low passives.",
        "The corners below cross them within the ranges of the specification, and each block's shortest bench",
        "is run once at each of them, outside CI.",
        "",
        "This page is generated by ``make crossings`` (``python3 -m awalift.crossings``) from the run",
        f"``signoff run {config}`` in ``{run_folder}``, on the {netlist} netlists, with signoff {version}.",
        f"The verdict of that run was SIGNOFF {verdict}.",
        "",
        "1 Corners",
        "=========",
        "",
        "The input rail is the one in the table, except in the boost bench, which runs at 0.75 V. Benches that",
        "do not make the boost and pump rails hold them at the levels in the table. The corners are listed in",
        "the following table.",
        "",
        *list_table(["Corner", "Process", "Temperature (°C)", "Input (V)", "Resistors", "Capacitors",
                      "Boost rail (V)", "Pump rail (V)"], corner_lines(corners)),
        "",
        "2 Figures",
        "=========",
        "",
        "Each figure is judged against the limit of the row that it repeats, which is a row of the specification",
        "or of the project. A miss is marked beside its figure, and a run that gave no figure shows none.",
        "The figures are listed in the following table.",
        "",
        *list_table(["Block", "Figure", "Row", "Limit", *names, "Result"], lines),
    ]
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m awalift.crossings CONFIG RUN_FOLDER OUTPUT", file=sys.stderr)
        return 2
    config, run_folder, output = argv[1:]
    try:
        corners, rows = load_rows(config, SOURCES)
        names = [corner["name"] for corner in corners]
        values, netlists = read_values(run_folder, names, rows)
        verdict, version, statuses = read_report(run_folder)
    except CrossingsError as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1
    lines, faults = judge_lines(names, rows, values, statuses)
    pathlib.Path(output).write_text(render(corners, lines, config, run_folder, verdict, version, netlists))
    misses = [line for line in lines if line[-1] != "pass"]
    print(f"{output}: {len(lines)} lines, {len(misses)} missed or without a figure, run verdict {verdict}")
    for fault in faults:
        print(f"error: crossings: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
