# =============================================================================
# reconstruction.py  Channel equation, its inverse and records
# =============================================================================

import dataclasses
import json
import math
import sys
from dataclasses import dataclass

import numpy as np

CHANNELS = 16
SOURCES  = ("schematic", "extracted layout", "model")

# Test ring of each range, and its start ahead of the first hold edge
RING_FIRST_PEAK_V = {1: 0.200, 2: 0.450}
RING_LEAD_NS      = 1.5


class RecordError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise RecordError(f"{name} is {value}, not finite")
    return float(value)


def _numbers(values, name, count):
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != count:
        raise RecordError(f"{name} must hold {count} numbers")
    return [_number(value, f"{name}[{n}]") for n, value in enumerate(values)]


@dataclass(kw_only=True)
class Figures:
    curve:       list
    quiet_out_v: list
    hold_ns:     list
    open_ns:     list
    tau_ns:      list
    gain:        list
    reset_dev_v: float
    span_v:      float = 0.6
    source:      str
    corner:      str
    range:       int

    def check(self):
        self.curve = _numbers(self.curve, "curve", 4)
        self.quiet_out_v = _numbers(self.quiet_out_v, "quiet_out_v", CHANNELS)
        self.hold_ns = _numbers(self.hold_ns, "hold_ns", CHANNELS)
        self.open_ns = _numbers(self.open_ns, "open_ns", CHANNELS)
        self.tau_ns = _numbers(self.tau_ns, "tau_ns", CHANNELS)
        self.gain = _numbers(self.gain, "gain", CHANNELS)
        self.reset_dev_v = _number(self.reset_dev_v, "reset_dev_v")
        self.span_v = _number(self.span_v, "span_v")

        # Labels
        if self.source not in SOURCES:
            raise RecordError(f"source {self.source!r} is not one of {SOURCES}")
        if not isinstance(self.corner, str):
            raise RecordError(f"corner {self.corner!r} is not a name")
        if type(self.range) is not int or self.range not in (1, 2):
            raise RecordError(f"range {self.range!r} is not 1 or 2")

        # Timing
        for k in range(CHANNELS):
            if self.tau_ns[k] <= 0:
                raise RecordError(f"channel {k}: tau_ns {self.tau_ns[k]} is not positive")
            if not 0.5 < self.gain[k] < 2.0:
                raise RecordError(f"channel {k}: gain {self.gain[k]} is not near 1")
            if self.open_ns[k] >= self.hold_ns[k]:
                raise RecordError(f"channel {k}: opens at {self.open_ns[k]} ns, "
                                  f"not before its hold at {self.hold_ns[k]} ns")
        for k in range(1, CHANNELS):
            if self.hold_ns[k] <= self.hold_ns[k - 1]:
                raise RecordError(f"hold_ns does not rise at channel {k}")

        # Transfer curve
        if self.span_v <= 0:
            raise RecordError(f"span_v {self.span_v} is not positive")
        if not monotonic(self.curve, self.span_v):
            raise RecordError(f"curve {self.curve} is not monotonic over "
                              f"+-{self.span_v} V")
        return self

    def to_json(self):
        lines = [f' "{key}": {json.dumps(value)}'
                 for key, value in dataclasses.asdict(self).items()]
        return "{\n" + ",\n".join(lines) + "\n}\n"

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise RecordError(f"figures unreadable: {error}") from error
        if not isinstance(data, dict):
            raise RecordError("figures must be a JSON object")
        known = {item.name for item in dataclasses.fields(cls)}
        unknown = sorted(set(data) - known)
        missing = sorted(known - set(data) - {"span_v"})
        if unknown:
            raise RecordError(f"figures hold unknown keys {unknown}")
        if missing:
            raise RecordError(f"figures lack keys {missing}")
        return cls(**data).check()


# -----------------------------------------------------------------------------
# Channel equation
# -----------------------------------------------------------------------------

