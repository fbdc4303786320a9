# ---------------------------------------------------------------------------
# datasheet.py   Electrical characteristics table from sign-off runs
# ---------------------------------------------------------------------------
"""python3 -m awalift.datasheet OUTPUT RUN_FOLDER [RUN_FOLDER ...]"""

import argparse
import math
import pathlib
import re
import sys
import tomllib

from .crossings import (CrossingsError, at_points, limit_text, list_table, read_report, value_lines,
                        where_point, within)

LIMITS = "signoff/awalift.limits.toml"
CONFIG = "signoff/awalift.toml"
PENDING = "signoff/pending"
NAME = "awalift"
TYPICAL = "tt"

MODEL_BENCHES = ("model", "model_sweep", "model_rectifier")
EXTRACTED = re.compile(r"^\* (\w+), extracted", re.MULTILINE)
SAMPLE = re.compile(r"^sample (\d+)$")


class DatasheetError(Exception):
    """A configuration, pending list or run folder can't be read."""


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def _toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def point_text(point):
    return " ".join(f"{name}={value:g}" for name, value in point)


def load_rows(limits, config):
    """Corner names and the rows of the specification and of the project, each with its required figures."""
    locked, project = _toml(limits), _toml(config)
    corners = [corner["name"] for corner in locked.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{limits} has no [[corner]]")
    rows = []
    for source, settings, path in (("specification", locked, limits), ("project", project, config)):
        for row in settings.get("spec", []):
            for key in ("name", "figure"):
                if key not in row:
                    raise DatasheetError(f"{path}: a [[spec]] row has no {key}")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{path}: row {row['name']} has no limit")
            default = [TYPICAL] if row.get("samples") else corners
            required = row.get("corners", default)
            unknown = [corner for corner in required if corner not in corners]
            if unknown:
                raise DatasheetError(f"{path}: row {row['name']} names unknown corners {', '.join(unknown)}")
            rows.append(dict(row, source=source, bench=row["figure"].split(".")[0],
                             required=required, points=at_points(row)))
    if not rows:
        raise DatasheetError(f"{limits} and {config} hold no [[spec]] row")
    return corners, rows


def read_pending(path, name=NAME):
    """{row name: reason} of the pending list's spec rows for this configuration."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    pending = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            pending[parts[2]] = " ".join(reason.split())
    return pending


# ---------------------------------------------------------------------------
# Figures of the runs
# ---------------------------------------------------------------------------

def _split_where(where, corners, path, number):
    words = where.split()
    sample = SAMPLE.match(" ".join(words[-2:]))
    try:
        if sample:
            return where_point(" ".join(words[:-2]), corners) + (int(sample.group(1)),)
        return where_point(where, corners) + (None,)
    except CrossingsError as error:
        raise DatasheetError(f"{path} line {number}: {error}") from None


def netlist_source(folder, bench, netlist):
    """Where a bench's figures come from: the model, an extracted layout or the schematic."""
    if bench in MODEL_BENCHES:
        return "model"
    if netlist != "schematic":
        return netlist
    cells = sorted((pathlib.Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise DatasheetError(f"{folder}: bench {bench} left no cells.spice, so its netlist is unknown")
    try:
        drawn = sorted(set(EXTRACTED.findall(cells[0].read_text())))
    except OSError as error:
        raise DatasheetError(f"cannot read {cells[0]}: {error}") from None
    return ", ".join(f"extracted {cell}" for cell in drawn) if drawn else "schematic"


def read_figures(folders, corners, rows):
    """{row name: [figure]} where a figure is a dict of corner, point, sample, value, source and folder."""
    units = {row["name"]: row.get("unit", "") for row in rows}
    benches = {row["name"]: row["bench"] for row in rows}
    figures, sources = {row["name"]: [] for row in rows}, {}
    for folder in folders:
        try:
            lines = list(value_lines(folder))
        except CrossingsError as error:
            raise DatasheetError(str(error)) from None
        for path, number, name, where, value, unit, netlist in lines:
            if name not in units:
                raise DatasheetError(f"{path} line {number}: row {name} is in neither configuration")
            if unit != units[name]:
                raise DatasheetError(f"{path} line {number}: unit {unit!r}, not {units[name]!r}")
            corner, point, sample = _split_where(where, corners, path, number)
            key = (folder, benches[name], netlist)
            if key not in sources:
                sources[key] = netlist_source(folder, benches[name], netlist)
            figures[name].append(dict(corner=corner, point=point, sample=sample, value=value,
                                      source=sources[key], folder=str(folder)))
    return figures


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def margin(row, value):
    """Distance to the nearer limit, negative outside."""
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def worst(row, figures):
    """The figure nearest to or furthest beyond a limit, the first of equals."""
    if not figures:
        raise DatasheetError(f"row {row['name']} has no figure to judge")
    return min(figures, key=lambda figure: margin(row, figure["value"]))


def missing(row, figures):
    """(corner, point) pairs that the row needs and the runs did not give, and sample counts short."""
    gaps = []
    for corner in row["required"]:
        for point in row["points"]:
            found = [figure for figure in figures if figure["corner"] == corner and figure["point"] == point]
            if not found:
                gaps.append(" ".join(filter(None, [corner, point_text(point)])))
            elif row.get("samples") and len({figure["sample"] for figure in found}) != row["samples"]:
                gaps.append(f"{corner}, {len(found)} of {row['samples']} samples")
    return gaps


def judge(rows, figures, pending, statuses=None):
    """Table lines and the faults that make the table incomplete."""
    lines, faults = [], []
    for row in rows:
        found = figures[row["name"]]
        gaps = missing(row, found)
        if not found:
            if row["name"] in pending:
                status = "open: " + pending[row["name"]]
            else:
                status = "no figure"
                faults.append(f"row {row['name']} has no figure and is not pending")
            lines.append(_line(row, None, status))
            continue
        if gaps and row["name"] not in pending:
            faults.append(f"row {row['name']} has no figure at {'; '.join(gaps)}")
        chosen = worst(row, found)
        met = all(within(row, figure["value"]) for figure in found)
        status = "met" if met else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        if gaps:
            status += f", no figure at {'; '.join(gaps)}"
        lines.append(_line(row, chosen, status, many=len({figure['folder'] for figure in found}) > 1))
        if statuses is not None and not row.get("stretch"):
            item = statuses.get(row["name"])
            if item is None:
                faults.append(f"report.json has no item for {row['name']}")
            elif item != "error" and (item == "pass") != met:
                faults.append(f"{row['name']} is {item} in report.json but {'met' if met else 'missed'} by its figures")
    return lines, faults


def conditions(row):
    parts = [", ".join(row["required"])]
    at = row.get("at", {})
    for name in sorted(at):
        values = at[name] if isinstance(at[name], list) else [at[name]]
        parts.append(f"{name} = {' and '.join(f'{float(value):g}' for value in values)}")
    if row.get("samples"):
        parts.append(f"{row['samples']} samples")
    return ", ".join(parts)


def _line(row, figure, status, many=False):
    description = row.get("about", row["name"])
    if figure is None:
        return [description, conditions(row), limit_text(row), "none", "", "", row["bench"], status]
    where = " ".join(filter(None, [figure["corner"], point_text(figure["point"])]))
    if figure["sample"] is not None:
        where += f" sample {figure['sample']}"
    run = row["bench"] + (f" ({figure['folder']})" if many else "")
    return [description, conditions(row), limit_text(row), f"{figure['value']:.4g}", where,
            figure["source"], run, status]


# ---------------------------------------------------------------------------
# Page
# ---------------------------------------------------------------------------

HEADING = ["Parameter", "Conditions", "Limit", "Worst", "Where", "Netlist", "Bench", "Status"]


def render(lines, folders, verdict=None, version=None):
    specification = [line for line, row in lines if row["source"] == "specification"]
    project = [line for line, row in lines if row["source"] == "project"]
    runs = ", ".join(f"``{folder}``" for folder in folders)
    made = f"the sign-off run in {runs}" if verdict else f"the ``signoff sim`` runs in {runs}"
    text = [
        ".. ---------------------------------------------------------------------------",
        ".. electrical.rst   Generated by make datasheet, do not edit",
        ".. ---------------------------------------------------------------------------",
        "",
        f"The tables below are generated by ``python3 -m awalift.datasheet`` from {made}.",
    ]
    if verdict:
        text.append(f"The verdict of that run was SIGNOFF {verdict}, with signoff {version}.")
    text += [
        "Each worst figure is the one nearest to its limit, or furthest beyond it, over every corner,",
        "point and sample of the row. The netlist column says whether it comes from the schematic,",
        "an extracted layout or the model.",
        "",
        "The rows of the specification are listed in the following table.",
        "",
        *list_table(HEADING, specification),
        "",
        "The rows that the project adds for the findings of the design review are listed in the following table.",
        "",
        *list_table(HEADING, project),
    ]
    return "\n".join(text) + "\n"


def build(folders, limits=LIMITS, config=CONFIG, pending=PENDING):
    """Page text and faults for the given run folders."""
    corners, rows = load_rows(limits, config)
    open_rows = read_pending(pending)
    figures = read_figures(folders, corners, rows)
    verdict = version = statuses = None
    if len(folders) == 1 and (pathlib.Path(folders[0]) / "report.json").exists():
        try:
            verdict, version, statuses = read_report(folders[0])
        except CrossingsError as error:
            raise DatasheetError(str(error)) from None
    lines, faults = judge(rows, figures, open_rows, statuses)
    return render(list(zip(lines, rows)), folders, verdict, version), faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m awalift.datasheet")
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    arguments = parser.parse_args(argv)
    try:
        text, faults = build(arguments.folders, arguments.limits, arguments.config, arguments.pending)
    except DatasheetError as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    print(f"{arguments.output}: written from {', '.join(arguments.folders)}")
    for fault in faults:
        print(f"error: datasheet: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
