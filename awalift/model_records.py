# ---------------------------------------------------------------------------
# model_records.py   Model record tables and plots
# ---------------------------------------------------------------------------
"""python3 -m awalift.model_records RUN_FOLDER OUT_FOLDER

Gathers what the model_record and model_record_ac benches wrote at every
corner of a sign-off run into CSV tables and PNG plots.
"""

import csv
import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from . import parameters  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
CONFIGURATION = "signoff/records/model.toml"
BENCH = "model_record"
TABLES = ["sweep.csv", "steps.csv", "steps_trace.csv"]
AC_BENCH = "model_record_ac"
AC_RUNS = ["ac_e09_f100.csv", "ac_e12_f100.csv", "ac_e09_f1000.csv", "ac_e12_f1000.csv"]
AC_TABLES = ["ac.csv", "cold_start.csv"] + AC_RUNS
AC_TITLES = {"ac_e09_f100.csv": "E 0.9 V, 100 Hz", "ac_e12_f100.csv": "E 1.2 V, 100 Hz",
             "ac_e09_f1000.csv": "E 0.9 V, 1 kHz", "ac_e12_f1000.csv": "E 1.2 V, 1 kHz"}
AC_POINTS = 250
RECTIFIER_NAMES = ("rectifier_", "coil_", "storage_", "undervoltage_")
SIZE = (8, 5)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LINES = {8e3: ":", 10e3: "-", 12e3: "--"}


class RecordError(Exception):
    """A corner's record is missing or garbled."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_table(path):
    """Rows of a CSV whose first line is a comment, with numbers as floats and blanks as None."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise RecordError(f"{path}: no title line, header and rows")
    reader = csv.reader(lines[1:])
    names = next(reader)
    rows = []
    for number, fields in enumerate(reader, 3):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields for {len(names)} columns")
        try:
            rows.append({name: float(field) if field else None for name, field in zip(names, fields)})
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled row") from None
    return rows


def corner_folder(run, corner, bench=BENCH):
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise RecordError(f"{folder}: no record of corner {corner}")
    return folder


def gather(run):
    """{corner: {table name: rows, "parameters": values}} for every corner."""
    records = {}
    for corner in CORNERS:
        folder = corner_folder(run, corner)
        records[corner] = {name: read_table(folder / name) for name in TABLES}
        try:
            records[corner]["parameters"] = parameters.read(folder / "model.params")
        except parameters.ParameterError as error:
            raise RecordError(str(error)) from None
    return records


