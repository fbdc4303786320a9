# ---------------------------------------------------------------------------
# cputime.py   Time of every simulation in a sign-off run
# ---------------------------------------------------------------------------
"""Lists each ngspice run under a build folder, longest first, with the time that its own rusage printed.

The installed ngspice has no CPU clock, so `rusage totalcputime` prints the elapsed
time of the run. A run that has its core to itself takes as long as its CPU
time, and a run that shares a core reads high, never low.
"""

import collections
import pathlib
import re
import sys

TIME = re.compile(r"^Total (?:CPU|elapsed) time \(seconds\) = ([0-9.]+)", re.M)


class CpuTimeError(Exception):
    """A run printed no time, or the folder holds no run."""


def runs(folder):
    """(run folder, seconds or None) for every simulation under folder.

    A simulation is a folder with the deck that signoff wrote (run.sp). Other
    run.log files, such as a planted fault's own sign-off log, are no run. A
    command bench (command.log) is one run whose time is that of every ngspice
    log beneath it, and one that left no timed ngspice log has no time.
    """
    folder = pathlib.Path(folder)
    places = []
    for deck in folder.glob("**/run.sp"):
        log = deck.with_name("run.log")
        found = TIME.findall(log.read_text(errors="replace")) if log.is_file() else []
        places.append((deck.parent.relative_to(folder), found))
    for command in folder.glob("**/command.log"):
        found = []
        for log in command.parent.glob("**/ngspice.log"):
            times = TIME.findall(log.read_text(errors="replace"))
            found += times if times else [None]
        if None in found:
            found = []
        places.append((command.parent.relative_to(folder), found))
    for place, found in sorted(places, key=lambda item: str(item[0])):
        yield place, sum(map(float, found)) if found else None


def bench_of(place):
    """The bench of a run folder such as NAME/spec/BENCH/CORNER."""
    parts = pathlib.PurePath(place).parts
    return "/".join(parts[:-1]) if len(parts) > 1 else str(place)


def table(folder):
    """Lines of the table, the total, and the runs without a time."""
    rows = list(runs(folder))
    if not rows:
        raise CpuTimeError(f"no simulation (run.sp) under {folder}")
    timed = sorted(((seconds, place) for place, seconds in rows if seconds is not None), key=lambda row: (-row[0], str(row[1])))
    untimed = [place for place, seconds in rows if seconds is None]
    benches = collections.defaultdict(lambda: [0.0, 0])
    for seconds, place in timed:
        benches[bench_of(place)][0] += seconds
        benches[bench_of(place)][1] += 1
    lines = [f"{seconds:9.0f} s  {place}" for seconds, place in timed]
    lines += [f"  no time  {place}" for place in untimed]
    lines.append("--- by bench")
    for bench, (seconds, count) in sorted(benches.items(), key=lambda item: -item[1][0]):
        lines.append(f"{seconds:9.0f} s  {bench} ({count} runs)")
    return lines, sum(seconds for seconds, _ in timed), untimed


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    try:
        lines, total, untimed = table(folder)
    except CpuTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"=== time of each simulation under {folder}, longest first (ngspice rusage)")
    print("\n".join(lines))
    print(f"{total:9.0f} s  in all")
    if untimed:
        print(f"error: {len(untimed)} runs printed no time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
