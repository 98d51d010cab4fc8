# =============================================================================
# test_waves.py  Waveform reading and bench figure checks
# =============================================================================

import pathlib

import numpy as np
import pytest

from bucket_scope.waves import (
    WaveError, crossings, read_wrdata, samples_at_edges, spread_pct, worst_from_mean,
)

CASES = pathlib.Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def triangle():
    time = np.array([0.0, 1.0, 2.0])
    return time, np.array([0.0, 1.8, 0.0])


def test_rising_crossing():
    time, wave = triangle()
    assert crossings(time, wave, 0.45, "rise") == pytest.approx([0.25])


def test_falling_crossing():
    time, wave = triangle()
    assert crossings(time, wave, 0.45, "fall") == pytest.approx([1.75])


def test_unknown_edge():
    with pytest.raises(WaveError):
        crossings(*triangle(), 0.9, "both")


def pulses(count):
    """SAMPLE falling through 0.9 V at k + 0.475 ns, OUT rising 10 mV/ns."""
    time = np.arange(0, 20 * count) * 0.05
    sample = np.tile([1.8] * 10 + [0.0] * 10, count)
    return time, 0.9 + 0.01 * time, sample


def test_samples_at_edges():
    time, out, sample = pulses(16)
    edges, values = samples_at_edges(time, out, sample, 0.9)
    assert edges == pytest.approx(np.arange(16) + 0.475)
    assert values == pytest.approx(0.9 + 0.01 * edges)


@pytest.mark.parametrize("count", [15, 17])
def test_samples_at_edges_count(count):
    with pytest.raises(WaveError):
        samples_at_edges(*pulses(count), 0.9)


# -----------------------------------------------------------------------------
# Spread
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 1.0, 1.0, 4.0], [4.0, 1.0, 1.0, 1.0]])
def test_worst_above_mean(values):
    assert worst_from_mean(values) == pytest.approx(2.25)
    assert spread_pct(values) == pytest.approx(100 * 2.25 / 1.75)


@pytest.mark.parametrize("values", [[5.0, 5.0, 5.0, 1.0], [1.0, 5.0, 5.0, 5.0]])
def test_worst_below_mean(values):
    assert worst_from_mean(values) == pytest.approx(3.0)
    assert spread_pct(values) == pytest.approx(75.0)


def test_spread_needs_values():
    with pytest.raises(WaveError):
        worst_from_mean([1.0])
    with pytest.raises(WaveError):
        spread_pct([1.0, float("nan")])


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def test_wrdata_pairs():
    waves = read_wrdata(CASES / "wrdata_good.txt", ["out", "sbus"])
    assert waves["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert waves["out"] == pytest.approx([0.0, 1.8, 0.0])
    assert waves["sbus"] == pytest.approx([0.5, 0.6, 0.7])


@pytest.mark.parametrize("name", ["wrdata_columns.txt", "wrdata_ragged.txt",
                                  "wrdata_nan.txt", "missing.txt"])
def test_bad_wrdata(name):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name, ["out"])
