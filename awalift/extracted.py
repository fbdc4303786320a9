# ---------------------------------------------------------------------------
# extracted.py   Parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------
"""python3 -m awalift.extracted IN.spice OUT.spice

Magic writes one MOS device for every finger. Fingers that share gate, bulk,
model and length and join the same two diffusion nets are written back as one
device with nf fingers, their widths added and each junction's area and
perimeter added on its own net. Every other line, parasitic capacitors and MIM
units included, is copied unchanged.
"""

import collections
import pathlib
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class ExtractedError(Exception):
    """The netlist can't be read as a Magic extraction."""


def _joined(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ExtractedError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def _device(number, line):
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) != 6 or not MOS.match(plain[5]):
        return None
    values = {}
    for word in words[len(plain):]:
        key, _, text = word.partition("=")
        try:
            values[key.lower()] = float(text)
        except ValueError:
            raise ExtractedError(f"line {number}: {word!r} is not a number") from None
    if any("=" not in word for word in words[len(plain):]):
        raise ExtractedError(f"line {number}: a node follows the sizes")
    missing = [key for key in SIZES if key not in values]
    if missing:
        raise ExtractedError(f"line {number}: {plain[0]} has no {', '.join(missing)}")
    name, drain, gate, source, bulk, model = plain
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "fingers": values.get("nf", 1.0), **{key: values[key] for key in SIZES}}


def merge(text):
    """The merged netlist, and the number of devices before and after."""
    lines = _joined(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise ExtractedError("no .subckt line")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise ExtractedError("no .ends line, so the netlist is truncated")
    groups, order, out = collections.OrderedDict(), [], []
    count = 0
    for number, line in lines:
        device = _device(number, line) if line[:1] in "xXmM" else None
        if device is None:
            out.append(line)
            continue
        count += 1
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"].lower(), device["gate"], device["bulk"], ends, device["l"])
        if key not in groups:
            groups[key] = []
            order.append((len(out), key))
            out.append(None)
        groups[key].append(device)
    for place, key in order:
        out[place] = _written(groups[key])
    return "\n".join(out) + "\n", count, len(groups)


def _written(fingers):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    area = collections.defaultdict(float)
    perimeter = collections.defaultdict(float)
    for finger in fingers:
        area[finger["drain"]] += finger["ad"]
        area[finger["source"]] += finger["as"]
        perimeter[finger["drain"]] += finger["pd"]
        perimeter[finger["source"]] += finger["ps"]
    if drain == source:
        area[drain] /= 2
        perimeter[drain] /= 2
    width = sum(finger["w"] for finger in fingers)
    count = sum(finger["fingers"] for finger in fingers)
    return (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']}"
            f" w={width:.6g} l={first['l']:.6g} nf={count:.0f} ad={area[drain]:.6g} as={area[source]:.6g}"
            f" pd={perimeter[drain]:.6g} ps={perimeter[source]:.6g}")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m awalift.extracted IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        text = pathlib.Path(argv[1]).read_text()
        merged, before, after = merge(text)
    except OSError as error:
        print(f"error: {argv[1]}: {error.strerror}", file=sys.stderr)
        return 1
    except ExtractedError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    header = f"* merged by 'python3 -m awalift.extracted' from {argv[1]}: {before} MOS fingers as {after} devices\n"
    pathlib.Path(argv[2]).write_text(header + merged)
    print(f"{argv[2]}: {before} MOS fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
