# ---------------------------------------------------------------------------
# ac_start.py   Figures of the AC cold start from the storage's rise
# ---------------------------------------------------------------------------
"""Run after the rectifier_start deck: python3 -m awalift.ac_start [RUN_FOLDER]."""

import os
import pathlib
import sys

import numpy

from . import measure, raw

TARGET = 0.60              # VIN that the cold start must pass
START_LIMIT = 0.05         # VIN must begin near zero


def rectifier_start(folder):
    plot = raw.last(folder / "rectifier_start.raw")
    time, vin = plot.time, plot["vin"]
    measure.peak_to_peak(time, vin, time[0], time[-1], least_points=2)
    if vin[0] > START_LIMIT:
        raise measure.MeasureError(f"VIN starts at {vin[0]:g} V, not from zero")
    figures = {"vin_max_v": float(vin.max()), "vin_end_v": float(vin[-1])}
    passed = measure.crossings(time, vin, TARGET, rising=True)
    if passed.size:
        figures["pass_ms"] = 1e3 * float(passed[0])
    else:
        print(f"* VIN never passes {TARGET} V in {time[-1] * 1e3:.1f} ms")
    return figures


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m awalift.ac_start [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = rectifier_start(folder)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"error: rectifier_start post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
