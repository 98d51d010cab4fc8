# =============================================================================
# test_blocks.py  Tracking time constant and control line checks
# =============================================================================

import re

import numpy as np
import pytest

from bucket_scope.blocks import EDGE_NS, full_scale_v, pwl, time_constant
from bucket_scope.waves import WaveError

STEP_NS = 20.01
TAU_NS  = 0.16


def step_response(start_v, final_v, tau_ns=TAU_NS):
    """Single-pole response on the 5 ps grid of the tracking run."""
    time_ns = np.arange(0.0, 40.0, 0.005)
    settled = 1.0 - np.exp(-np.clip(time_ns - STEP_NS, 0.0, None) / tau_ns)
    return time_ns, start_v + (final_v - start_v) * settled


# -----------------------------------------------------------------------------
# Tracking time constant
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start_v, final_v", [(0.40, 0.45), (0.45, 0.40)], ids=["rise", "fall"])
@pytest.mark.parametrize("tau_ns", [TAU_NS, 2 * TAU_NS])
def test_time_constant(start_v, final_v, tau_ns):
    time_ns, wave = step_response(start_v, final_v, tau_ns)
    assert time_constant(time_ns, wave, STEP_NS) == pytest.approx(tau_ns, abs=0.002)


def test_node_does_not_move():
    time_ns, wave = step_response(0.45, 0.4505)
    with pytest.raises(WaveError):
        time_constant(time_ns, wave, STEP_NS)


def test_step_instant_late():
    time_ns, wave = step_response(0.40, 0.45)
    with pytest.raises(WaveError):
        time_constant(time_ns, wave, STEP_NS + 0.5)


# -----------------------------------------------------------------------------
# Control lines
# -----------------------------------------------------------------------------

def test_pwl_starting_high():
    text = pwl([(0, 1), (5, 0), (7.5, 0), (20, 1)])
    assert text == "pwl(0 {dvdd} 5.0000n {dvdd} 5.0800n 0 20.0000n 0 20.0800n {dvdd})"


def test_pwl_starting_low():
    text = pwl([(0, 0), (100, 1), (200, 0), (250, 0)])
    assert text == "pwl(0 0 100.0000n 0 100.0800n {dvdd} 200.0000n {dvdd} 200.0800n 0)"


def test_pwl_edges():
    text = pwl([(0, 0), (210, 1), (230, 0), (800, 1), (900, 0)])
    times = [float(t) for t in re.findall(r"([0-9.]+)n", text)]
    assert np.diff(times)[0::2] == pytest.approx([EDGE_NS] * 4, abs=1e-9)
    assert EDGE_NS == pytest.approx(0.08)


def test_pwl_steady_line():
    assert pwl([(0, 1)]) == "pwl(0 {dvdd})"
    assert pwl([(0, 0), (100, 0)]) == "pwl(0 0)"


def test_pwl_without_events():
    with pytest.raises(IndexError):
        pwl([])


# ngspice only warns on PWL time points that do not rise, then runs the
# garbled line (out of order, the line below never goes high).
def test_pwl_events_out_of_order():
    with pytest.raises(ValueError):
        pwl([(0, 0), (10, 1), (5, 0)])


def test_pwl_events_inside_an_edge():
    with pytest.raises(ValueError):
        pwl([(0, 0), (10, 1), (10.05, 0)])


# -----------------------------------------------------------------------------
# Full scale
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("range_select, scale_v", [(0, 0.25), (1, 0.5)])
def test_full_scale(range_select, scale_v):
    assert full_scale_v(range_select) == pytest.approx(scale_v, abs=1e-12)


def test_full_scale_unknown_range():
    with pytest.raises(ValueError):
        full_scale_v(2)
