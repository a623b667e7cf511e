# ============================================================================
# test_replay.py    model steps on the decisions of a transistor loop run
# ============================================================================

import pytest

from model import loop, replay


def test_mean_steps_follow_the_decision_before_them():
    # after each 0 the state rises by 9, after each 1 it falls by 10
    states = [0.0, 9.0, -1.0, 8.0, -2.0]
    assert replay.mean_steps(states, [0, 1, 0, 1, 1]) == (9.0, -10.0)
    assert replay.mean_steps(states[::-1], [1, 0, 1, 0]) == (-9.0, 10.0)


@pytest.mark.parametrize("states, decisions", [
    ([0.0, 1.0], [0]),
    ([0.0, 1.0, 2.0], [0, 0]),
    ([0.0, 1.0, 2.0], [0, 2]),
])
def test_garbled_runs_fail(states, decisions):
    with pytest.raises(ValueError):
        replay.mean_steps(states, decisions)


def test_estimate_where_the_steps_cancel():
    assert replay.estimate(9.0, -9.0) == pytest.approx(45.0)
    assert replay.estimate(6.0, -14.0) == pytest.approx(44.2)
    assert replay.estimate(14.0, -6.0) == pytest.approx(45.8)
    with pytest.raises(ValueError, match="straddle"):
        replay.estimate(-6.0, -14.0)


def test_replay_of_a_typical_run():
    readout = loop.Readout(**replay.CORNERS["tt"])
    (low, high), alternating = replay.replay(readout, 45.0, [1, 0, 1, 1, 0, 1, 0, 1])
    assert low > 0 > high
    assert 44.5 < replay.estimate(low, high) < 45.5
    # one count moves the state by about 18 mV at 170 pF
    assert alternating[0, 1] - alternating[1, 1] == pytest.approx(19.7e-3, rel=0.05)
