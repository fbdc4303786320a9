# ---------------------------------------------------------------------------
# test_extracted.py   Finger merge of the extracted pump
# ---------------------------------------------------------------------------
import pytest

from awalift import extracted

NETLIST = """* pump, extracted by Magic
.subckt pump A B G GND
X0 A G B GND sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X1 A cka sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 B G A GND sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29
+ w=10 l=0.5
X3 A G B GND sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
C0 A GND 3.5f
.ends
"""


def _devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_add_up_on_their_own_nets():
    merged, before, after = extracted.merge(NETLIST)
    assert (before, after) == (3, 2)
    first = _devices(merged)["X0"].split()
    assert first[:6] == ["X0", "A", "G", "B", "GND", "sky130_fd_pr__nfet_g5v0d10v5"]
    sizes = dict(word.split("=") for word in first[6:])
    assert float(sizes["w"]) == 20 and float(sizes["nf"]) == 2 and float(sizes["l"]) == 0.5
    # X2 runs the other way round, so its source area lands on A and its drain area on B
    assert float(sizes["ad"]) == pytest.approx(1.45 + 1.45)
    assert float(sizes["as"]) == pytest.approx(2.9 + 2.9)
    assert float(sizes["pd"]) == pytest.approx(20.58)
    assert float(sizes["ps"]) == pytest.approx(41.16)


def test_other_length_and_other_lines_stay():
    merged, _, _ = extracted.merge(NETLIST)
    devices = _devices(merged)
    assert "l=1" in devices["X3"] and "nf=1" in devices["X3"]
    assert devices["X1"] == "X1 A cka sky130_fd_pr__cap_mim_m3_1 l=30 w=30"
    assert "C0 A GND 3.5f" in merged.splitlines()


def test_truncated_netlist_fails():
    with pytest.raises(extracted.ExtractedError, match="truncated"):
        extracted.merge(NETLIST[: NETLIST.index("C0")])


def test_garbled_size_fails():
    with pytest.raises(extracted.ExtractedError, match="not a number"):
        extracted.merge(NETLIST.replace("w=10 l=0.5\n.ends", "w=ten l=0.5\n.ends").replace("ps=10.29 w=10 l=1", "ps=10.29 w=1o l=1"))


def test_missing_size_fails():
    with pytest.raises(extracted.ExtractedError, match="has no l"):
        extracted.merge(NETLIST.replace(" w=10 l=1", " w=10"))


def test_missing_file_fails(tmp_path, capsys):
    assert extracted.main(["extracted", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "No such file" in capsys.readouterr().err
