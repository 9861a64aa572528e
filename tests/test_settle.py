"""The settling fit of the power sweep on records worked by hand."""
import math
import sys

import numpy as np
import pytest

import kit

sys.path.insert(0, str(kit.ROOT / "benches/post"))
import pwr  # noqa: E402
import settle  # noqa: E402

F0 = 1.75e9


@pytest.mark.parametrize("tau, expected", [(5.0, 5.0), (4.9, 5.0), (5.1, 5.2)])
def test_one_exponential_by_hand(tau, expected):
    """0.3 V decaying with TAU cycles stays within exp(-5) of its step from cycle 5 TAU on, which
    the figure rounds up to the next whole cycle: 25, 24.5 and 25.5 cycles read 25, 25 and 26."""
    cycles = np.arange(160)
    series = 2.0 - 0.3 * np.exp(-cycles / tau)
    assert settle.time_constant(series) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("fast, slow", [(1.5, 6.0), (6.0, 1.5)])
def test_slowest_of_two_in_both_orders(fast, slow):
    """Equal and opposite steps of 1.5 and 6 cycles, in either order: the slower one sets the
    figure, which may only err long."""
    cycles = np.arange(200)
    series = 1.0 + 0.2 * np.exp(-cycles / fast) - 0.2 * np.exp(-cycles / slow)
    got = settle.time_constant(series)
    assert max(fast, slow) <= got < 1.3 * max(fast, slow)


def test_ringing_counts_by_its_envelope():
    """A ring of period 8 cycles under an envelope of 4 cycles stays outside exp(-5) of its step
    up to cycle 17, past its crossings at 10 and 14, so it reads 3.6. A ring reads short of its
    envelope by up to half its period over five."""
    cycles = np.arange(200)
    series = 0.5 + 0.1 * np.exp(-cycles / 4.0) * np.cos(2 * math.pi * cycles / 8)
    assert settle.time_constant(series) == pytest.approx(3.6, rel=1e-9)


def test_cycle_means_of_a_record():
    """A carrier on a mean that rises with 4 cycles, sampled 64 times a cycle: the means give 4."""
    t = np.linspace(0, 100 / F0, 100 * 64 + 1)
    cycle = t * F0
    wave = 1.0 - 0.5 * np.exp(-cycle / 4.0) + 0.8 * np.sin(2 * math.pi * cycle)
    envelope = (1.0 - 0.5 * np.exp(-cycle / 3.0)) * np.cos(2 * math.pi * cycle)
    got = settle.record_time_constants({"time": t}, F0, [("mean", wave)], [("amplitude", envelope)])
    # A cycle's mean of an exponential is the exponential at a shifted cycle; the figure rounds up
    # to the next whole cycle, a fifth of a cycle at most
    assert 4.0 <= got["mean"] <= 4.2
    assert 3.0 <= got["amplitude"] <= 3.2


@pytest.mark.parametrize("drift, settled", [(0.019, True), (0.021, False)])
def test_last_quarter_may_move_two_percent_of_the_step(drift, settled):
    """A step of 1 V that settles by cycle 40, then drifts by DRIFT V over its last 25 cycles."""
    cycles = np.arange(100)
    series = 1.0 - np.exp(-cycles / 4.0) + drift * np.clip((cycles - 75) / 24, 0, 1)
    if settled:
        assert settle.time_constant(series) > 0
    else:
        with pytest.raises(pwr.Fault, match="still moving in its last quarter"):
            settle.time_constant(series)


@pytest.mark.parametrize("series, says", [
    (np.ones(50), "no step to fit"),
    (np.linspace(0, 1, 50), "still moving in its last quarter"),
    (np.ones(10), "10 cycles"),
    (np.concatenate([2.0 - np.exp(-np.arange(49) / 5.0), [float("nan")]]), "not finite"),
])
def test_record_that_gives_no_time_constant_fails(series, says):
    with pytest.raises(pwr.Fault, match=says):
        settle.time_constant(series)
