# ---------------------------------------------------------------------------
# test_stress.py   Netlist flattening and the 1.8 V stress scan
# ---------------------------------------------------------------------------
import numpy
import pytest

from awalift import netlist, raw, stress
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_flatten_names_nets_as_ngspice():
    devices = {device.path: device for device in netlist.flatten(CASES / "stress_case.sp")}
    assert devices["xdut.xlow"].nets == ("drain", "gate", "0", "0")
    assert devices["xdut.xhigh"].nets == ("high", "gate", "0", "0")
    assert devices["xdut.xhigh"].model == "sky130_fd_pr__nfet_g5v0d10v5"


def test_only_low_voltage_devices_are_scanned():
    devices = netlist.low_voltage_devices(CASES / "stress_case.sp")
    assert [device.path for device in devices] == ["xdut.xlow"]
    assert stress.save_lines(CASES / "stress_case.sp") == [".save v(drain)", ".save v(gate)"]


def test_scan_of_known_run():
    plot = raw.last(CASES / "stress_case.raw")
    volts, path, pair, seconds = stress.scan(plot, netlist.low_voltage_devices(CASES / "stress_case.sp"))
    assert volts == pytest.approx(2.0, abs=1e-3)
    assert path == "xdut.xlow"
    assert set(pair) == {"drain", "0"}
    assert seconds == pytest.approx(8e-6, abs=0.05e-6)


def _plot(columns):
    names = list(columns)
    return raw.Plot("test", names, numpy.column_stack([columns[name] for name in names]))


@pytest.mark.parametrize("order", [1, -1])
def test_scan_picks_the_worst_in_either_order(order):
    time = numpy.linspace(0, 1e-6, 101)
    bump = numpy.sin(numpy.pi * time / 1e-6)
    plot = _plot({"time": time, "v(a)": 1.5 * bump, "v(b)": -0.6 * bump, "v(c)": 1.7 * bump, "v(d)": 0.2 + 0 * time})
    devices = [netlist.Device("x1", "sky130_fd_pr__nfet_01v8", ("a", "c", "0", "0")),
               netlist.Device("x2", "sky130_fd_pr__pfet_01v8_lvt", ("b", "d", "c", "c"))][::order]
    volts, path, pair, _ = stress.scan(plot, devices)
    # x2 sees c - b = 2.3 V, more than x1's 1.7 V
    assert volts == pytest.approx(2.3, rel=1e-6)
    assert path == "x2"
    assert set(pair) == {"b", "c"}


def test_scan_fails_on_a_net_that_was_not_saved():
    time = numpy.linspace(0, 1e-6, 11)
    plot = _plot({"time": time, "v(a)": time})
    with pytest.raises(stress.StressError, match="not saved"):
        stress.scan(plot, [netlist.Device("x1", "sky130_fd_pr__nfet_01v8", ("a", "b", "0", "0"))])


def test_scan_fails_with_no_device():
    with pytest.raises(stress.StressError, match="no 1.8 V device"):
        stress.scan(_plot({"time": numpy.linspace(0, 1, 3)}), [])


def test_unbalanced_subcircuit(tmp_path):
    (tmp_path / "bad.sp").write_text("* title\n.subckt a x y\nx1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.flatten(tmp_path / "bad.sp")


def test_wrong_port_count(tmp_path):
    (tmp_path / "bad.sp").write_text("* title\n.subckt a x y\n.ends a\nxtop n1 a\n")
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.flatten(tmp_path / "bad.sp")


def test_missing_deck(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(tmp_path / "absent.sp")
