# ---------------------------------------------------------------------------
# test_raw.py   Raw file reader against ngspice's own files
# ---------------------------------------------------------------------------
import pytest

from awalift import raw
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", ["known_binary.raw", "known_ascii.raw"])
def test_known_waveforms(name):
    plot = raw.last(CASES / name)
    assert plot.time[-1] == pytest.approx(10e-6)
    assert plot["sine"].max() == pytest.approx(1.0, abs=2e-3)
    assert plot["sine"].min() == pytest.approx(-1.0, abs=2e-3)
    assert plot["v(ramp)"][-1] == pytest.approx(1.0)
    # 1 V across 500 Ohm, flowing into the meter's positive end
    assert plot["i(vmeas)"][-1] == pytest.approx(2e-3, rel=1e-6)
    assert plot["vmeas#branch"][-1] == pytest.approx(2e-3, rel=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="No such file"):
        raw.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", ["known_binary.raw", "known_ascii.raw"])
def test_truncated_file(tmp_path, name):
    blob = (CASES / name).read_bytes()
    (tmp_path / name).write_bytes(blob[: len(blob) - 200])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(tmp_path / name)


def test_header_only(tmp_path):
    blob = (CASES / "known_binary.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[: blob.index(b"Variables:")])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")


def test_garbled_point_count(tmp_path):
    blob = (CASES / "known_binary.raw").read_bytes().replace(b"No. Points: 5", b"No. Points: x5", 1)
    (tmp_path / "garbled.raw").write_bytes(blob)
    with pytest.raises(raw.RawError, match="unreadable header"):
        raw.read(tmp_path / "garbled.raw")


def test_garbled_value(tmp_path):
    text = (CASES / "known_ascii.raw").read_text()
    head, _, tail = text.partition("Values:\n")
    lines = tail.split("\n")
    lines[2] = "\t1.0e+0x"
    (tmp_path / "garbled.raw").write_text(head + "Values:\n" + "\n".join(lines))
    with pytest.raises(raw.RawError, match="unreadable value"):
        raw.read(tmp_path / "garbled.raw")


def test_unknown_vector():
    plot = raw.last(CASES / "known_binary.raw")
    with pytest.raises(raw.RawError, match="no vector"):
        plot["v(absent)"]
