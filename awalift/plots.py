# ---------------------------------------------------------------------------
# plots.py   Chain waveforms for the documents
# ---------------------------------------------------------------------------
"""python3 -m awalift.plots RUN_FOLDER OUT.png: rails of one chain run."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from . import raw  # noqa: E402


def chain(folder, out):
    plot = raw.last(pathlib.Path(folder) / "chain.raw")
    micro = plot.time * 1e6
    figure, (rails, output) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True, dpi=100)
    for net, label in (("xdut.vpump", "VPUMP"), ("xdut.vboost", "VBOOST"), ("vin", "VIN"), ("vout", "VOUT")):
        rails.plot(micro, plot[net], linewidth=0.8, label=label)
    rails.set_ylabel("V")
    rails.legend(loc="upper left", fontsize=8, ncol=4)
    rails.grid(alpha=0.3)
    output.plot(micro, plot["vout"], linewidth=0.8, color="C3")
    output.set_ylim(2.30, 2.50)
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("time (us)")
    output.grid(alpha=0.3)
    figure.suptitle(f"Awalift chain, {pathlib.Path(folder).name}, pump extracted from its layout", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m awalift.plots RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        chain(argv[1], argv[2])
    except raw.RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
