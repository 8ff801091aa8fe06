"""Listed misses of the logic bench: the case- rows of signoff/pending and how run_logic counts them."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

CASES = ("cold_start_400", "held_replica_1000_updates", "slow_drift_held_replica")

PENDING = """# Open items of dabtap
dabtap:spec:lock                 ff_1v26_m40C gives locked = 0
taps-bench                 replica line bench not built yet
case-slow_drift_held_replica   replica 5 ps short after the drift with RETRIM 0
"""


def run_logic():
    spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tests" / "logic" / "run_logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_only_case_rows_are_read(tmp_path):
    listed = run_logic().read_pending(pending(tmp_path, PENDING), CASES)
    assert listed == {"slow_drift_held_replica": "replica 5 ps short after the drift with RETRIM 0"}


def test_listed_miss_is_not_a_failure(tmp_path):
    module = run_logic()
    listed = module.read_pending(pending(tmp_path, PENDING), CASES)
    lines, failures = module.summary([("cold_start_400", True), ("slow_drift_held_replica", False)], listed)
    assert failures == 0
    assert "MISS slow_drift_held_replica (listed: replica 5 ps short after the drift with RETRIM 0)" in lines
    assert "listed_misses = 1" in lines and "listed miss: slow_drift_held_replica" in lines
    assert lines[-3:] == ["cases = 2", "failures = 0", "1 passed, 0 failed, 1 listed misses"]


def test_unlisted_failure_counts_in_either_order(tmp_path):
    module = run_logic()
    listed = module.read_pending(pending(tmp_path, PENDING), CASES)
    for results in ([("held_replica_1000_updates", False), ("slow_drift_held_replica", False)],
                    [("slow_drift_held_replica", False), ("held_replica_1000_updates", False)]):
        lines, failures = module.summary(results, listed)
        assert failures == 1
        assert "FAIL held_replica_1000_updates" in lines
        assert "failures = 1" in lines and "listed_misses = 1" in lines


def test_listed_case_that_passes_is_printed(tmp_path):
    module = run_logic()
    listed = module.read_pending(pending(tmp_path, PENDING), CASES)
    lines, failures = module.summary([("slow_drift_held_replica", True)], listed)
    assert failures == 0
    assert lines[0] == "PASS slow_drift_held_replica (listed in signoff/pending, remove its row)"
    assert "listed_misses = 0" in lines


@pytest.mark.parametrize("row, message", [
    ("case-slow_drift_held_replica\n", "expected 'case-NAME   reason'"),
    ("case-   no name here\n", "expected 'case-NAME   reason'"),
    ("case-warm_start_600   no such case\n", "names no case"),
    ("case-cold_start_400   first\ncase-cold_start_400   again\n", "listed twice"),
])
def test_garbled_pending_rows_fail(tmp_path, row, message):
    with pytest.raises(ValueError, match=message):
        run_logic().read_pending(pending(tmp_path, PENDING + row), CASES)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        run_logic().read_pending(tmp_path / "pending", CASES)


def test_bench_stops_on_a_garbled_list(tmp_path, monkeypatch, capsys):
    module = run_logic()
    path = pending(tmp_path, "case-cold_start_400\n")
    monkeypatch.setattr(sys, "argv", ["run_logic.py", "--pending", str(path), "--work", str(tmp_path / "work")])
    assert module.main() == 2
    assert "logic bench could not run" in capsys.readouterr().out


def test_figures_print_scalars_only(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"drift_error_retrim_off_ps": -2.925, "warm_codes": [1, 2], "lock_time_us": null}')
    assert run_logic().figure_lines(path) == ["drift_error_retrim_off_ps = -2.925"]
    assert run_logic().figure_lines(tmp_path / "none.json") == []
