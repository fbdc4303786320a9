# ---------------------------------------------------------------------------
# cputime.py   CPU time of every simulation in a sign-off run
# ---------------------------------------------------------------------------
"""Lists each ngspice run under a build folder with the CPU time that benches/cputime.sh printed."""

import pathlib
import re
import sys

TIME = re.compile(r"^CPU time of this ngspice run \(s\): (\d+)", re.M)


def runs(folder):
    for log in sorted(pathlib.Path(folder).glob("**/run.log")):
        found = TIME.findall(log.read_text(errors="replace"))
        yield log.parent.relative_to(folder), sum(map(float, found)) if found else None


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    rows = list(runs(folder))
    print(f"=== CPU time of each simulation under {folder} ({len(rows)} runs)")
    for place, seconds in rows:
        print(f"{'  no time printed' if seconds is None else f'{seconds:9.0f} s'}  {place}")
    total = sum(seconds for _, seconds in rows if seconds)
    print(f"{total:9.0f} s  in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
