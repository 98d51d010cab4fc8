# =============================================================================
# test_figures.py  Gain span and hold droop figure checks
# =============================================================================

import pytest

from bucket_scope.waves import WaveError, droop_mv, span_pct

NAN = float("nan")


# -----------------------------------------------------------------------------
# Gain span
# -----------------------------------------------------------------------------

def test_span_of_gains():
    gains = [1.0, 1.01, 0.99] + [1.0] * 13
    assert span_pct(gains) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("gains", [[1.03, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.03]])
def test_span_high_outlier(gains):
    assert span_pct(gains) == pytest.approx(100 * 0.03 / 1.0075, abs=1e-9)


@pytest.mark.parametrize("gains", [[0.97, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 0.97]])
def test_span_low_outlier(gains):
    assert span_pct(gains) == pytest.approx(100 * 0.03 / 0.9925, abs=1e-9)


def test_span_of_negative_gains():
    assert span_pct([-1.0, -1.02]) == pytest.approx(100 * 0.02 / 1.01, abs=1e-9)


@pytest.mark.parametrize("gains", [[], [1.0], [1.0, NAN], [1.0, float("inf")], [1.0, -1.0]],
                         ids=["none", "one", "nan", "inf", "zero mean"])
def test_bad_span(gains):
    with pytest.raises(WaveError):
        span_pct(gains)


# -----------------------------------------------------------------------------
# Hold droop
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("held_v", [(0.46, 0.4595), (0.4595, 0.46)], ids=["fall", "rise"])
def test_droop(held_v):
    assert droop_mv(held_v, 0.33) == pytest.approx(1.515152, abs=1e-6)


def test_droop_scales_with_gain():
    assert droop_mv((0.46, 0.4595), 0.66) == pytest.approx(0.757576, abs=1e-6)


@pytest.mark.parametrize("held_v, gain", [
    ((0.46, 0.4595), 0.0),
    ((0.46, 0.4595), -0.33),
    ((0.46, 0.4595), NAN),
    ((NAN, 0.4595), 0.33),
    ((0.46, NAN), 0.33),
], ids=["zero gain", "negative gain", "nan gain", "nan start", "nan end"])
def test_bad_droop(held_v, gain):
    with pytest.raises(WaveError):
        droop_mv(held_v, gain)


def test_droop_needs_two_levels():
    with pytest.raises(ValueError):
        droop_mv((0.46,), 0.33)
