# ---------------------------------------------------------------------------
# rectifier.py   Post-processing of the input rectifier benches
# ---------------------------------------------------------------------------
"""Figures that the rectifier decks cannot print themselves."""

import os
import sys
from pathlib import Path

from . import netlist, raw, stress

def rectifier_ac(folder):
    plot = raw.last(folder / "rectifier_ac.raw")
    devices = netlist.low_voltage_devices(folder / "run.sp")
    volts, path, pair, seconds = stress.scan(plot, devices)
    print(f"* stress {volts:.4f} V on {path} between {pair[0]} and {pair[1]} at {seconds * 1e3:.4f} ms")
    return {"stress_v": volts}


BENCHES = {"rectifier_ac": rectifier_ac}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m awalift.rectifier {'|'.join(BENCHES)} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except (raw.RawError, stress.StressError, netlist.NetlistError) as error:
        print(f"error: {argv[1]} post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
