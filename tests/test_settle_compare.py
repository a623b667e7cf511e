# ============================================================================
# test_settle_compare.py    loop settings against the tight run
# ============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "settle_compare.py"

spec = importlib.util.spec_from_file_location("settle_compare", SCRIPT)
settle_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle_compare)


def test_known_answer():
    fast = settle_compare.read_states((CASES / "settle_fast.log").read_text(), "fast")
    tight = settle_compare.read_states((CASES / "settle_tight.log").read_text(), "tight")
    assert fast == [12.0, -8.0, 11.0]
    error_pct, differing, count = settle_compare.compare(fast, tight)
    assert count == pytest.approx(39.5)
    assert error_pct == pytest.approx(0.2 / 39.5 * 100)
    assert differing == 0


def test_worst_difference_in_either_position():
    tight = [10.0, -10.0, 10.0]
    first = settle_compare.compare([10.4, -10.1, 10.0], tight)[0]
    last = settle_compare.compare([10.1, -10.0, 10.4], tight)[0]
    assert first == pytest.approx(1.0)
    assert last == pytest.approx(1.0)


def test_a_flipped_decision_is_counted():
    assert settle_compare.compare([10.0, 0.5, 10.0], [10.0, -0.5, 10.0])[1] == 1


def test_failed_measure_is_an_error():
    with pytest.raises(ValueError, match="state2_mv"):
        settle_compare.read_states((CASES / "settle_failed.log").read_text(), "failed")


def test_missing_state_is_an_error():
    with pytest.raises(ValueError, match="state3_mv"):
        settle_compare.read_states("state1_mv = 1\nstate2_mv = 2\n", "short")


def test_still_state_is_an_error():
    with pytest.raises(ValueError):
        settle_compare.compare([1.0, 1.0, 1.0], [1.0, 1.0, 1.0])


def test_command_fails_on_a_missing_log():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "settle_fast.log"), str(CASES / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
