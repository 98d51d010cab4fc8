# =============================================================================
# timing.py  Hold instants and their error against the bias current
# =============================================================================

import math

import numpy as np

from .waves import WaveError, crossings

CHANNELS = 16


def hold_after_fire(time_ns, fire, strobes, level):
    """Each strobe's falling crossing of level after FIRE's rising one, ns.

    FIRE must rise once and each strobe fall once after it, so a run that
    stops early or a line that bounces fails.
    """
    if len(strobes) != CHANNELS:
        raise WaveError(f"{len(strobes)} strobes, not {CHANNELS}")
    rises = crossings(time_ns, fire, level, "rise")
    if len(rises) != 1:
        raise WaveError(f"FIRE rises {len(rises)} times, not once")
    holds = []
    for k, strobe in enumerate(strobes):
        falls = [t for t in crossings(time_ns, strobe, level, "fall") if t > rises[0]]
        if len(falls) != 1:
            raise WaveError(f"S{k} falls {len(falls)} times after FIRE, not once")
        holds.append(float(falls[0] - rises[0]))
    if any(later <= earlier for earlier, later in zip(holds, holds[1:])):
        raise WaveError("the hold instants do not rise from S0 to S15")
    return holds


def _instants(hold_ns, name):
    hold = np.asarray(hold_ns, dtype=float)
    if hold.shape != (CHANNELS,) or not np.all(np.isfinite(hold)):
        raise WaveError(f"{name} must hold {CHANNELS} finite instants")
    return hold


def window_ns(hold_ns):
    """16 times the mean interval between the first and last hold edges."""
    hold = _instants(hold_ns, "hold_ns")
    return float(CHANNELS * (hold[-1] - hold[0]) / (CHANNELS - 1))


def largest_shift_ps(hold_ns, reference_ns):
    """Largest distance of a hold instant from its reference instant, ps."""
    shift = _instants(hold_ns, "hold_ns") - _instants(reference_ns, "reference_ns")
    return float(1e3 * np.max(np.abs(shift)))


def ring_error_mv(hold_ns, reference_ns, stimulus):
    """RMS of the stimulus at the hold instants against the stimulus at the
    reference instants, mV: the error of a reconstruction that takes the
    reference instants for the true ones."""
    hold = _instants(hold_ns, "hold_ns")
    reference = _instants(reference_ns, "reference_ns")
    errors = [stimulus(t) - stimulus(r) for t, r in zip(hold, reference)]
    if not all(math.isfinite(e) for e in errors):
        raise WaveError("the stimulus is not finite at the hold instants")
    return 1e3 * math.sqrt(sum(e * e for e in errors) / CHANNELS)
