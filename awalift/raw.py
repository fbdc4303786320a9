# ---------------------------------------------------------------------------
# raw.py   ngspice raw file reader
# ---------------------------------------------------------------------------
"""Reads the real-valued plots of an ngspice raw file, binary or ASCII."""

import pathlib

import numpy


class RawError(Exception):
    """The file is missing, truncated or not a raw file that this reader understands."""


class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data
        self.index = {_key(key): column for column, key in enumerate(names)}

    def __contains__(self, key):
        return _key(key) in self.index

    def __getitem__(self, key):
        try:
            return self.data[:, self.index[_key(key)]]
        except KeyError:
            raise RawError(f"the raw file holds no vector {key}") from None

    @property
    def time(self):
        return self["time"]


def _key(name):
    """One spelling for a vector: v(n) and n are the node, i(v1) and v1#branch the current."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    return name


def read(path):
    """All plots of the file, in order."""
    path = pathlib.Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    plots, offset = [], 0
    while offset < len(blob):
        plot, offset = _plot(blob, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty file")
    return plots


def last(path):
    return read(path)[-1]


def _plot(blob, offset, path):
    header, names, count, points, flags, name = {}, [], None, None, "", ""

    # header lines
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "plotname":
            name = value.strip()
        elif key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = _integer(value, path, line)
        elif key == "no. points":
            points = _integer(value, path, line)
        elif key == "variables":
            if count is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                words = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    raise RawError(f"{path}: unreadable variable line {' '.join(words)!r}")
                names.append(words[1])
        elif key in ("binary", "values"):
            break
        elif key and key not in header and key not in ("title", "date", "command", "option", "offset"):
            header[key] = value
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: header lacks its variable or point count")
    if "complex" in flags:
        raise RawError(f"{path}: complex plot {name!r} is not read here")

    # data block
    if key == "binary":
        size = count * points * 8
        if offset + size > len(blob):
            raise RawError(f"{path}: truncated, {len(blob) - offset} of {size} data bytes")
        data = numpy.frombuffer(blob, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
        offset += size
    else:
        data, offset = _ascii(blob, offset, count, points, path)
    if points and not numpy.all(numpy.isfinite(data)):
        raise RawError(f"{path}: plot {name!r} holds values that are not finite")
    return Plot(name, names, data.copy()), offset


def _integer(text, path, line):
    try:
        return int(text.strip())
    except ValueError:
        raise RawError(f"{path}: unreadable header line {line!r}") from None


def _ascii(blob, offset, count, points, path):
    data = numpy.empty((points, count))
    for point in range(points):
        for column in range(count):
            words = []
            while not words:
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: truncated at point {point} of {points}")
                words = blob[offset:end].split()
                offset = end + 1
            if column == 0:
                if len(words) != 2 or int(words[0]) != point:
                    raise RawError(f"{path}: unreadable data line at point {point}")
                words = words[1:]
            if len(words) != 1:
                raise RawError(f"{path}: unreadable data line at point {point}")
            try:
                data[point, column] = float(words[0])
            except ValueError:
                raise RawError(f"{path}: unreadable value {words[0]!r} at point {point}") from None
    while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" "):
        offset += 1
    return data, offset
