# ---------------------------------------------------------------------------
# rectifier.py   Post-processing of the input rectifier benches
# ---------------------------------------------------------------------------
"""Figures that the rectifier decks cannot print themselves."""

import sys

from . import netlist, post, raw, stress

def rectifier_ac(folder):
    plot = raw.last(folder / "rectifier_ac.raw")
    devices = netlist.low_voltage_devices(folder / "run.sp")
    volts, path, pair, seconds = stress.scan(plot, devices)
    print(f"* stress {volts:.4f} V on {path} between {pair[0]} and {pair[1]} at {seconds * 1e3:.4f} ms")
    return {"stress_v": volts}


BENCHES = {"rectifier_ac": rectifier_ac}


def main(argv):
    return post.run(argv, "rectifier", BENCHES, (raw.RawError, stress.StressError, netlist.NetlistError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
