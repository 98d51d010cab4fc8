# =============================================================================
# test_macro.py  Whole-macro figures from a synthetic record
# =============================================================================

import numpy as np
import pytest

from bucket_scope.macro import CHANNELS, STOP_NS, STROBES, measure, read_ns
from bucket_scope.waves import WaveError

VDD        = 1.8
DVDD       = 1.5        # unlike VDD, so a swapped threshold moves the edges
LOGIC_NS   = 0.08
STROBE_NS  = 0.05

CLAMP_V    = 0.9
SBUS_V     = 0.4479     # on the settling tail at 345 ns
VREF_V     = 0.429
RESET_V    = 0.217
HOLD_V     = (0.46, 0.4585)
BUSY_A     = 0.38e-3
CAPTURE_A  = 0.60e-3
SPIKES_A   = (11e-3, 7e-3)
VREF_DIPS  = (-0.012, 0.005)

HOLD_NS    = [354.5 + 0.5 * k for k in range(CHANNELS)]
OPEN_NS    = [t - 1.5 for t in HOLD_NS]
RESET_NS   = (52.3, 152.3)
SAMPLE_NS  = [read_ns(k, 4) + 50.0 for k in range(CHANNELS)]
OUT_V      = [0.5 + 0.02 * ((5 * k) % 16) for k in range(CHANNELS)]
COL_V      = [0.40 + 0.003 * ((3 * k) % 16) for k in range(CHANNELS)]


# -----------------------------------------------------------------------------
# Synthetic record
# -----------------------------------------------------------------------------

def line(transitions, high, edge_ns):
    """PWL points of a line that starts low, each edge centred on its instant."""
    points, level = [(0.0, 0.0)], 0.0
    for t, state in transitions:
        points += [(t - edge_ns / 2, level), (t + edge_ns / 2, state * high)]
        level = state * high
    return points + [(STOP_NS, level)]


def strobe_edges(k):
    return [(RESET_NS[0], 1), (RESET_NS[1], 0), (OPEN_NS[k], 1), (HOLD_NS[k], 0),
            (read_ns(k, 2) + 2.3, 1), (read_ns(k, 3) + 2.3, 0)]


def triangle(t, base, top, half_ns):
    return [(t - half_ns, base), (t, top), (t + half_ns, base)]


def supply(spikes_a):
    burst = BUSY_A + CAPTURE_A
    return ([(0.0, 0.0)] + triangle(20.0, 0.0, 20e-3, 0.05) +
            [(49.90, 0.0), (49.95, BUSY_A), (349.975, BUSY_A), (350.025, burst)] +
            triangle(400.0, burst, spikes_a[0], 0.5) +
            [(449.975, burst), (450.025, BUSY_A)] +
            triangle(5000.0, BUSY_A, spikes_a[1], 0.5) +
            triangle(6000.0, BUSY_A, -15e-3, 0.5) +
            [(8650.05, BUSY_A), (8650.10, 0.0)] +
            triangle(8680.0, 0.0, 20e-3, 0.05) + [(STOP_NS, 0.0)])


def vref(dips_v, reset_dip_v=0.0, resample_v=(0.0, 0.0)):
    # resample_v: VREF left at the end of the re-sample cycles of cells 3 and 11
    return ([(0.0, 0.0), (20.0, 0.0), (40.0, VREF_V)] +
            triangle(80.0, VREF_V, VREF_V - 0.3, 5.0) +
            triangle(140.0, VREF_V, VREF_V + reset_dip_v, 0.5) +
            triangle(200.0, VREF_V, VREF_V + dips_v[0], 0.5) +
            triangle(420.0, VREF_V, VREF_V + dips_v[1], 0.5) +
            triangle(700.0, VREF_V, VREF_V - 0.03, 0.5) +
            triangle(read_ns(3, 3) - 1.0, VREF_V, VREF_V + resample_v[0], 0.5) +
            triangle(read_ns(11, 3) - 1.0, VREF_V, VREF_V + resample_v[1], 0.5) +
            [(STOP_NS, VREF_V)])