def gather_ac(run):
    """({corner: AC tables and parameters} for the corners that hold them, {corner: why not} for the rest)."""
    records, missing = {}, {}
    for corner in CORNERS:
        try:
            folder = corner_folder(run, corner, AC_BENCH)
            record = {name: read_table(folder / name) for name in AC_TABLES}
            record["ac_parameters"] = parameters.read(folder / "model.params")
        except (RecordError, parameters.ParameterError) as error:
            missing[corner] = str(error)
            continue
        records[corner] = record
    return records, missing


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def write_csv(path, title, names, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {title}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(names)
        for row in rows:
            writer.writerow(["" if row[name] is None else row[name] if isinstance(row[name], str)
                             else f"{row[name]:.6g}" for name in names])


def write_tables(records, out, source):
    names = sorted(records[CORNERS[0]]["parameters"])
    rows = [dict({"parameter": name}, **{corner: records[corner]["parameters"].get(name) for corner in CORNERS})
            for name in names]
    write_csv(out / "parameters.csv", f"Model parameters in SI units, {source}", ["parameter"] + CORNERS, rows)

    for name, what in (("sweep.csv", "Model input sweep with the transistor run at its lowest efficiency"),
                       ("steps.csv", "Model load steps at 0.60 V (0 ohms is the divider alone), dip and overshoot "
                                     "against the level before, settling to 1 % of the final level"),
                       ("steps_trace.csv", "Model load steps at 0.60 V (10 kOhm, 100 kOhm, divider alone, "
                                           "10 kOhm, 1 ms each), VOUT low and high and rail averages in each bin")):
        columns = list(records[CORNERS[0]][name][0])
        rows = [dict({"corner": corner}, **row) for corner in CORNERS for row in records[corner][name]]
        write_csv(out / name, f"{what}, {source}", ["corner"] + columns, rows)


def write_ac_tables(records, out, source):
    corners = [corner for corner in CORNERS if corner in records]
    first = records[corners[0]]
    names = sorted(name for name in first["ac_parameters"] if name.startswith(RECTIFIER_NAMES))
    rows = [dict({"parameter": name}, **{corner: records[corner]["ac_parameters"].get(name) for corner in corners})
            for name in names]
    write_csv(out / "rectifier_parameters.csv", f"Model parameters of the input rectifier in SI units, {source}",
              ["parameter"] + corners, rows)

    columns = list(first["ac.csv"][0])
    rows = [dict({"corner": corner}, **row) for corner in corners for row in records[corner]["ac.csv"]]
    write_csv(out / "ac.csv", "Model on the coil from 0.1 to 0.5 s with 1 ms load steps (10 kOhm, 100 kOhm, "
              "divider alone, 10 kOhm), the boost per pulse at a 50 ns step, VIN and VOUT ranges and efficiency "
              f"from the EMF into the load, {source}",
              ["corner"] + columns, rows)

    rows = []
    for corner in corners:
        for name in AC_RUNS:
            for row in thinned(records[corner][name], AC_POINTS):
                rows.append(dict({"corner": corner, "run": name[3:-4]}, **row))
    columns = list(first[AC_RUNS[0]][0])
    write_csv(out / "ac_trace.csv", f"Model on the coil, VIN and VOUT low and high and rail averages in "
              f"{AC_POINTS} bins of each run (e09_f100 is E 0.9 V at 100 Hz), {source}",
              ["corner", "run"] + columns, rows)

    rows = [dict({"corner": corner}, **row) for corner in corners
            for row in thinned(records[corner]["cold_start.csv"], 2 * AC_POINTS)]
    write_csv(out / "cold_start.csv", f"Model cold start from zero on the coil, E 0.9 V at 100 Hz, 10 kOhm, "
              f"{2 * AC_POINTS} bins, {source}", ["corner"] + list(first["cold_start.csv"][0]), rows)


def thinned(rows, points):
    """Fewer bins, keeping each band's extremes and averaging the rest."""
    groups = [group for group in numpy.array_split(numpy.arange(len(rows)), points) if group.size]
    merged = []
    for group in groups:
        part = [rows[k] for k in group]
        row = {}
        for name in part[0]:
            values = [item[name] for item in part]
            if name == "time_s":
                row[name] = values[-1]
            elif name.endswith("_low_v"):
                row[name] = min(values)
            elif name.endswith("_high_v"):
                row[name] = max(values)
            else:
                row[name] = sum(values) / len(values)
        merged.append(row)
    return merged


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def plot_sweep(records, out, source):
    figure, (efficiency, output) = pyplot.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        rows = records[corner]["sweep.csv"]
        for load, style in LINES.items():
            points = [row for row in rows if row["load_ohms"] == load]
            label = f"{corner}, {load / 1e3:.0f} kΩ"
            volts = [row["vin_v"] for row in points]
            efficiency.plot(volts, [row["efficiency_pct"] for row in points], style, color=COLOURS[corner],
                            linewidth=1.0, label=label)
            output.plot(volts, [row["vout_v"] for row in points], style, color=COLOURS[corner], linewidth=1.0)
        for row in rows:
            if row["transistor_efficiency_pct"] is not None:
                efficiency.plot(row["vin_v"], row["transistor_efficiency_pct"], "o", color=COLOURS[corner],
                                markerfacecolor="none")
                output.plot(row["vin_v"], row["transistor_vout_v"], "o", color=COLOURS[corner],
                            markerfacecolor="none")
    efficiency.plot([], [], "o", color="black", markerfacecolor="none", label="transistors")
    efficiency.set_xlabel("input (V)")
    efficiency.set_ylabel("efficiency (%)")
    efficiency.legend(fontsize=6, ncol=2)
    output.set_xlabel("input (V)")
    output.set_ylabel("VOUT average (V)")
    output.ticklabel_format(useOffset=False)
    for axes in (efficiency, output):
        axes.grid(True, linewidth=0.3)
    finish(figure, f"Model over input, lines; transistor run at the lowest efficiency, circles\n{source}",
           out / "efficiency_output.png")


def plot_steps(records, out, source):
    figure, (output, pump, boost) = pyplot.subplots(3, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        rows = records[corner]["steps_trace.csv"]
        milli = [1e3 * row["time_s"] for row in rows]
        output.fill_between(milli, [row["vout_low_v"] for row in rows], [row["vout_high_v"] for row in rows],
                            color=COLOURS[corner], alpha=0.5, linewidth=0.6, label=corner)
        pump.plot(milli, [row["vpump_v"] for row in rows], color=COLOURS[corner], linewidth=0.8)
        boost.plot(milli, [row["vboost_v"] for row in rows], color=COLOURS[corner], linewidth=0.8)
    output.set_ylabel("VOUT (V)")
    pump.set_ylabel("VPUMP (V)")
    boost.set_ylabel("VBOOST (V)")
    boost.set_xlabel("time (ms): 10 kΩ, 100 kΩ, divider alone, 10 kΩ")
    output.legend(fontsize=7, loc="upper right")
    for axes in (output, pump, boost):
        axes.grid(True, linewidth=0.3)
    finish(figure, f"Model load steps at 0.60 V input\n{source}", out / "load_steps.png")


def plot_ac(records, out, source):
    figure, axes = pyplot.subplots(2, 4, figsize=(11, 5), sharex="col")
    for column, name in enumerate(AC_RUNS):
        for corner in [corner for corner in CORNERS if corner in records]:
            rows = records[corner][name]
            seconds = [row["time_s"] for row in rows]
            axes[0][column].fill_between(seconds, [row["vin_low_v"] for row in rows],
                                         [row["vin_high_v"] for row in rows], color=COLOURS[corner], alpha=0.5,
                                         linewidth=0.4, label=corner)
            axes[1][column].fill_between(seconds, [row["vout_low_v"] for row in rows],
                                         [row["vout_high_v"] for row in rows], color=COLOURS[corner], alpha=0.5,
                                         linewidth=0.4)
        axes[0][column].set_title(AC_TITLES[name], fontsize=8)
        axes[1][column].set_xlabel("time (s)")
        for row in (0, 1):
            axes[row][column].grid(True, linewidth=0.3)
            axes[row][column].tick_params(labelsize=7)
    axes[0][0].set_ylabel("VIN (V)")
    axes[1][0].set_ylabel("VOUT (V)")
    axes[0][0].legend(fontsize=6)
    finish(figure, f"Model on the coil with 1 ms load steps, VIN and VOUT bands\n{source}", out / "ac_input.png")


def plot_cold_start(records, out, source):
    figure, (vin, rails) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in [corner for corner in CORNERS if corner in records]:
        rows = records[corner]["cold_start.csv"]
        milli = [1e3 * row["time_s"] for row in rows]
        vin.plot(milli, [row["vin_high_v"] for row in rows], color=COLOURS[corner], linewidth=0.8, label=corner)
        rails.plot(milli, [row["vboost_v"] for row in rows], ":", color=COLOURS[corner], linewidth=0.8)
        rails.plot(milli, [row["vpump_v"] for row in rows], "--", color=COLOURS[corner], linewidth=0.8)
        rails.plot(milli, [row["vout_high_v"] for row in rows], "-", color=COLOURS[corner], linewidth=0.8)
    vin.set_ylabel("VIN (V)")
    rails.set_ylabel("VBOOST, VPUMP, VOUT (V)")
    rails.set_xlabel("time (ms)")
    vin.legend(fontsize=7)
    for axes in (vin, rails):
        axes.grid(True, linewidth=0.3)
    finish(figure, f"Model cold start on the coil, E 0.9 V at 100 Hz, 10 kΩ (VBOOST dotted, VPUMP dashed)\n{source}",
           out / "cold_start.png")


def finish(figure, title, path):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    run, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    source = f"made by 'make model-records' from the sign-off run of {CONFIGURATION} in {run}"
    # Each part is written from the records that it has, so that a failed
    # bench leaves the other's tables current. Any failure fails the target.
    try:
        records = gather(run)
    except RecordError as error:
        print(f"error: model records: {error}", file=sys.stderr)
        records = None
    ac_records, missing = gather_ac(run)
    for corner, why in missing.items():
        print(f"error: model records: no AC record of corner {corner}: {why}", file=sys.stderr)
    if records is None and not ac_records:
        return 1

    out.mkdir(parents=True, exist_ok=True)
    if records is not None:
        write_tables(records, out, source)
        plot_sweep(records, out, source)
        plot_steps(records, out, source)
    if ac_records:
        ac_source = source + "".join(f"; no record of {corner}, whose run failed" for corner in missing)
        write_ac_tables(ac_records, out, ac_source)
        plot_ac(ac_records, out, ac_source)
        plot_cold_start(ac_records, out, ac_source)
    return 1 if records is None or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
