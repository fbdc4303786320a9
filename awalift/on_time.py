# ---------------------------------------------------------------------------
# on_time.py   Switch on-time and recovery figures below the input range
# ---------------------------------------------------------------------------
"""Run after the on_time and input_sag decks: python3 -m awalift.on_time on_time|input_sag [RUN_FOLDER]."""

import sys

import numpy

from . import measure, post, raw

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------
# The switch counts as on with its gate above GATE_LEVEL, where the lvt
# switch carries well under a milliampere.

ON_TIME = {"window": (1.5e-6, 5e-6), "held": (3e-6, 5e-6)}
SAG = {"sag": (2e-6, 10e-6), "input_back": 10e-6, "clock_stop": 24e-6, "clock_back": 27e-6, "stop": 32e-6}
GATE_LEVEL = 0.3
TARGET_VOLTS = 2.40
BAND = 0.02


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def longest_high(time, wave, level, start, stop):
    """Longest stretch of [start, stop] with the wave above level, a stretch cut by either end counted to that end."""
    time = measure._check(time, wave)
    measure._inside(time, start, stop)
    cut_time, cut_wave = measure._cut(time, numpy.asarray(wave, dtype=float), start, stop)
    rises = measure.crossings(cut_time, cut_wave, level, rising=True)
    falls = measure.crossings(cut_time, cut_wave, level, rising=False)
    if cut_wave[0] >= level:
        rises = numpy.concatenate(([start], rises))
    if cut_wave[-1] >= level:
        falls = numpy.concatenate((falls, [stop]))
    if rises.size != falls.size or numpy.any(falls < rises):
        raise measure.MeasureError("the rises and falls of the wave do not pair up")
    if not rises.size:
        return 0.0
    return float((falls - rises).max())


def recovery_time(time, wave, target, band, start, stop):
    """Time from start until the wave enters target within band for good, up to stop."""
    time = measure._check(time, wave)
    measure._inside(time, start, stop)
    inside = (time >= start) & (time <= stop)
    outside = numpy.abs(numpy.asarray(wave, dtype=float)[inside] - target) > band * target
    if outside[-1]:
        raise measure.MeasureError(f"the wave is still outside {100 * band:g} % of {target:g} at {stop:g} s")
    if not outside.any():
        return 0.0
    last = numpy.nonzero(outside)[0][-1]
    return float(time[inside][last + 1] - start)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def on_time(folder):
    plot = raw.last(folder / "on_time.raw")
    time = plot.time
    start, stop = ON_TIME["window"]
    longest = longest_high(time, plot["xswitch.gate"], GATE_LEVEL, start, stop)
    amps = plot["i(v.xharvester.vmeas)"]
    held = ON_TIME["held"]
    return {
        "on_max_ns": 1e9 * longest,
        "input_ma": 1e3 * measure.average(time, amps, *held),
        "input_peak_ma": 1e3 * float(measure.values_at(time, amps, time[(time >= held[0]) & (time <= held[1])]).max()),
    }


def input_sag(folder):
    plot = raw.last(folder / "input_sag.raw")
    time, vout = plot.time, plot["vout"]
    sag = (time >= SAG["sag"][0]) & (time <= SAG["sag"][1])
    return {
        "vout_min_v": float(vout[time >= SAG["sag"][0]].min()),
        "input_max_ma": 1e3 * float(plot["i(vmeas)"][sag].max()),
        "input_recovery_us": 1e6 * recovery_time(time, vout, TARGET_VOLTS, BAND, SAG["input_back"], SAG["clock_stop"]),
        "clock_recovery_us": 1e6 * recovery_time(time, vout, TARGET_VOLTS, BAND, SAG["clock_back"], SAG["stop"]),
    }


BENCHES = {"on_time": on_time, "input_sag": input_sag}


def main(argv):
    return post.run(argv, "on_time", BENCHES, (raw.RawError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
