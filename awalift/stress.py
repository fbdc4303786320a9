# ---------------------------------------------------------------------------
# stress.py   Largest voltage across any 1.8 V device
# ---------------------------------------------------------------------------
"""Scans every terminal pair of every 1.8 V device over a whole run."""

import itertools
import sys

import numpy

from . import netlist, raw


class StressError(Exception):
    """A terminal that the scan needs is not in the run."""


def nets(devices):
    return sorted({net for device in devices for net in device.nets if net != "0"})


def scan(plot, devices):
    """(volts, device path, pair, seconds): the largest |V(a) - V(b)| over every pair and every time."""
    if not devices:
        raise StressError("the netlist holds no 1.8 V device")
    missing = [net for net in nets(devices) if net not in plot]
    if missing:
        raise StressError(f"{len(missing)} terminals of 1.8 V devices were not saved, such as {', '.join(missing[:5])}")
    zero = numpy.zeros_like(plot.time)
    waves = {net: plot[net] for net in nets(devices)} | {"0": zero}
    worst = (-1.0, "", (), 0.0)
    for device in devices:
        for first, second in itertools.combinations(sorted(set(device.nets)), 2):
            gap = numpy.abs(waves[first] - waves[second])
            where = int(numpy.argmax(gap))
            if gap[where] > worst[0]:
                worst = (float(gap[where]), device.path, (first, second), float(plot.time[where]))
    return worst


def save_lines(deck, *cells):
    """The .save lines that a deck needs for the scan."""
    return [f".save v({net})" for net in nets(netlist.low_voltage_devices(deck, *cells))]


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m awalift.stress DECK [CELL_FILE ...]  (prints the .save lines of its 1.8 V terminals)", file=sys.stderr)
        return 2
    try:
        print("\n".join(save_lines(argv[1], *argv[2:])))
    except netlist.NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
