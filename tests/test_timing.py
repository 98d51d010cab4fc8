# =============================================================================
# test_timing.py  Hold instants, window and timing error
# =============================================================================

import math

import numpy as np
import pytest

from bucket_scope import timing
from bucket_scope.waves import WaveError

TIME_NS = np.linspace(0.0, 16.0, 16001)
LEVEL   = 0.9


def edge(at_ns, rising):
    """A 1.8 V line with one 40 ps edge at at_ns."""
    wave = np.clip((TIME_NS - at_ns) / 0.04 + 0.5, 0.0, 1.0) * 1.8
    return wave if rising else 1.8 - wave


def lines(fire_ns=1.0, first_ns=3.0, step_ns=0.5):
    fire = edge(fire_ns, True)
    strobes = [edge(first_ns + step_ns * k, False) for k in range(timing.CHANNELS)]
    return fire, strobes


# ------------------------------------------------------------------------------
# Hold instants
# ------------------------------------------------------------------------------

def test_holds_known_answer():
    fire, strobes = lines()
    holds = timing.hold_after_fire(TIME_NS, fire, strobes, LEVEL)
    assert holds == pytest.approx([2.0 + 0.5 * k for k in range(timing.CHANNELS)], abs=1e-6)


def test_holds_take_fire_as_origin():
    fire, strobes = lines(fire_ns=2.0)
    assert timing.hold_after_fire(TIME_NS, fire, strobes, LEVEL)[0] == pytest.approx(1.0, abs=1e-6)


def test_rising_strobes_fail():
    fire, _ = lines()
    strobes = [edge(3.0 + 0.5 * k, True) for k in range(timing.CHANNELS)]
    with pytest.raises(WaveError, match="falls 0 times"):
        timing.hold_after_fire(TIME_NS, fire, strobes, LEVEL)


def test_falling_fire_fails():
    _, strobes = lines()
    with pytest.raises(WaveError, match="FIRE rises 0 times"):
        timing.hold_after_fire(TIME_NS, edge(1.0, False), strobes, LEVEL)


def test_strobe_that_falls_twice_fails():
    fire, strobes = lines()
    strobes[4] = strobes[4] + edge(12.0, True) - edge(12.5, True)
    with pytest.raises(WaveError, match="S4 falls 2 times"):
        timing.hold_after_fire(TIME_NS, fire, strobes, LEVEL)


def test_strobe_before_fire_is_not_a_hold():
    fire, strobes = lines(fire_ns=4.0)
    with pytest.raises(WaveError, match="S0 falls 0 times"):
        timing.hold_after_fire(TIME_NS, fire, strobes, LEVEL)


def test_holds_out_of_order_fail():
    fire, strobes = lines()
    strobes[3], strobes[4] = strobes[4], strobes[3]
    with pytest.raises(WaveError, match="do not rise"):
        timing.hold_after_fire(TIME_NS, fire, strobes, LEVEL)


def test_missing_strobe_fails():
    fire, strobes = lines()
    with pytest.raises(WaveError, match="15 strobes"):
        timing.hold_after_fire(TIME_NS, fire, strobes[:-1], LEVEL)


# ------------------------------------------------------------------------------
# Window and shift
# ------------------------------------------------------------------------------

REFERENCE = [2.0 + 0.45 * k for k in range(timing.CHANNELS)]


def test_window_known_answer():
    assert timing.window_ns([2.0 + 0.5 * k for k in range(timing.CHANNELS)]) == pytest.approx(8.0)


def test_window_ignores_offset():
    assert timing.window_ns([5.0 + 0.45 * k for k in range(timing.CHANNELS)]) == \
        pytest.approx(timing.window_ns(REFERENCE))


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_largest_shift_either_order_and_sign(first, second):
    hold = list(REFERENCE)
    hold[2] += first
    hold[9] += second
    assert timing.largest_shift_ps(hold, REFERENCE) == pytest.approx(300.0)


@pytest.mark.parametrize("values", [REFERENCE[:-1], REFERENCE[:-1] + [math.nan], "garbled"])
def test_garbled_instants_fail(values):
    with pytest.raises((WaveError, ValueError)):
        timing.window_ns(values)
    with pytest.raises((WaveError, ValueError)):
        timing.largest_shift_ps(values, REFERENCE)
    with pytest.raises((WaveError, ValueError)):
        timing.ring_error_mv(REFERENCE, values, lambda t: t)


# ------------------------------------------------------------------------------
# Timing error
# ------------------------------------------------------------------------------

def test_ring_error_known_answer():
    # 100 mV/ns and every edge 200 ps late
    hold = [t + 0.2 for t in REFERENCE]
    assert timing.ring_error_mv(hold, REFERENCE, lambda t: 0.1 * t) == pytest.approx(20.0)


def test_ring_error_is_rms_over_the_channels():
    # One channel 1.6 ns late on 100 mV/ns: 160 mV over sqrt(16)
    hold = list(REFERENCE)
    hold[7] += 1.6
    assert timing.ring_error_mv(hold, REFERENCE, lambda t: 0.1 * t) == pytest.approx(40.0)


def test_ring_error_zero_on_the_reference():
    assert timing.ring_error_mv(REFERENCE, REFERENCE, math.sin) == 0.0


def test_ring_error_of_a_stimulus_that_is_not_finite():
    with pytest.raises(WaveError):
        timing.ring_error_mv([t + 0.1 for t in REFERENCE], REFERENCE, lambda t: math.nan)
