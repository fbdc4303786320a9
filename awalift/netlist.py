# ---------------------------------------------------------------------------
# netlist.py   SPICE deck reader and hierarchy flattener
# ---------------------------------------------------------------------------
"""Flattens the subcircuit instances of a deck, as ngspice names its nodes."""

import dataclasses
import os
import pathlib
import re

LOW_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    """The deck can't be read or flattened."""


@dataclasses.dataclass
class Device:
    path: str
    model: str
    nets: tuple
    parameters: str = ""


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = dataclasses.field(default_factory=list)


def _is_kit(path):
    text = str(path)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return text.startswith(root) or "libs.tech" in text or "sky130_fd_pr" in text


def _lines(path, seen, deck=False):
    path = pathlib.Path(path)
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(text.split("\n")):
        line = re.sub(r"\s(\$|;).*", "", line.rstrip())
        if number == 0 and deck:
            continue  # title line
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    control = False
    for line in joined:
        first = line.split()[0].lower()
        control = first == ".control" or (control and first != ".endc")
        if control or first == ".endc":
            continue
        if first in (".include", ".inc"):
            name = os.path.expandvars(line.split(None, 1)[1].strip().strip("'\""))
            other = pathlib.Path(name) if os.path.isabs(name) else path.parent / name
            if not _is_kit(other):
                yield from _lines(other, seen)
        elif first != ".lib":
            yield line


def read(deck, *extra):
    """(subcircuits by name, top-level instance lines) of a deck, its includes and any extra files."""
    subcircuits, top, inside, seen = {}, [], [], set()
    lines = [line for path in extra for line in _lines(path, seen)] + list(_lines(deck, seen, deck=True))
    path = deck
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside.append(Subcircuit(words[1].lower(), [port.lower() for port in ports]))
        elif first == ".ends":
            if not inside:
                raise NetlistError(f"{path}: .ends without .subckt")
            done = inside.pop()
            subcircuits.setdefault(done.name, done)
        elif first.startswith("x"):
            (inside[-1].lines if inside else top).append(line)
    if inside:
        raise NetlistError(f"{path}: .subckt {inside[-1].name} has no .ends")
    return subcircuits, top


def _instance(line):
    words = [word for word in line.split() if word.lower() != "params:"]
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word.lower())
    if len(plain) < 2:
        raise NetlistError(f"unreadable instance {line!r}")
    return words[0].lower(), plain[:-1], plain[-1]


def flatten(deck, *extra):
    """Every leaf instance (a subcircuit that the deck does not define), with nets as ngspice names them."""
    subcircuits, top = read(deck, *extra)
    devices = []

    def walk(lines, prefix, mapping):
        for line in lines:
            name, nodes, model = _instance(line)
            nets = tuple(_net(node, prefix, mapping) for node in nodes)
            if model in subcircuits:
                inner = subcircuits[model]
                if len(inner.ports) != len(nets):
                    raise NetlistError(f"{prefix}{name} gives {len(nets)} nodes to {model}, which has {len(inner.ports)} ports")
                walk(inner.lines, f"{prefix}{name}.", dict(zip(inner.ports, nets)))
            else:
                devices.append(Device(prefix + name, model, nets, _parameters(line)))

    walk(top, "", {})
    return devices


def _parameters(line):
    words = [word for word in line.split() if word.lower() != "params:"]
    return " ".join(word for word in words[1:] if "=" in word)


def _net(node, prefix, mapping):
    if node in GROUND:
        return "0"
    return mapping.get(node, prefix + node)


def low_voltage_devices(deck, *extra):
    found = [device for device in flatten(deck, *extra) if LOW_VOLTAGE.search(device.model)]
    for device in found:
        if len(device.nets) != 4:
            raise NetlistError(f"{device.path} ({device.model}) has {len(device.nets)} terminals, not 4")
    return found
