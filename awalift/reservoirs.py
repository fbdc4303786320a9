# ---------------------------------------------------------------------------
# reservoirs.py   Reservoir capacitances at the corner
# ---------------------------------------------------------------------------
"""Small-signal capacitance of the macro's reservoirs, from their devices in the netlist as simulated.

Every MIM between a reservoir net and ground, and every MOS capacitor with its
gate on the net and the other terminals on ground, is copied into an AC run
at the corner, with the net held at its level in regulation.
"""

import math
import pathlib
import re
import subprocess

from . import measure, netlist

# net as ngspice names it in the macro's benches, and its level in regulation
LEVELS = {"xdut.vboost": 1.40, "xdut.vpump": 3.75, "vout": 2.40}
FREQUENCY = 10e3
MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$")
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
TOP = "xdut vin lx clk vref vout 0 0 0 awalift"
PRINTED = re.compile(r"^c(\d+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
MACRO = pathlib.Path(__file__).resolve().parent.parent / "cells" / "awalift.sp"


class ReservoirError(measure.MeasureError):
    """The reservoirs can't be found in the netlist, or their run failed."""


def capacitors(devices, net):
    """The MIM and MOS capacitors between net and ground."""
    found = []
    for device in devices:
        if net not in device.nets:
            continue
        others = [node for node in device.nets if node != net]
        if MIM.search(device.model) and len(device.nets) == 2 and others == ["0"]:
            found.append(device)
        elif MOS.search(device.model) and len(device.nets) == 4 and device.nets[1] == net and others == ["0"] * 3:
            found.append(device)
    if not found:
        raise ReservoirError(f"the netlist holds no capacitor between {net} and ground")
    return found


def run_deck(header, devices, levels):
    """Text of the AC run: each net on its own source, with copies of its capacitors."""
    lines = ["* Reservoir capacitances at the corner", f".include {header}"]
    for index, (net, level) in enumerate(levels.items()):
        lines.append(f"vres{index} res{index} 0 dc {level} ac 1")
        for number, device in enumerate(devices[net]):
            nodes = " ".join(f"res{index}" if node == net else "0" for node in device.nets)
            lines.append(f"xres{index}_{number} {nodes} {device.model} {device.parameters}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(levels)):
        lines.append(f"let c{index} = -imag(i(vres{index})) / (2 * {math.pi} * {FREQUENCY:g})")
        lines.append(f"print c{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(deck, header, folder, *extra, levels=None):
    """{net: capacitance in F} of the macro instance in deck, at the corner of header."""
    levels = LEVELS if levels is None else levels
    try:
        devices = netlist.flatten(deck, *extra)
    except netlist.NetlistError as error:
        raise ReservoirError(str(error)) from None
    found = {net: capacitors(devices, net) for net in levels}
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "reservoirs.sp"
    path.write_text(run_deck(header, found, levels))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "reservoirs.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|could not find", log, re.M | re.I):
        raise ReservoirError(f"{path}: the AC run failed, see reservoirs.log")
    values = {int(index): float(value) for index, value in PRINTED.findall(log)}
    capacitances = {}
    for index, net in enumerate(levels):
        if index not in values or not values[index] > 0:
            raise ReservoirError(f"{path}: no positive capacitance printed for {net}")
        capacitances[net] = values[index]
    return capacitances


def of_model(header, cells, folder):
    """Reservoirs of the macro built from the cells that a command bench simulates."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "macro.sp"
    cells, header = pathlib.Path(cells).resolve(), pathlib.Path(header).resolve()
    deck.write_text(f"* Macro for its reservoirs\n.include {cells}\n.include {MACRO}\n{TOP}\n.end\n")
    return measure(deck, header, folder)


def of_run(folder):
    """Reservoirs of a whole-macro bench from its run folder (run.sp with the corner's header, and its cells)."""
    folder = pathlib.Path(folder)
    try:
        text = (folder / "run.sp").read_text()
    except OSError as error:
        raise ReservoirError(f"{folder / 'run.sp'}: {error.strerror}") from None
    lines = text.splitlines()
    cut = next((k for k, line in enumerate(lines) if line.strip().lower().startswith(".include cells.spice")), None)
    if cut is None:
        raise ReservoirError(f"{folder / 'run.sp'}: no '.include cells.spice' after the corner's header")
    place = folder / "reservoirs"
    place.mkdir(exist_ok=True)
    header = place / "header.spice"
    header.write_text("\n".join(lines[1:cut]) + "\n")
    return measure(folder / "run.sp", header.resolve(), place)
