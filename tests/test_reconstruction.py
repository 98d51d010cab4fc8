# =============================================================================
# test_reconstruction.py  Channel equation and reconstruction checks
# =============================================================================

import dataclasses
import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from bucket_scope.reconstruction import (
    Figures, RecordError, channel_gains, fit_cubic, forward, read_record, reconstruct,
    ring, ring_amplitude, ring_extremes, rms_error_mv,
)

CASES   = pathlib.Path(__file__).parent / "cases"
ROOT    = pathlib.Path(__file__).parent.parent
FIGURES = CASES / "figures_model.json"


def ramp(t_ns):
    return 0.05 * (t_ns - 6.0)


@pytest.fixture
def figures():
    return Figures.from_json(FIGURES.read_text())


@pytest.fixture
def figures_data():
    return json.loads(FIGURES.read_text())


def error_mv(model, readback, stimulus):
    return rms_error_mv(reconstruct(readback, forward(model, stimulus)), stimulus)


# -----------------------------------------------------------------------------
# Round trip
# -----------------------------------------------------------------------------

def test_ramp_round_trip(figures):
    assert error_mv(figures, figures, ramp) < 0.2


def test_ring_round_trip(figures):
    stimulus = ring(ring_amplitude(0.2), 2.0)
    assert error_mv(figures, figures, stimulus) < 0.5


def test_tracking_pole_on_ramp(figures):
    figures = dataclasses.replace(figures, reset_dev_v=0.1)
    out = forward(figures, ramp)
    for k in range(16):
        settled = ramp(figures.hold_ns[k]) - 0.05 * 0.15
        start = ramp(figures.open_ns[k]) - 0.05 * 0.15
        seen = settled + (0.1 - start) * math.exp(-1.5 / 0.15)
        expected = figures.quiet_out_v[k] + 0.98 * seen - 0.05 * seen**2 + 0.1 * seen**3
        assert out[k] == pytest.approx(expected, abs=1e-6)


def test_tracking_pole_on_ring(figures):
    figures = dataclasses.replace(figures, curve=[0.0, 1.0, 0.0, 0.0],
                                  quiet_out_v=[0.0] * 16, tau_ns=[0.2] * 16)
    out = forward(figures, ring(0.25, 1.5))

    # Particular solution for A e^(s u) is A e^(s u) / (1 + s tau)
    s = complex(-0.1, 2 * math.pi * 0.1)
    def settled(t_ns):
        return (0.25 * np.exp(s * (t_ns - 1.5)) / (1 + 0.2 * s)).imag
    for k in range(16):
        start, hold = figures.open_ns[k], figures.hold_ns[k]
        seen = settled(hold) - settled(start) * math.exp(-(hold - start) / 0.2)
        assert out[k] == pytest.approx(seen, abs=5e-6)


def test_samples_sit_at_hold_instants(figures):
    samples = reconstruct(figures, forward(figures, ramp))
    assert [t for t, _ in samples] == figures.hold_ns


def test_channel_gain(figures):
    gain = [1.0 + 0.01 * k for k in range(16)]
    figures = dataclasses.replace(figures, curve=[0.0, 1.0, 0.0, 0.0], quiet_out_v=[0.0] * 16,
                                  gain=gain, reset_dev_v=0.1)
    out = forward(figures, lambda t_ns: 0.1)
    assert out == pytest.approx([0.1 * g for g in gain], abs=1e-9)
    assert [v for _, v in reconstruct(figures, out)] == pytest.approx([0.1] * 16, abs=1e-9)

    # Channel 15 read as if it had channel 0's gain
    wrong = dataclasses.replace(figures, gain=[gain[0]] * 16)
    assert reconstruct(wrong, out)[15][1] == pytest.approx(0.1 * 1.15, abs=1e-3)


def test_channel_gains_known(figures):
    gain = [0.97 + 0.002 * k for k in range(16)]
    quiet = figures.quiet_out_v
    stepped = [q + 0.98 * 0.1 * g - 0.05 * (0.1 * g) ** 2 + 0.1 * (0.1 * g) ** 3
               for q, g in zip(quiet, gain)]
    assert channel_gains(figures.curve, quiet, stepped, 0.1, 0.6) == pytest.approx(gain, abs=1e-9)

    # A negative step, and the two records swapped, flip the sign
    assert channel_gains(figures.curve, quiet, stepped, -0.1, 0.6)[3] < 0
    assert channel_gains(figures.curve, stepped, quiet, 0.1, 0.6)[3] < 0


@pytest.mark.parametrize("change", [
    lambda q, s: (q, s[:15], 0.1),
    lambda q, s: (q, s[:7] + [float("nan")] + s[8:], 0.1),
    lambda q, s: (q, s[:2] + [5.0] + s[3:], 0.1),
    lambda q, s: (q, s, 0.0),
])
def test_channel_gains_bad(figures, change):
    quiet = figures.quiet_out_v
    stepped = [q + 0.098 for q in quiet]
    with pytest.raises(RecordError):
        channel_gains(figures.curve, *change(quiet, stepped), 0.6)


# -----------------------------------------------------------------------------
# Wrong figures in reconstruction
# -----------------------------------------------------------------------------