def transfer(curve, deviation):
    c0, c1, c2, c3 = curve
    return c0 + deviation * (c1 + deviation * (c2 + deviation * c3))


def monotonic(curve, span_v):
    """True if the slope of the curve keeps one sign, never zero, over +-span_v."""
    _, c1, c2, c3 = curve
    points = [-span_v, span_v]
    if c3 != 0 and abs(c2 / (3 * c3)) < span_v:
        points.append(-c2 / (3 * c3))
    slopes = [c1 + 2 * c2 * d + 3 * c3 * d * d for d in points]
    return all(s > 0 for s in slopes) or all(s < 0 for s in slopes)


def track(stimulus, open_ns, hold_ns, tau_ns, start_v):
    """Deviation seen through the single tracking pole at the hold instant."""
    steps = max(400, math.ceil(50 * (hold_ns - open_ns) / tau_ns))
    times = np.linspace(open_ns, hold_ns, steps + 1)
    inputs = [float(stimulus(float(t))) for t in times]
    step = (hold_ns - open_ns) / steps
    decay = math.exp(-step / tau_ns)

    # Exact update for an input that is linear across each step
    state = start_v
    for n in range(steps):
        lag = tau_ns * (inputs[n + 1] - inputs[n]) / step
        state = inputs[n + 1] - lag + (state - inputs[n] + lag) * decay
    return state


def forward(figures, stimulus):
    """OUT of every channel for a rail deviation stimulus(t_ns) in volts."""
    figures.check()
    quiet = transfer(figures.curve, 0.0)
    out = []
    for k in range(CHANNELS):
        seen = figures.gain[k] * track(stimulus, figures.open_ns[k], figures.hold_ns[k],
                                       figures.tau_ns[k], figures.reset_dev_v)
        out.append(figures.quiet_out_v[k] + transfer(figures.curve, seen) - quiet)
    return out


# -----------------------------------------------------------------------------
# Inverse
# -----------------------------------------------------------------------------

