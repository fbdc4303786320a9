# ---------------------------------------------------------------------------
# test_substrate.py   Substrate PNP charge and parasitic nets
# ---------------------------------------------------------------------------
import numpy
import pytest

import rawfile
from awalift import measure, netlist, post, raw
from conftest import ROOT

TIME = numpy.linspace(0, 20e-6, 2001)
RECTIFIER = "@q.xdut.xsub_rectifier.qsky130_fd_pr__pnp_05v5_w0p68l0p68"
CASCODE = "@q.xdut.xsub_cascode_a.qsky130_fd_pr__pnp_05v5_w0p68l0p68"


# ---------------------------------------------------------------------------
# Charge of one PNP
# ---------------------------------------------------------------------------

def test_known_charge():
    collector = numpy.where(TIME < 10e-6, -1e-3, 0.0)
    well = -2e-9 * numpy.minimum(TIME / 5e-6, 1)
    collected, injected = measure.substrate_charge(TIME, collector, well, 0.0, 15e-6)
    assert collected == pytest.approx(10e-9, rel=1e-3)
    assert injected == pytest.approx(8e-9, rel=1e-3)


def test_charge_stops_at_window_end():
    collector = numpy.full_like(TIME, -1e-3)
    collected, injected = measure.substrate_charge(TIME, collector, numpy.zeros_like(TIME), 0.0, 5e-6)
    assert collected == pytest.approx(5e-9, rel=1e-6)
    assert injected == pytest.approx(5e-9, rel=1e-6)


def test_swapped_collector_sign_fails():
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.substrate_charge(TIME, numpy.full_like(TIME, 1e-3), numpy.zeros_like(TIME), 0.0, 10e-6)


def test_truncated_wave_fails():
    with pytest.raises(measure.MeasureError, match="length"):
        measure.substrate_charge(TIME, numpy.full_like(TIME, -1e-3), numpy.zeros(TIME.size // 2), 0.0, 10e-6)


def test_window_past_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.substrate_charge(TIME, numpy.full_like(TIME, -1e-3), numpy.zeros_like(TIME), 0.0, 30e-6)


# ---------------------------------------------------------------------------
# Sum over the macro's PNPs
# ---------------------------------------------------------------------------

def _plot(folder, columns, pnps=("xsub_rectifier", "xsub_cascode_a")):
    """The raw file of a run, beside the deck as simulated with the named PNPs in the macro."""
    lines = [f"{name} gnd vboost lx sky130_fd_pr__pnp_05v5_W0p68L0p68 m=60" for name in pnps]
    deck = "\n".join(["* chain", ".subckt awalift lx vboost gnd", *lines, ".ends awalift", "xdut lx vboost 0 awalift", ".end", ""])
    (folder / "run.sp").write_text(deck)
    rawfile.write(folder / "chain.raw", {"time": TIME} | columns)
    return raw.last(folder / "chain.raw")


def _pnps(reverse=False):
    columns = {
        f"i({RECTIFIER}[ic])": numpy.full_like(TIME, -30e-6), f"{RECTIFIER}[qbc]": -1e-12 * TIME / TIME[-1],
        f"i({CASCODE}[ic])": numpy.full_like(TIME, -3e-6), f"{CASCODE}[qbc]": numpy.zeros_like(TIME),
    }
    return dict(reversed(columns.items())) if reverse else columns


@pytest.mark.parametrize("reverse", [False, True])
def test_sum_over_pnps_in_either_order(tmp_path, reverse):
    collected, injected = post._substrate(tmp_path, _plot(tmp_path, _pnps(reverse)), 10e-6)
    assert collected == pytest.approx(0.33, rel=1e-3)
    assert injected == pytest.approx(0.3295, rel=1e-3)


def test_run_without_pnp_currents_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no collector current of 2 substrate PNPs"):
        post._substrate(tmp_path, _plot(tmp_path, {"v(vout)": numpy.zeros_like(TIME)}), 10e-6)


def test_netlist_without_pnps_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="netlist holds no substrate PNP"):
        post._substrate(tmp_path, _plot(tmp_path, _pnps(), pnps=()), 10e-6)


def test_pnp_without_well_charge_fails(tmp_path):
    columns = {f"i({RECTIFIER}[ic])": numpy.full_like(TIME, -30e-6)}
    with pytest.raises(raw.RawError, match="qbc"):
        post._substrate(tmp_path, _plot(tmp_path, columns, pnps=("xsub_rectifier",)), 10e-6)


# ---------------------------------------------------------------------------
# Hierarchical nets of the estimated parasitics
# ---------------------------------------------------------------------------

def _loose_nets(folder, top):
    """Nets of the top level's substrate parasitics that no device of the cells reaches."""
    deck = folder / "deck.sp"
    deck.write_text(f"* parasitic nets\n.include {top}\nxdut vin lx clk vref vout 0 0 0 awalift\n.end\n")
    cells = sorted(path for path in (ROOT / "cells").glob("*.sp") if path.name != "awalift.sp")
    devices = netlist.flatten(deck, *cells)
    parasitic = [device for device in devices if device.path.startswith("xdut.xsub_")]
    if not parasitic:
        raise AssertionError("the top level holds no substrate parasitic")
    reached = {net for device in devices if device not in parasitic for net in device.nets}
    return {net for device in parasitic for net in device.nets} - reached - {"0"}


def test_parasitics_meet_the_cells(tmp_path):
    assert _loose_nets(tmp_path, ROOT / "cells" / "awalift.sp") == set()


def test_renamed_net_is_found(tmp_path):
    top = tmp_path / "awalift.sp"
    text = (ROOT / "cells" / "awalift.sp").read_text()
    assert "xcascode.topa " in text
    top.write_text(text.replace("xcascode.topa ", "xcascode.top_a "))
    assert _loose_nets(tmp_path, top) == {"xdut.xcascode.top_a"}
