# ---------------------------------------------------------------------------
# plots.py   Curves for the documents
# ---------------------------------------------------------------------------
"""python3 -m awalift.plots KIND RUN_FOLDER OUT.png [SOURCE]

KIND is chain, cold_start, input_step, loop_gain, noise or rectifier. SOURCE names the
netlist in the title (default: the pump extracted from its layout).
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from . import raw  # noqa: E402

EXTRACTED = "pump extracted from its layout"
SCHEMATIC = "schematic"
SIZE = (8, 5)
DPI = 100
STEP_AT = 50e-6
LOADS = (("10k", "10 kΩ"), ("100k", "100 kΩ"), ("divider", "divider alone"))


def _corner(folder):
    return pathlib.Path(folder).name


def _chain(folder):
    return raw.last(pathlib.Path(folder) / "chain.raw")


def _window(plot, start, stop):
    keep = (plot.time >= start) & (plot.time <= stop)
    if keep.sum() < 2:
        raise raw.RawError(f"the run holds no points from {start * 1e6:g} to {stop * 1e6:g} us")
    return keep


def _finish(figure, title, out):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# Chain runs
# ---------------------------------------------------------------------------

def chain(folder, out, source=EXTRACTED):
    plot = _chain(folder)
    micro = plot.time * 1e6
    figure, (rails, output) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    for net, label in (("xdut.vpump", "VPUMP"), ("xdut.vboost", "VBOOST"), ("vin", "VIN"), ("vout", "VOUT")):
        rails.plot(micro, plot[net], linewidth=0.8, label=label)
    rails.set_ylabel("V")
    rails.legend(loc="upper left", fontsize=8, ncol=4)
    rails.grid(alpha=0.3)
    output.plot(micro, plot["vout"], linewidth=0.8, color="C3")
    output.set_ylim(2.30, 2.50)
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("time (µs)")
    output.grid(alpha=0.3)
    _finish(figure, f"Awalift chain, {_corner(folder)}, {source}", out)


def cold_start(folder, out, source=EXTRACTED):
    plot = _chain(folder)
    keep = _window(plot, 0, 40e-6)
    micro = plot.time[keep] * 1e6
    final = plot["vout"][_window(plot, 40e-6, STEP_AT)].mean()
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(micro, plot["xdut.vpump"][keep] / 3, linewidth=0.8, label="VPUMP / 3")
    axes.plot(micro, plot["xdut.vboost"][keep], linewidth=0.8, label="VBOOST")
    axes.plot(micro, plot["vin"][keep], linewidth=0.8, label="VIN")
    axes.plot(micro, plot["vout"][keep], linewidth=0.8, label="VOUT")
    for level in (0.98, 1.02):
        axes.axhline(level * final, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("V")
    axes.set_xlim(0, 40)
    axes.legend(loc="lower right", fontsize=8, ncol=2)
    axes.grid(alpha=0.3)
    _finish(figure, f"Cold start at 0.60 V, 10 kΩ, {_corner(folder)}, {source} (dashed: VOUT ±2 %)", out)


def input_step(folder, out, source=EXTRACTED):
    plot = _chain(folder)
    keep = _window(plot, STEP_AT - 5e-6, plot.time[-1])
    micro = plot.time[keep] * 1e6
    final = plot["vout"][_window(plot, plot.time[-1] - 5e-6, plot.time[-1])].mean()
    figure, (rails, output) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    rails.plot(micro, plot["vin"][keep], linewidth=0.8, label="VIN")
    rails.plot(micro, plot["xdut.vboost"][keep], linewidth=0.8, label="VBOOST")
    rails.set_ylabel("V")
    rails.legend(loc="upper left", fontsize=8, ncol=2)
    rails.grid(alpha=0.3)
    output.plot(micro, plot["vout"][keep], linewidth=0.8, color="C3")
    for level in (0.98, 1.02):
        output.axhline(level * final, color="0.5", linewidth=0.6, linestyle="--")
    output.set_ylim(2.30, 2.50)
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("time (µs)")
    output.grid(alpha=0.3)
    _finish(figure, f"Input step 0.60 to 0.75 V in 1 µs, 10 kΩ, {_corner(folder)}, {source} (dashed: ±2 %)", out)


# ---------------------------------------------------------------------------
# Regulator
# ---------------------------------------------------------------------------

def loop_gain(folder, out, source=SCHEMATIC):
    figure, (gain, phase) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    for load, label in LOADS:
        plot = raw.last(pathlib.Path(folder) / f"ldo_ac_{load}.raw")
        hertz = plot["frequency_hz"]
        gain.semilogx(hertz, plot["gain_db"], linewidth=0.9, label=label)
        phase.semilogx(hertz, plot["phase_deg"], linewidth=0.9, label=label)
    gain.axhline(0, color="0.5", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(loc="lower left", fontsize=8)
    gain.grid(alpha=0.3, which="both")
    phase.axhline(-135, color="0.5", linewidth=0.6, linestyle="--")
    phase.set_ylabel("phase (°)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    _finish(figure, f"LDO loop gain, {_corner(folder)}, {source} (dashed: 45° margin)", out)


def noise(folder, out, source=SCHEMATIC):
    plot = raw.last(pathlib.Path(folder) / "ldo_noise.raw")
    density = plot["onoise_spectrum"]
    if numpy.any(density <= 0):
        raise raw.RawError("the noise spectrum holds values that are not positive")
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.loglog(plot["frequency"], density * 1e9, linewidth=0.9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/√Hz)")
    axes.grid(alpha=0.3, which="both")
    _finish(figure, f"LDO output noise at 10 kΩ, {_corner(folder)}, {source}, estimate from .noise", out)


def rectifier(folder, out, source=SCHEMATIC):
    plot = raw.last(pathlib.Path(folder) / "rectifier_ac.raw")
    milli = plot.time * 1e3
    figure, (rail, coil) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    rail.plot(milli, plot["vin"], linewidth=0.9, label="VIN")
    rail.axhline(0.60, color="0.5", linewidth=0.6, linestyle="--")
    rail.axhline(0.75, color="0.5", linewidth=0.6, linestyle="--")
    rail.set_ylabel("VIN (V)")
    rail.grid(alpha=0.3)
    coil.plot(milli, plot["ac1"] - plot["ac2"], linewidth=0.8, label="AC1 − AC2 (V)")
    coil.plot(milli, 10 * plot["i(v.xcoil.vmeas)"], linewidth=0.8, label="coil current (×10 A)")
    coil.set_xlabel("time (ms)")
    coil.legend(loc="upper right", fontsize=8)
    coil.grid(alpha=0.3)
    corner = re.sub(r"_(counted|cycles|emf|freq|pload)_.*$", "", _corner(folder))
    _finish(figure, f"Input rectifier over AC cycles, {corner}, {source} (dashed: VIN range)", out)


KINDS = {"chain": chain, "cold_start": cold_start, "input_step": input_step, "loop_gain": loop_gain, "noise": noise,
         "rectifier": rectifier}


def main(argv):
    if len(argv) not in (4, 5) or argv[1] not in KINDS:
        print(f"usage: python3 -m awalift.plots {{{','.join(KINDS)}}} RUN_FOLDER OUT.png [SOURCE]", file=sys.stderr)
        return 2
    kind, folder, out = argv[1:4]
    try:
        if len(argv) == 5:
            KINDS[kind](folder, out, argv[4])
        else:
            KINDS[kind](folder, out)
    except raw.RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