def invert(curve, target, span_v):
    """Deviation within +-span_v at which the monotonic curve equals target."""
    low, high = -span_v, span_v
    rising = transfer(curve, high) > transfer(curve, low)
    bottom, top = sorted((transfer(curve, low), transfer(curve, high)))
    if not bottom <= target <= top:
        raise RecordError(f"OUT level {target:.4f} V lies outside the curve "
                          f"over +-{span_v} V")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if (transfer(curve, middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def slope_at(times, values, k):
    """Slope at point k of the quadratic through k and its nearest neighbours."""
    first = min(max(k - 1, 0), len(times) - 3)
    (x0, x1, x2), (y0, y1, y2) = times[first:first + 3], values[first:first + 3]
    x = times[k]
    return (y0 * (2 * x - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * x - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * x - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def on_curve(curve, quiet_out_v, out_v, span_v):
    """Rail deviation on the curve that gives each channel's OUT above its quiet level."""
    quiet_out_v = _numbers(list(quiet_out_v), "quiet OUT", CHANNELS)
    out_v = _numbers(list(out_v), "OUT record", CHANNELS)
    quiet = transfer(curve, 0.0)
    deviations = []
    for k in range(CHANNELS):
        try:
            deviations.append(invert(curve, out_v[k] - quiet_out_v[k] + quiet, span_v))
        except RecordError as error:
            raise RecordError(f"channel {k}: {error}") from error
    return deviations


def reconstruct(figures, out_v):
    """Rail deviation at each hold instant, as (t_ns, volts)."""
    figures.check()
    seen = [value / gain for value, gain in
            zip(on_curve(figures.curve, figures.quiet_out_v, out_v, figures.span_v), figures.gain)]

    # Undo the tracking pole
    samples = []
    for k in range(CHANNELS):
        slope = slope_at(figures.hold_ns, seen, k)
        samples.append((figures.hold_ns[k], seen[k] + figures.tau_ns[k] * slope))
    return samples


def rms_error_mv(samples, stimulus):
    squares = [(value - stimulus(t)) ** 2 for t, value in samples]
    return 1e3 * math.sqrt(sum(squares) / len(squares))


def channel_gains(curve, quiet_out_v, stepped_out_v, step_v, span_v):
    """Each channel's gain on the curve, from a capture of a rail held at step_v."""
    step_v = _number(step_v, "step_v")
    if abs(step_v) < 1e-3:
        raise RecordError(f"a step of {step_v} V gives no gain")
    return [seen / step_v for seen in on_curve(curve, quiet_out_v, stepped_out_v, span_v)]


def fit_cubic(levels_v, out_v):
    """Transfer curve [c0, c1, c2, c3] fitted to OUT at known rail deviations."""
    if len(levels_v) != len(out_v):
        raise RecordError(f"{len(levels_v)} levels for {len(out_v)} OUT values")
    levels = _numbers(list(levels_v), "levels_v", len(levels_v))
    out = _numbers(list(out_v), "out_v", len(out_v))
    if len(set(levels)) < 4:
        raise RecordError(f"a cubic needs 4 distinct levels, not {len(set(levels))}")
    return [float(c) for c in np.polyfit(levels, out, 3)[::-1]]


# -----------------------------------------------------------------------------
# Ring stimulus
# -----------------------------------------------------------------------------

def ring(amplitude_v, t0_ns, frequency_hz=100e6, decay_ns=10.0):
    omega = 2 * math.pi * frequency_hz * 1e-9

    def stimulus(t_ns):
        if t_ns < t0_ns:
            return 0.0
        age = t_ns - t0_ns
        return amplitude_v * math.exp(-age / decay_ns) * math.sin(omega * age)

    return stimulus


def _first_peak(frequency_hz, decay_ns):
    omega = 2 * math.pi * frequency_hz * 1e-9
    age = math.atan(omega * decay_ns) / omega
    return age, math.exp(-age / decay_ns) * math.sin(omega * age)


def ring_amplitude(first_peak_v, frequency_hz=100e6, decay_ns=10.0):
    return first_peak_v / _first_peak(frequency_hz, decay_ns)[1]


def ring_extremes(amplitude_v, t0_ns, frequency_hz=100e6, decay_ns=10.0):
    """First peak and first trough of the ring as (t_ns, volts) pairs."""
    age, fraction = _first_peak(frequency_hz, decay_ns)
    half_period = 0.5e9 / frequency_hz
    trough = -fraction * math.exp(-half_period / decay_ns)
    return ((t0_ns + age, amplitude_v * fraction),
            (t0_ns + age + half_period, amplitude_v * trough))


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def read_record(text):
    """OUT per channel from lines of 'channel volts', '#' starting a comment."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"line {number}: expected 'channel volts'")
        try:
            channel, volts = int(fields[0]), float(fields[1])
        except ValueError as error:
            raise RecordError(f"line {number}: {error}") from error
        if not 0 <= channel < CHANNELS:
            raise RecordError(f"line {number}: no channel {channel}")
        if not math.isfinite(volts):
            raise RecordError(f"line {number}: value {volts} is not finite")
        if channel in values:
            raise RecordError(f"line {number}: channel {channel} repeated")
        values[channel] = volts
    missing = [k for k in range(CHANNELS) if k not in values]
    if missing:
        raise RecordError(f"record lacks channels {missing}")
    return [values[k] for k in range(CHANNELS)]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m bucket_scope.reconstruction FIGURES.json RECORD.txt",
              file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            figures = Figures.from_json(handle.read())
        with open(argv[1]) as handle:
            out_v = read_record(handle.read())
        samples = reconstruct(figures, out_v)
    except (OSError, RecordError) as error:
        print(f"reconstruction: {error}", file=sys.stderr)
        return 1
    for k, (t_ns, volts) in enumerate(samples):
        print(f"{k:2d} {t_ns:8.3f} {1e3 * volts:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