def staircase(start_v, steps):
    points = [(0.0, start_v)]
    for t, level in steps:
        points += [(t, points[-1][1]), (t + 1.0, level)]
    return points + [(STOP_NS, points[-1][1])]


def sample_edges(falls_ns):
    edges = []
    for t in falls_ns:
        edges += [(t - 200.0, 1), (t, 0)]
    return edges


def lines(spikes_a=SPIKES_A, dips_v=VREF_DIPS, reset_dip_v=0.0, resample_v=(0.0, 0.0)):
    out, col = [], []
    for k in range(CHANNELS):
        out += [(read_ns(k, 3), OUT_V[k]), (read_ns(k + 1, 0), CLAMP_V)]
        col += [(read_ns(k, 0), COL_V[k]), (read_ns(k, 1), VREF_V)]

    points = {
        "v(out)":        staircase(CLAMP_V, out),
        "v(sample)":     line(sample_edges(SAMPLE_NS), DVDD, LOGIC_NS),
        "v(busy)":       line([(50.0, 1), (8650.0, 0)], DVDD, LOGIC_NS),
        "v(fire)":       line([(350.0, 1), (450.0, 0)], DVDD, LOGIC_NS),
        "v(vprobe)":     [(0.0, 0.0), (STOP_NS, 0.0)],
        "v(xcore.sbus)": [(0.0, 0.6), (50.0, 0.6), (52.0, 0.09), (150.0, 0.23),
                          (250.0, 0.445), (300.0, 0.447), (350.0, 0.448), (352.0, 0.40),
                          (365.0, 0.47), (450.0, 0.449), (STOP_NS, 0.449)],
        "v(xcore.vref)": vref(dips_v, reset_dip_v, resample_v),
        "v(xcore.col)":  staircase(VREF_V, col),
        "i(vavdd)":      [(t, -a) for t, a in supply(spikes_a)],
        "v(xcore.xarray.xcell15.hold)":
                         [(0.0, 0.08), (52.0, 0.09), (120.0, 0.21), (148.0, RESET_V),
                          (152.0, 0.2276), (200.0, 0.23), (360.5, 0.23), (362.1, HOLD_V[0]),
                          (648.0, HOLD_V[0]), (8148.0, HOLD_V[1]), (8150.0, 0.4584),
                          (8152.0, VREF_V), (STOP_NS, VREF_V)],
    }
    for k, name in enumerate(STROBES):
        points[name] = line(strobe_edges(k), VDD, STROBE_NS)
    return points


def record(points):
    """Waves sampled on a grid holding every corner, so crossings are exact."""
    corners = [t for wave in points.values() for t, _ in wave]
    time_ns = np.unique(np.concatenate([np.arange(0.0, STOP_NS + 1.0, 1.0),
                                        np.arange(340.0, 460.0, 0.01), corners]))
    waves = {"time": time_ns * 1e-9}
    for name, wave in points.items():
        t, v = zip(*wave)
        assert np.all(np.diff(t) > 0), name
        waves[name] = np.interp(time_ns, t, v)
    return waves


def figures(points):
    return measure(record(points), VDD, DVDD)


@pytest.fixture(scope="module")
def nominal():
    return figures(lines())


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_adc_samples(nominal):
    assert nominal["sample_ns"] == pytest.approx(SAMPLE_NS, abs=1e-3)
    assert nominal["out_v"] == pytest.approx(OUT_V, abs=1e-6)


def test_hold_and_open(nominal):
    assert nominal["hold_ns"] == pytest.approx(HOLD_NS, abs=1e-3)
    assert nominal["open_ns"] == pytest.approx(OPEN_NS, abs=1e-3)


def test_levels_before_fire(nominal):
    assert nominal["sbus_quiet_v"] == pytest.approx(SBUS_V, abs=1e-9)
    assert nominal["vref_v"] == pytest.approx(VREF_V, abs=1e-9)
    assert nominal["cell_reset_v"] == pytest.approx(RESET_V, abs=1e-9)


def test_readout_levels(nominal):
    assert nominal["col_signal_v"] == pytest.approx(COL_V, abs=1e-9)
    assert nominal["hold15_v"] == pytest.approx(HOLD_V, abs=1e-9)