# The ramp gives about 61 mV with c1 doubled, 243 mV with c1 flipped and
# exactly 25 mV (50 mV/ns over 0.5 ns) with the hold instants one step late.

def test_gain_doubled(figures):
    wrong = dataclasses.replace(figures, curve=[0.9, 1.96, -0.05, 0.1])
    assert 45 < error_mv(figures, wrong, ramp) < 80


def test_gain_sign_flipped(figures):
    wrong = dataclasses.replace(figures, curve=[0.9, -0.98, -0.05, 0.1])
    assert 180 < error_mv(figures, wrong, ramp) < 320


def test_hold_instants_one_step_late(figures):
    wrong = dataclasses.replace(figures, hold_ns=[t + 0.5 for t in figures.hold_ns])
    assert 23 < error_mv(figures, wrong, ramp) < 27


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def record_text(skip=None, extra=""):
    lines = [f"{k} {0.9 + 0.001 * k:.4f}" for k in range(16) if k != skip]
    return "# quiet rail\n" + "\n".join(lines) + "\n" + extra


def test_record_reads():
    out = read_record(record_text() + "   # trailing comment\n\n")
    assert out[15] == pytest.approx(0.915)


@pytest.mark.parametrize("text", [
    record_text(extra="7 0.9 0.1\n"),
    record_text(extra="seven 0.9\n"),
    record_text(skip=7, extra="7 volts\n"),
    record_text(skip=4),
    record_text(extra="3 0.95\n"),
    record_text(extra="16 0.9\n"),
    record_text(skip=2, extra="2 nan\n"),
])
def test_bad_record(text):
    with pytest.raises(RecordError):
        read_record(text)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("tau_ns"),
    lambda data: data.update(gain=1.0),
    lambda data: data["open_ns"].__setitem__(3, float("nan")),
    lambda data: data["hold_ns"].__setitem__(5, data["hold_ns"][4]),
    lambda data: data["open_ns"].__setitem__(0, data["hold_ns"][0]),
    lambda data: data["tau_ns"].__setitem__(9, 0.0),
    lambda data: data.pop("gain"),
    lambda data: data["gain"].__setitem__(6, 0.0),
    lambda data: data["quiet_out_v"].pop(),
    lambda data: data.update(curve=[0.9, 0.98, -0.05, -3.0]),
    lambda data: data.update(source="measured"),
    lambda data: data.update(range=3),
])
def test_bad_figures(figures_data, change):
    change(figures_data)
    with pytest.raises(RecordError):
        Figures.from_json(json.dumps(figures_data))


def test_figures_json_round_trip(figures):
    assert Figures.from_json(figures.to_json()) == figures


def test_out_of_span(figures):
    out = forward(figures, ramp)
    out[6] = 2.5
    with pytest.raises(RecordError):
        reconstruct(figures, out)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run_cli(*paths):
    return subprocess.run([sys.executable, "-m", "bucket_scope.reconstruction", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_ramp():
    result = run_cli(FIGURES, CASES / "record_ramp.txt")
    assert result.returncode == 0
    rows = [line.split() for line in result.stdout.splitlines()]
    assert [int(row[0]) for row in rows] == list(range(16))
    for _, t_ns, deviation_mv in rows:
        assert float(deviation_mv) == pytest.approx(1e3 * ramp(float(t_ns)), abs=0.02)


def test_cli_bad_record(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(record_text(skip=11))
    result = run_cli(FIGURES, record)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1


# -----------------------------------------------------------------------------
# Curve fit and ring
# -----------------------------------------------------------------------------

def test_fit_cubic_recovers_curve():
    curve = [0.9, 0.98, -0.05, 0.1]
    levels = [-0.4, -0.2, 0.0, 0.2, 0.4]
    out = [np.polyval(curve[::-1], level) for level in levels]
    assert fit_cubic(levels, out) == pytest.approx(curve, abs=1e-9)


def test_fit_cubic_needs_four_levels():
    with pytest.raises(RecordError):
        fit_cubic([-0.2, 0.0, 0.2, 0.2], [0.7, 0.9, 1.1, 1.1])


@pytest.mark.parametrize("peak_v, amplitude_v", [(0.2, 0.2536), (0.45, 0.5706)])
def test_ring_amplitude(peak_v, amplitude_v):
    amplitude = ring_amplitude(peak_v)
    assert amplitude == pytest.approx(amplitude_v, abs=0.5e-3)

    stimulus = ring(amplitude, 2.0)
    grid = np.linspace(2.0, 6.0, 40001)
    assert max(stimulus(t) for t in grid) == pytest.approx(peak_v, rel=1e-3)


def test_ring_extremes():
    (t_peak, v_peak), (t_trough, v_trough) = ring_extremes(1.0, 2.0)
    assert t_peak == pytest.approx(4.249, abs=1e-3)
    assert v_peak == pytest.approx(0.789, abs=1e-3)
    assert t_trough - t_peak == pytest.approx(5.0)
    assert v_trough == pytest.approx(-0.478, abs=1e-3)
    assert ring(1.0, 2.0)(t_trough) == pytest.approx(v_trough, abs=1e-12)
    assert ring(1.0, 2.0)(1.9) == 0.0 and math.isclose(ring(1.0, 2.0)(2.0), 0.0)
