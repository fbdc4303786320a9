# ---------------------------------------------------------------------------
# drawable.py   Kit device sizes against the Magic generators
# ---------------------------------------------------------------------------
"""Checks every kit device of the cells against the limits of sky130A's Magic device generators.

python3 -m awalift.drawable CELL_FILE ...  prints one line for each size that a generator refuses
and exits 1 if there is any, or 2 if a file or a device can't be judged.
"""

import dataclasses
import math
import sys

from . import netlist

# ---------------------------------------------------------------------------
# Generator limits
# ---------------------------------------------------------------------------
# Taken from the sky130::<device>_defaults and _check procedures of the kit's
# Magic technology. A test reads the defaults back from Magic.

MOS = {
    "sky130_fd_pr__nfet_01v8":        (0.42, 0.15),
    "sky130_fd_pr__nfet_01v8_lvt":    (0.42, 0.15),
    "sky130_fd_pr__pfet_01v8":        (0.42, 0.15),
    "sky130_fd_pr__pfet_01v8_lvt":    (0.42, 0.35),
    "sky130_fd_pr__pfet_01v8_hvt":    (0.42, 0.15),
    "sky130_fd_pr__nfet_g5v0d10v5":   (0.42, 0.50),
    "sky130_fd_pr__pfet_g5v0d10v5":   (0.42, 0.50),
}

# mos_check never returns for a gate whose width and length both pass this
# span, whatever its fingers, because it cannot meet the 15 um diffusion-to-tap
# spacing.
TAP_SPAN = 28.0

MIM = {
    "sky130_fd_pr__cap_mim_m3_1":     (2.0, 30.0),
    "sky130_fd_pr__cap_mim_m3_2":     (2.0, 30.0),
}

# res_high_po has one generator for each of these widths
RESISTORS = {
    "sky130_fd_pr__res_high_po":      ((0.35, 0.69, 1.41, 2.85, 5.73), 0.50),
}

FIXED = {
    "sky130_fd_pr__pnp_05v5_w0p68l0p68",
    "sky130_fd_pr__pnp_05v5_w3p40l3p40",
    "sky130_fd_pr__npn_05v5_w1p00l1p00",
}

# Estimated junctions of other devices, which no generator draws
NOT_DRAWN = {
    "sky130_fd_pr__model__parasitic__diode_ps2dn",
}

GRID = 0.005


class DrawableError(Exception):
    """A cell file or a device can't be judged."""


@dataclasses.dataclass
class Finding:
    path: str
    model: str
    message: str

    def __str__(self):
        return f"{self.path} ({self.model}): {self.message}"


# ---------------------------------------------------------------------------
# Reading the cells
# ---------------------------------------------------------------------------

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DrawableError(f"{where}: unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise DrawableError(f"{where}: unreadable value {text!r}")
    return value


def devices(*paths):
    """(instance path, model, parameters) of every instance line, and the names of the subcircuits defined."""
    found, defined = [], set()
    for path in paths:
        cell, seen = None, set()
        try:
            lines = list(netlist._lines(path, seen))
        except netlist.NetlistError as error:
            raise DrawableError(str(error)) from None
        for line in lines:
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                cell = words[1].lower()
                defined.add(cell)
            elif first == ".ends":
                cell = None
            elif first.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                if len(plain) < 2:
                    raise DrawableError(f"{path}: unreadable instance {line!r}")
                where = f"{cell}.{first}" if cell else first
                parameters = {}
                for word in words[1:]:
                    if "=" in word:
                        key, _, value = word.partition("=")
                        parameters[key.lower()] = _number(value, f"{path}: {where}")
                found.append((where, plain[-1].lower(), parameters))
        if cell:
            raise DrawableError(f"{path}: .subckt {cell} has no .ends")
    return found, defined


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def _size(parameters, key, path, model):
    if key not in parameters:
        raise DrawableError(f"{path} ({model}) gives no {key}")
    return parameters[key]


def _off_grid(value):
    return abs(value / GRID - round(value / GRID)) > 1e-6


def judge(path, model, parameters):
    """Findings for one device. A model that no table names raises DrawableError."""
    findings = []

    def refuse(message):
        findings.append(Finding(path, model, message))

    for key in ("m", "nf"):
        if key in parameters and (parameters[key] < 1 or parameters[key] != int(parameters[key])):
            refuse(f"{key} {parameters[key]:g} is not a whole number of at least 1")

    if model in MOS:
        wmin, lmin = MOS[model]
        w, l = _size(parameters, "w", path, model), _size(parameters, "l", path, model)
        if w < wmin:
            refuse(f"w {w:g} um under {wmin:g} um")
        if l < lmin:
            refuse(f"l {l:g} um under {lmin:g} um")
        if min(w, l) > TAP_SPAN:
            refuse(f"w {w:g} and l {l:g} um both over {TAP_SPAN:g} um, too far from a tap")
    elif model in MIM:
        low, high = MIM[model]
        for key in ("w", "l"):
            size = _size(parameters, key, path, model)
            if not low <= size <= high:
                refuse(f"{key} {size:g} um outside {low:g} to {high:g} um")
    elif model in RESISTORS:
        widths, lmin = RESISTORS[model]
        w, l = _size(parameters, "w", path, model), _size(parameters, "l", path, model)
        if not any(abs(w - width) < 1e-9 for width in widths):
            refuse(f"w {w:g} um is none of the generator widths {', '.join(f'{width:g}' for width in widths)} um")
        if l < lmin:
            refuse(f"l {l:g} um under {lmin:g} um")
    elif model in FIXED or model in NOT_DRAWN:
        return findings
    else:
        raise DrawableError(f"{path}: no generator limits for {model}")

    for key in ("w", "l"):
        if _off_grid(parameters[key]):
            refuse(f"{key} {parameters[key]:g} um is off the {GRID:g} um grid")
    return findings


def check(*paths):
    """(findings, number of kit devices judged) over the cell files."""
    if not paths:
        raise DrawableError("no cell files given")
    found, defined = devices(*paths)
    findings, judged = [], 0
    for path, model, parameters in found:
        if model in defined:
            continue
        findings += judge(path, model, parameters)
        judged += 1
    if not judged:
        raise DrawableError("the cell files hold no kit device")
    return findings, judged


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m awalift.drawable CELL_FILE ...", file=sys.stderr)
        return 2
    try:
        findings, judged = check(*argv[1:])
    except DrawableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    print(f"{judged} kit devices, {len(findings)} sizes refused by the generators")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