@pytest.mark.parametrize("dips_v", [VREF_DIPS, VREF_DIPS[::-1]])
def test_vref_excursion(dips_v):
    # The start-up dip at 80 ns comes before the last 20 ns of the reset, and the
    # 30 mV dip at 700 ns after the capture cycle.
    assert figures(lines(dips_v=dips_v))["vref_excursion_v"] == pytest.approx(0.017, abs=1e-9)


def test_vref_excursion_at_the_end_of_the_reset():
    result = figures(lines(reset_dip_v=-0.02))
    assert result["vref_excursion_v"] == pytest.approx(0.025, abs=1e-9)


@pytest.mark.parametrize("resample_v", [(5e-5, -8e-5), (-8e-5, 5e-5)])
def test_vref_after_resample(resample_v):
    # The dips mid-cycle and in the capture do not count, only the cycle ends
    assert figures(lines(resample_v=resample_v))["vref_resample_v"] == pytest.approx(8e-5, abs=1e-9)
    assert figures(lines())["vref_resample_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("spikes_a", [SPIKES_A, SPIKES_A[::-1]])
def test_supply(spikes_a):
    result = figures(lines(spikes_a=spikes_a))

    # Plateau, capture burst and three spikes, 3328.63 pC over 8600 ns
    assert result["avdd_average_a"] == pytest.approx(0.387050e-3, rel=0.005)

    # Spikes of 20 mA lie outside BUSY and the 15 mA one flows back into the supply.
    assert result["avdd_peak_a"] == pytest.approx(11e-3, abs=1e-9)
    assert result["busy_ns"] == pytest.approx((50.0, 8650.0), abs=1e-3)


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def test_strobe_polarity():
    points = lines()
    for name in STROBES:
        points[name] = [(t, VDD - v) for t, v in points[name]]
    result = figures(points)
    assert result["hold_ns"] == pytest.approx(OPEN_NS, abs=1e-3)
    assert result["open_ns"] == pytest.approx([RESET_NS[1]] * CHANNELS, abs=1e-3)


def test_sample_polarity():
    points = lines()
    points["v(sample)"] = [(t, DVDD - v) for t, v in points["v(sample)"]]
    result = figures(points)
    assert result["sample_ns"] == pytest.approx([t - 200.0 for t in SAMPLE_NS], abs=1e-3)
    assert result["out_v"] == pytest.approx([CLAMP_V] * CHANNELS, abs=1e-6)


def test_last_rise_opens():
    points = lines()
    edges = strobe_edges(5)
    points[STROBES[5]] = line(edges[:2] + [(250.0, 1), (260.0, 0)] + edges[2:], VDD, STROBE_NS)
    assert figures(points)["open_ns"][5] == pytest.approx(OPEN_NS[5], abs=1e-3)


# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------

def test_fifteen_samples():
    points = lines()
    points["v(sample)"] = line(sample_edges(SAMPLE_NS[:-1]), DVDD, LOGIC_NS)
    with pytest.raises(WaveError):
        figures(points)


@pytest.mark.parametrize("edges", [
    strobe_edges(7)[:4] + [(400.0, 1), (410.0, 0)] + strobe_edges(7)[4:],
    strobe_edges(7)[:2] + strobe_edges(7)[4:],
    strobe_edges(7)[:1] + strobe_edges(7)[3:],
], ids=["two holds", "no hold", "never opens"])
def test_bad_strobe(edges):
    points = lines()
    points[STROBES[7]] = line(edges, VDD, STROBE_NS)
    with pytest.raises(WaveError):
        figures(points)


def test_busy_never_falls():
    points = lines()
    points["v(busy)"] = line([(50.0, 1)], DVDD, LOGIC_NS)
    with pytest.raises(WaveError):
        figures(points)


def test_time_in_nanoseconds():
    waves = record(lines())
    waves["time"] = waves["time"] * 1e9
    with pytest.raises(WaveError):
        measure(waves, VDD, DVDD)


def test_missing_vector():
    waves = record(lines())
    del waves["v(xcore.col)"]
    with pytest.raises((KeyError, WaveError)):
        measure(waves, VDD, DVDD)
