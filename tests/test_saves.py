# ---------------------------------------------------------------------------
# test_saves.py   The committed save list matches the cells
# ---------------------------------------------------------------------------
from awalift import stress
from conftest import ROOT


def test_chain_saves_are_current():
    cells = sorted(path for path in (ROOT / "cells").glob("*.sp") if path.name != "awalift.sp")
    wanted = stress.save_lines(ROOT / "benches" / "chain.sp", *cells)
    committed = [line for line in (ROOT / "benches" / "chain_saves.inc").read_text().split("\n") if line.startswith(".save")]
    assert committed == wanted, "run 'make saves'"


def test_rectifier_saves_are_current():
    wanted = stress.save_lines(ROOT / "benches" / "rectifier_ac.sp", ROOT / "cells" / "input_rectifier.sp")
    committed = [line for line in (ROOT / "benches" / "rectifier_saves.inc").read_text().split("\n") if line.startswith(".save")]
    assert committed == wanted, "run 'make saves'"
