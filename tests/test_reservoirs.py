# ---------------------------------------------------------------------------
# test_reservoirs.py   Reservoir capacitances from the netlist as simulated
# ---------------------------------------------------------------------------
import shutil

import pytest

import test_post
from awalift import netlist, reservoirs


@pytest.fixture
def run_folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the reservoir tests")
    (tmp_path / "run.sp").write_text(test_post.CHAIN_DECK)
    (tmp_path / "cells.spice").write_text("* cells\n")
    return tmp_path


def test_known_capacitances(run_folder):
    values = reservoirs.of_run(run_folder)
    assert values["xdut.vboost"] == pytest.approx(11.2e-9, rel=1e-4)
    assert values["xdut.vpump"] == pytest.approx(1.5e-9, rel=1e-4)
    assert values["vout"] == pytest.approx(1.0e-9, rel=1e-4)


def test_capacitor_selection():
    devices = [netlist.Device("xa", "sky130_fd_pr__cap_mim_m3_1", ("net", "0"), "w=1 l=1"),
               netlist.Device("xb", "sky130_fd_pr__cap_mim_m3_1", ("net", "other"), "w=1 l=1"),
               netlist.Device("xc", "sky130_fd_pr__nfet_01v8", ("0", "net", "0", "0"), "w=1 l=1"),
               netlist.Device("xd", "sky130_fd_pr__nfet_01v8", ("net", "0", "0", "0"), "w=1 l=1"),
               netlist.Device("xe", "sky130_fd_pr__res_high_po", ("net", "0", "0"), "w=1 l=1")]
    assert [device.path for device in reservoirs.capacitors(devices, "net")] == ["xa", "xc"]


def test_net_without_capacitor_fails(run_folder):
    deck = test_post.CHAIN_DECK.replace("xout vout 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1250\n", "")
    (run_folder / "run.sp").write_text(deck)
    with pytest.raises(reservoirs.ReservoirError):
        reservoirs.of_run(run_folder)


def test_missing_run_fails(tmp_path):
    with pytest.raises(reservoirs.ReservoirError):
        reservoirs.of_run(tmp_path)


def test_run_without_header_cut_fails(run_folder):
    (run_folder / "run.sp").write_text(test_post.CHAIN_DECK.replace(".include cells.spice\n", ""))
    with pytest.raises(reservoirs.ReservoirError):
        reservoirs.of_run(run_folder)


def test_failed_ac_run_fails(run_folder):
    deck = test_post.CHAIN_DECK.replace("xout vout 0 sky130_fd_pr__cap_mim_m3_1", "xout vout 0 sky130_fd_pr__cap_mim_m4_2")
    (run_folder / "run.sp").write_text(deck)
    with pytest.raises(reservoirs.ReservoirError):
        reservoirs.of_run(run_folder)
