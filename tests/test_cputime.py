# ---------------------------------------------------------------------------
# test_cputime.py   Time table of the sign-off runs
# ---------------------------------------------------------------------------
import pytest

from awalift import cputime

RUSAGE = "No. of Data Rows : 18083\nTotal elapsed time (seconds) = {seconds} \nelapsed time since last call (seconds) = 0.000 \n"


def _run(root, place, text):
    folder = root / place
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n.end\n")
    (folder / "run.log").write_text(text)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_longest_first_in_either_order(tmp_path, order):
    seconds = {"a": 12.5, "b": 340.25}
    for name in order:
        _run(tmp_path, f"awalift/spec/{name}/tt", RUSAGE.format(seconds=seconds[name]))
    lines, total, untimed = cputime.table(tmp_path)
    assert lines[0].split() == ["340", "s", "awalift/spec/b/tt"]
    assert lines[1].split() == ["12", "s", "awalift/spec/a/tt"]
    assert total == pytest.approx(352.75)
    assert untimed == []


def test_bench_totals(tmp_path):
    _run(tmp_path, "awalift/spec/chain/tt", RUSAGE.format(seconds=100))
    _run(tmp_path, "awalift/spec/chain/slow_cold", RUSAGE.format(seconds=150))
    _run(tmp_path, "awalift/spec/ldo_ac/tt", RUSAGE.format(seconds=2))
    lines, total, _ = cputime.table(tmp_path)
    by_bench = lines[lines.index("--- by bench") + 1:]
    assert by_bench[0].split() == ["250", "s", "awalift/spec/chain", "(2", "runs)"]
    assert total == 252


def test_run_without_time_fails(tmp_path, capsys):
    _run(tmp_path, "awalift/spec/chain/tt", RUSAGE.format(seconds=100))
    _run(tmp_path, "awalift/spec/chain/fast_hot", "No. of Data Rows : 120\n")
    assert cputime.main(["cputime", str(tmp_path)]) == 1
    assert "1 runs printed no time" in capsys.readouterr().err


def test_garbled_time_fails(tmp_path):
    _run(tmp_path, "awalift/spec/chain/tt", "Total elapsed time (seconds) = about a minute\n")
    _, _, untimed = cputime.table(tmp_path)
    assert [str(place) for place in untimed] == ["awalift/spec/chain/tt"]


def test_empty_folder_fails(tmp_path, capsys):
    assert cputime.main(["cputime", str(tmp_path)]) == 1
    assert "no simulation" in capsys.readouterr().err


def test_sign_off_log_of_a_fault_is_no_run(tmp_path):
    _run(tmp_path, "awalift/spec/chain/tt", RUSAGE.format(seconds=100))
    fault = tmp_path / "pump" / "faults" / "slip"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("FAIL  lvs          0 of 1 items passed, 38 s\n")
    lines, total, untimed = cputime.table(tmp_path)
    assert total == 100 and untimed == []


def test_run_without_log_fails(tmp_path):
    _run(tmp_path, "awalift/spec/chain/tt", RUSAGE.format(seconds=100))
    (tmp_path / "awalift/spec/chain/tt/run.log").unlink()
    _, _, untimed = cputime.table(tmp_path)
    assert [str(place) for place in untimed] == ["awalift/spec/chain/tt"]


def _command(root, place, logs):
    folder = root / place
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model tt: efficiency_error_pts=0.99\n")
    for name, text in logs.items():
        (folder / name).mkdir()
        (folder / name / "ngspice.log").write_text(text)


def test_command_bench_is_one_run_of_all_its_simulations(tmp_path):
    _run(tmp_path, "awalift/spec/chain/tt", RUSAGE.format(seconds=100))
    _command(tmp_path, "awalift/spec/model/tt", {"chain": RUSAGE.format(seconds=75.5), "boost": RUSAGE.format(seconds=20)})
    lines, total, untimed = cputime.table(tmp_path)
    assert lines[0].split() == ["100", "s", "awalift/spec/chain/tt"]
    assert lines[1].split() == ["96", "s", "awalift/spec/model/tt"]
    assert total == pytest.approx(195.5)
    assert untimed == []


def test_command_bench_with_an_untimed_simulation_fails(tmp_path):
    _command(tmp_path, "awalift/spec/model/tt", {"chain": RUSAGE.format(seconds=75.5), "boost": "Error: no such vector\n"})
    _, _, untimed = cputime.table(tmp_path)
    assert [str(place) for place in untimed] == ["awalift/spec/model/tt"]


def test_command_bench_without_simulations_fails(tmp_path):
    _command(tmp_path, "awalift/spec/model/tt", {})
    _, _, untimed = cputime.table(tmp_path)
    assert [str(place) for place in untimed] == ["awalift/spec/model/tt"]
