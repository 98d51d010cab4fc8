# =============================================================================
# test_blocks.py  Tracking time constant and control line checks
# =============================================================================

import re

import numpy as np
import pytest

from bucket_scope.blocks import EDGE_NS, delay_fit, full_scale_v, pole_from_delay, pwl
from bucket_scope.waves import WaveError

SINE_HZ = 300e6


def tracked(tau_ns, gain=0.33, drift=0.002):
    """Rail sine on a 5 ps grid, and a node that follows it through one pole."""
    time_ns = np.arange(0.0, 30.0, 0.005)
    omega = 2 * np.pi * SINE_HZ * 1e-9
    rail = 0.05 * np.sin(omega * time_ns)
    # steady-state single-pole response, plus a slow drift
    phase = np.arctan(omega * tau_ns)
    scale = gain / np.sqrt(1 + (omega * tau_ns) ** 2)
    node = 0.45 + drift * time_ns + 0.05 * scale * np.sin(omega * time_ns - phase)
    return time_ns, rail, node


def single_pole_delay(tau_ns):
    omega = 2 * np.pi * SINE_HZ * 1e-9
    return np.arctan(omega * tau_ns) / omega


# -----------------------------------------------------------------------------
# Tracking delay
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tau_ns", [0.15, 0.30])
@pytest.mark.parametrize("gain", [0.33, 0.17])
def test_delay_known(tau_ns, gain):
    time_ns, rail, node = tracked(tau_ns, gain)
    delay = delay_fit(time_ns, rail, node, 12.0, 13.0)
    assert delay == pytest.approx(single_pole_delay(tau_ns), abs=0.002)


@pytest.mark.parametrize("tau_ns", [0.15, 0.30])
def test_pole_from_delay(tau_ns):
    delay = delay_fit(*tracked(tau_ns), 12.0, 13.0)
    assert pole_from_delay(delay, SINE_HZ) == pytest.approx(tau_ns, abs=0.002)


def test_pole_from_a_delay_past_a_quarter_period():
    with pytest.raises(WaveError):
        pole_from_delay(1.0, SINE_HZ)


def test_delay_doubles_with_tau():
    first = delay_fit(*tracked(0.15), 12.0, 13.0)
    second = delay_fit(*tracked(0.30), 12.0, 13.0)
    assert second / first == pytest.approx(single_pole_delay(0.30) / single_pole_delay(0.15), rel=0.01)


def test_delay_of_an_inverted_node():
    time_ns, rail, node = tracked(0.15)
    with pytest.raises(WaveError):
        delay_fit(time_ns, rail, 0.9 - node, 12.0, 13.0)


def test_delay_of_a_still_node():
    time_ns, rail, _ = tracked(0.15)
    with pytest.raises(WaveError):
        delay_fit(time_ns, rail, np.full_like(time_ns, 0.45), 12.0, 13.0)


def test_delay_window_too_short():
    time_ns, rail, node = tracked(0.15)
    with pytest.raises(WaveError):
        delay_fit(time_ns, rail, node, 12.0, 12.02)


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
