# ---------------------------------------------------------------------------
# test_drawable.py   Device sizes against the Magic generators
# ---------------------------------------------------------------------------
import os
import subprocess

import pytest

from awalift import drawable
from conftest import ROOT

CELLS = sorted((ROOT / "cells").glob("*.sp"))


def _cell(folder, body):
    path = folder / "case.sp"
    path.write_text(f"* ---\n.subckt case a b\n{body}\n.ends case\n")
    return path


# ---------------------------------------------------------------------------
# The project's cells
# ---------------------------------------------------------------------------

def test_every_cell_is_drawable():
    findings, judged = drawable.check(*CELLS)
    assert [str(finding) for finding in findings] == []
    assert judged > 400


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line, refused", [
    ("x1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40", 0),
    ("x1 a b sky130_fd_pr__cap_mim_m3_1 w=55 l=55", 2),
    ("x1 a b sky130_fd_pr__cap_mim_m3_1 w=30.005 l=2", 1),
    ("x1 a b sky130_fd_pr__cap_mim_m3_1 w=27.425 l=1.995", 1),
    ("x1 a b a a sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35", 0),
    ("x1 a b a a sky130_fd_pr__pfet_01v8_lvt w=2 l=0.15", 1),
    ("x1 a b a a sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15", 0),
    ("x1 a b a a sky130_fd_pr__nfet_01v8_lvt w=0.4 l=0.15", 1),
    ("x1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.45", 1),
    ("x1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w=29 l=5", 0),
    ("x1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w=29 l=29", 1),
    ("x1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w=29 l=29 nf=2", 1),
    ("x1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w=28 l=29", 0),
    ("x1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2.5", 1),
    ("x1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w=20.002 l=0.5", 1),
    ("x1 a b a sky130_fd_pr__res_high_po w=0.69 l=28.6", 0),
    ("x1 a b a sky130_fd_pr__res_high_po w=0.5 l=28.6", 1),
    ("x1 a b a sky130_fd_pr__res_high_po w=0.35 l=0.4", 1),
    ("x1 a b a sky130_fd_pr__pnp_05v5_W0p68L0p68 m=3142", 0),
    ("x1 a b sky130_fd_pr__model__parasitic__diode_ps2dn area=4700 perim=275", 0),
])
def test_known_sizes(tmp_path, line, refused):
    findings, judged = drawable.check(_cell(tmp_path, line))
    assert judged == 1
    assert len(findings) == refused


def test_project_instances_are_not_judged(tmp_path):
    path = _cell(tmp_path, "x1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends case\n.subckt top a\nxcase a a case")
    findings, judged = drawable.check(path)
    assert (findings, judged) == ([], 1)


def test_main_exit_codes(tmp_path, capsys):
    assert drawable.main(["drawable", str(_cell(tmp_path, "x1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20"))]) == 0
    assert drawable.main(["drawable", str(_cell(tmp_path, "x1 a b sky130_fd_pr__cap_mim_m3_1 w=32 l=32"))]) == 1
    assert "case.x1" in capsys.readouterr().out
    assert drawable.main(["drawable"]) == 2


# ---------------------------------------------------------------------------
# Input that can't be judged
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    ("x1 a b a a sky130_fd_pr__nfet_05v0_nvt w=1 l=1", "no generator limits"),
    ("x1 a b a a sky130_fd_pr__nfet_01v8 l=1", "gives no w"),
    ("x1 a b sky130_fd_pr__cap_mim_m3_1 w=2O l=20", "unreadable value"),
    ("x1 a b sky130_fd_pr__cap_mim_m3_1 w={size} l=20", "unreadable value"),
    ("x1 a", "unreadable instance"),
    ("r1 a b 1k", "no kit device"),
])
def test_unjudged_input_fails(tmp_path, line, message):
    with pytest.raises(drawable.DrawableError, match=message):
        drawable.check(_cell(tmp_path, line))


def test_missing_file_fails(tmp_path):
    with pytest.raises(drawable.DrawableError, match="No such file"):
        drawable.check(tmp_path / "none.sp")
    assert drawable.main(["drawable", str(tmp_path / "none.sp")]) == 2


def test_truncated_cell_fails(tmp_path):
    path = tmp_path / "case.sp"
    path.write_text("* ---\n.subckt case a b\nx1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n")
    with pytest.raises(drawable.DrawableError, match="no .ends"):
        drawable.check(path)


# ---------------------------------------------------------------------------
# The table against the generators in Magic
# ---------------------------------------------------------------------------

def _magic(script, folder):
    """Lines that a Tcl script prints in headless Magic with the kit's set-up."""
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    path = folder / "limits.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(path)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("limit ")]
    if not lines:
        raise AssertionError(f"Magic printed no limits: {done.stdout[-500:]} {done.stderr[-500:]}")
    return lines


def _generator(model):
    return model.removeprefix("sky130_fd_pr__")


def test_table_matches_the_generators(tmp_path):
    wanted = {}
    for model, (wmin, lmin) in drawable.MOS.items():
        wanted[_generator(model)] = {"wmin": wmin, "lmin": lmin}
    for model, (low, high) in drawable.MIM.items():
        wanted[_generator(model)] = {"wmin": low, "lmin": low, "wmax": high, "lmax": high}
    for model, (widths, lmin) in drawable.RESISTORS.items():
        for width in widths:
            wanted[f"{_generator(model)}_{width:.2f}".replace(".", "p")] = {"wmin": width, "wmax": width, "lmin": lmin}
    names = " ".join(wanted) + " " + " ".join(_generator(model).replace("w0p68l0p68", "W0p68L0p68")
                                               .replace("w3p40l3p40", "W3p40L3p40")
                                               .replace("w1p00l1p00", "W1p00L1p00") for model in drawable.FIXED)
    script = f"""foreach device {{{names}}} {{
    set values [sky130::sky130_fd_pr__${{device}}_defaults]
    foreach key {{wmin lmin wmax lmax class}} {{
        if {{[dict exists $values $key]}} {{ puts "limit $device $key [dict get $values $key]" }}
    }}
}}"""
    found = {}
    for _, device, key, value in _magic(script, tmp_path):
        found.setdefault(device, {})[key] = value
    for device, limits in wanted.items():
        assert {key: float(found[device][key]) for key in limits} == pytest.approx(limits), device
    for model in drawable.FIXED:
        device = (_generator(model).replace("w0p68l0p68", "W0p68L0p68").replace("w3p40l3p40", "W3p40L3p40")
                  .replace("w1p00l1p00", "W1p00L1p00"))
        assert found[device]["class"] == "bjt"


def test_mim_check_clamps_as_the_table_says(tmp_path):
    script = """set values [sky130::sky130_fd_pr__cap_mim_m3_1_check [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 55 l 27.425}]]
puts "limit mim w [dict get $values w] l [dict get $values l]"
"""
    (line,) = _magic(script, tmp_path)
    assert float(line[3]) == 30.0 and float(line[5]) == 27.425
