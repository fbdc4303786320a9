# ---------------------------------------------------------------------------
# parameters.py   Model parameter file, "name = value" in SI units
# ---------------------------------------------------------------------------
"""Reads and writes the parameter file that the SystemVerilog model takes at run time."""

import math
import pathlib
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParameterError(Exception):
    """The parameter file is missing, garbled, or lacks a name."""


def read(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ParameterError(f"{path}:{number}: garbled line: {line}")
        name, value = match.groups()
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {value} is no number") from None
        if not math.isfinite(values[name]):
            raise ParameterError(f"{path}:{number}: {name} is not finite")
    return values


def value(values, name):
    try:
        return values[name]
    except KeyError:
        raise ParameterError(f"the parameter file holds no {name}") from None


def write(path, values, title):
    """Writes every value with a first comment line that says what made the file."""
    lines = [f"# {title}"]
    width = max(len(name) for name in values)
    for name, number in values.items():
        if not math.isfinite(number):
            raise ParameterError(f"{name} is not finite")
        lines.append(f"{name:<{width}} = {number:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
