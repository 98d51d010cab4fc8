# =============================================================================
# waves.py  Waveform reading and bench figures
# =============================================================================

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as a dict of arrays, with 'time'."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    waves = {"time": data[:, 0]}
    for n, name in enumerate(names):
        waves[name] = data[:, 2 * n + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise WaveError(f"{path}: time does not rise")
    return waves


def crossings(time, wave, level, edge):
    """Times at which wave crosses level, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge}")
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def value_at(time, wave, instants):
    return np.interp(instants, time, wave)


def samples_at_edges(time, out, sample, level, count=16):
    """OUT at each falling edge of SAMPLE, the ADC sampling instant."""
    edges = crossings(time, sample, level, "fall")
    if len(edges) != count:
        raise WaveError(f"{len(edges)} SAMPLE falling edges, not {count}")
    return edges, value_at(time, out, edges)


def worst_from_mean(values):
    """Largest magnitude of a value's deviation from the mean of all."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise WaveError("need two or more finite values")
    return float(np.max(np.abs(values - values.mean())))


def spread_pct(values):
    """Largest deviation from the mean, in percent of the mean."""
    values = np.asarray(values, dtype=float)
    mean = values.mean()
    if mean == 0:
        raise WaveError("mean is zero")
    return 100.0 * worst_from_mean(values) / abs(mean)


def average(time, wave, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start}..{stop} lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, wave)))


def peak(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveError(f"no points in {start}..{stop}")
    return float(np.max(wave[inside]))


def span_pct(values):
    """(max - min) / mean over the channels, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise WaveError("need two or more finite values")
    mean = float(values.mean())
    if mean == 0:
        raise WaveError("mean is zero")
    return 100.0 * float(values.max() - values.min()) / abs(mean)


def droop_mv(held_v, gain):
    """Change of a held value between two instants, referred through gain, in mV."""
    start, end = held_v
    if not gain > 0 or not np.isfinite(start) or not np.isfinite(end):
        raise WaveError("droop needs finite levels and a positive gain")
    return 1e3 * abs(end - start) / gain
