# =============================================================================
# blocks.py  Block runs for the transfer curve and tracking
# =============================================================================

import numpy as np

from . import spice
from .waves import WaveError, crossings

EDGE_NS   = 0.08
LEVELS    = (-1.0, -0.5, 0.0, 0.5, 1.0)     # of full scale
CHAIN_CELLS = len(LEVELS)
CHANNELS  = 16


def full_scale_v(range_select):
    if range_select not in (0, 1):
        raise ValueError(f"range select {range_select!r} is neither 0 nor 1")
    return 0.25 * (range_select + 1)


# -----------------------------------------------------------------------------
# Control lines
# -----------------------------------------------------------------------------

def pwl(events, high="{dvdd}"):
    """PWL text for a logic line from (t_ns, level) events, level at t=0 first."""
    times = [t for t, _ in events]
    if any(later < earlier + EDGE_NS for earlier, later in zip(times, times[1:])):
        raise ValueError("events must rise in time, one edge apart at least")
    start = events[0][1]
    points = [f"0 {high if start else 0}"]
    level = start
    for t, new in events[1:]:
        if new == level:
            continue
        points.append(f"{t:.4f}n {high if level else 0}")
        points.append(f"{t + EDGE_NS:.4f}n {high if new else 0}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def receivers(lines):
    """Sources at the DVDD level and AVDD receivers, as in the core."""
    text = []
    for name, events in lines.items():
        text.append(f"v_{name} {name}_in 0 {pwl(events)}")
        text.append(f"xr_{name} {name}_in l_{name} l_{name}_b avdd 0 receiver")
    return "\n".join(text)


FRONT_END = """vavdd   avdd  0      {vdd}
vdvdd   dvdd  0      {dvdd}
vbsup   bsup  0      {vdd}
ibias   bsup  ibias  10u
rprobe  rail  vprobe 5
xbias   ibias l_busy_a l_busy_a_b vbn vbp vpre vref vcm vbo avdd 0 bias
xatt    vprobe n1 l_range_r2 0 attenuator
xbuf    n1 sbus vpre l_precharge l_precharge_b l_discharge l_sink_en l_sink_en_b vbn
+ avdd 0 input_buffer
"""


def array_line(strobes, muxes):
    s = " ".join(strobes.get(k, "0") for k in range(CHANNELS))
    m = " ".join(muxes.get(k, "0") for k in range(CHANNELS))
    return (f"xarray sbus col vref l_refbus l_park vbp {s} 0 0 0\n"
            f"+ {m} avdd 0 sample_array\n")


def block_deck(setup, name, body, tran, vectors):
    return (f"bucket-scope {name} block run\n"
            f"{setup.includes()}"
            f"{body}\n"
            f".control\n"
            f"set num_threads=1\n"
            f"{spice.wrdata_lines(name, setup.nodes(vectors), tran + chr(10))}"
            f".endc\n"
            f".end\n")


# -----------------------------------------------------------------------------
# Tracking
# -----------------------------------------------------------------------------

TRACK_SINE_NS  = 7.0      # start of the rail sine
TRACK_FIRE_NS  = 10.0
TRACK_STOP_NS  = 30.0
TRACK_SINE_HZ  = 300e6
TRACK_SINE_FS  = 0.2      # sine amplitude, of full scale
WINDOW_NS      = 1.0      # fit before each hold edge
GUARD_NS       = 0.05     # fit ends this long before the edge
LAG_LIMIT_NS   = 1.0


def delay_line_lines():
    """Delay line and strobe receivers of a block run, as wired in the core."""
    resample_b = " ".join(["l_resample_b"] * CHANNELS)
    strobes = " ".join(f"s{k}" for k in reversed(range(CHANNELS)))
    return (f"xdelay l_fire l_arm l_arm_b l_open {resample_b} vbn vbp\n"
            f"+ {strobes} sd2 sd1 sd0 avdd 0 delay_line\n")


def tracking(setup, range_select):
    """Each cell's tracking time constant at its own hold edge, ns.

    Every cell opens with OPEN and closes at its own tap, as in a capture,
    while a sine rides on the rail. Just before each hold edge the hold node
    is fitted as a delayed, scaled copy of the probed rail plus a straight
    line, and the delay is the cell's time constant with the bus as loaded
    there.
    """
    scale = full_scale_v(range_select)
    amplitude = TRACK_SINE_FS * scale
    lines = {
        "busy_a":    [(0, 1)],
        "sink_en":   [(0, 1)],
        "arm":       [(0, 1)],
        "open":      [(0, 1)],
        "precharge": [(0, 1), (2, 0)],
        "discharge": [(0, 0)],
        "refbus":    [(0, 0)],
        "park":      [(0, 1)],
        "resample":  [(0, 0)],
        "fire":      [(0, 0), (TRACK_FIRE_NS, 1)],
        "range_r2":  [(0, range_select)],
    }
    # Two copies in one run, one on a quiet rail and one with the sine, so the
    # closing kicks that reach the open cells cancel in the difference.
    fixture = (FRONT_END + receivers(lines) + "\n" + delay_line_lines() +
               array_line({k: f"s{k}" for k in range(CHANNELS)}, {}).replace(" 0 0 0\n", " sd0 sd1 sd2\n"))
    body = (".subckt track_fixture rail\n" + fixture + ".ends track_fixture\n"
            "vquiet quiet 0 {vrail}\n"
            f"vsine sine 0 sin({{vrail}} {amplitude:.6g} {TRACK_SINE_HZ:.6g} {TRACK_SINE_NS}n 0 0)\n"
            "xquiet quiet track_fixture\n"
            "xsine sine track_fixture\n" +
            spice.OPTIONS)
    holds = [f"v(x{copy}.xarray.xcell{k}.hold)" for copy in ("quiet", "sine") for k in range(CHANNELS)]
    strobes = [f"v(xsine.s{k})" for k in range(CHANNELS)]
    probes = ["v(xquiet.vprobe)", "v(xsine.vprobe)"]
    names = setup.nodes(holds + strobes + probes)
    waves = spice.run(setup.folder, "tracking",
                      block_deck(setup, "tracking", body, f"tran 1p {TRACK_STOP_NS}n 0 5p", names),
                      names)
    time_ns = waves["time"] * 1e9
    rail = waves["v(xsine.vprobe)"] - waves["v(xquiet.vprobe)"]
    taus = []
    for k in range(CHANNELS):
        hold_ns = one_fall(time_ns, waves[names[2 * CHANNELS + k]], setup.vdd / 2,
                           TRACK_FIRE_NS, TRACK_STOP_NS, f"S{k}")
        difference = waves[names[CHANNELS + k]] - waves[names[k]]
        delay = delay_fit(time_ns, rail, difference, hold_ns - GUARD_NS - WINDOW_NS,
                          hold_ns - GUARD_NS)
        taus.append(pole_from_delay(delay, TRACK_SINE_HZ))
    return taus


def one_fall(time_ns, wave, level, start, stop, what):
    found = [t for t in crossings(time_ns, wave, level, "fall") if start <= t <= stop]
    if len(found) != 1:
        raise WaveError(f"tracking: {what} falls {len(found)} times in {start:.0f}..{stop:.0f} ns")
    return float(found[0])


def fit_residual(time_ns, reference, wave, start, stop, delay):
    inside = (time_ns >= start) & (time_ns <= stop)
    if inside.sum() < 20:
        raise WaveError(f"tracking: too few points in {start:.3f}..{stop:.3f} ns")
    t = time_ns[inside]
    basis = np.column_stack([np.ones_like(t), t - t[0], np.interp(t - delay, time_ns, reference)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, wave[inside], rcond=None)
    residual = wave[inside] - basis @ coefficients
    return float(np.sum(residual ** 2)), float(coefficients[2])


def pole_from_delay(delay_ns, frequency_hz):
    """Time constant of the single pole whose phase delay at frequency_hz is delay_ns."""
    omega = 2 * np.pi * frequency_hz * 1e-9
    if not 0 < omega * delay_ns < np.pi / 2:
        raise WaveError(f"tracking: a delay of {delay_ns:.3f} ns fits no single pole")
    return float(np.tan(omega * delay_ns) / omega)


def delay_fit(time_ns, reference, wave, start, stop):
    """Delay of wave behind reference over start..stop, with free gain and a
    free straight line, ns."""
    grid = np.linspace(0.0, LAG_LIMIT_NS, 101)
    costs = [fit_residual(time_ns, reference, wave, start, stop, d)[0] for d in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise WaveError(f"tracking: no delay within 0..{LAG_LIMIT_NS} ns fits the hold node")
    low, high = grid[best - 1], grid[best + 1]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if fit_residual(time_ns, reference, wave, start, stop, left)[0] < \
                fit_residual(time_ns, reference, wave, start, stop, right)[0]:
            high = right
        else:
            low = left
    delay = 0.5 * (low + high)
    if fit_residual(time_ns, reference, wave, start, stop, delay)[1] <= 0:
        raise WaveError("tracking: the hold node does not follow the rail")
    return float(delay)


# -----------------------------------------------------------------------------
# Transfer curve
# -----------------------------------------------------------------------------

def hold_gain(chain_run):
    """Rail-to-hold gain of the chain run, a line through the middle three levels."""
    middle = slice(1, 4)
    return float(np.polyfit(chain_run["levels_v"][middle], chain_run["hold_v"][middle], 1)[0])


def chain_timing():
    """Event times of the chain run in ns: five levels, five reads."""
    level_at = [210.0 + 40.0 * j for j in range(CHAIN_CELLS)]
    read_at = [600.0 + 500.0 * j for j in range(CHAIN_CELLS)]
    return level_at, read_at


def chain(setup, range_select):
    """Rail levels captured in cells 0 to 4 and read through the CDS stage."""
    scale = full_scale_v(range_select)
    level_at, read_at = chain_timing()
    levels = [scale * x for x in LEVELS]
    stop = read_at[-1] + 500.0

    rail, previous = [(0.0, 0.0)], 0.0
    for t, level in zip(level_at, levels):
        rail += [(t, previous), (t + 1.0, level)]
        previous = level
    rail += [(450.0, previous), (451.0, 0.0)]
    rail_pwl = " ".join(f"{t:.1f}n {{vrail+{v:.6g}}}" for t, v in rail)

    lines = {
        "busy_a":    [(0, 1)],
        "discharge": [(0, 1), (100, 0), (500, 1)],
        "refbus":    [(0, 1), (100, 0), (500, 1)],
        "sink_en":   [(0, 0), (100, 1), (500, 0)],
        "precharge": [(0, 0), (100, 1), (200, 0)],
        "park":      [(0, 1), (600, 0)],
        "range_r2":  [(0, range_select)],
    }
    clamp = [(0, 1)]
    sample = [(0, 0)]
    for j in range(CHAIN_CELLS):
        t0 = read_at[j]
        lines[f"s{j}"] = [(0, 1), (100, 0), (level_at[j] + 10, 1), (level_at[j] + 30, 0),
                          (t0 + 200, 1), (t0 + 300, 0)]
        lines[f"mux{j}"] = [(0, 0), (t0, 1), (t0 + 500, 0)]
        clamp += [(t0, 1), (t0 + 100, 0)]
        sample += [(t0 + 250, 1), (t0 + 450, 0)]
    lines["clamp"] = clamp

    body = (FRONT_END + receivers(lines) + "\n" +
            f"vrail rail 0 pwl({rail_pwl})\n" +
            array_line({j: f"l_s{j}" for j in range(CHAIN_CELLS)},
                       {j: f"l_mux{j}" for j in range(CHAIN_CELLS)}) +
            "xcds col inn out l_clamp l_clamp_b avdd 0 cds_stage\n"
            "xota vcm inn out vbo avdd 0 ota\n"
            f"v_sample sample 0 {pwl(sample)}\n"
            f"v_sample_b sample_b 0 {pwl([(t, 1 - v) for t, v in sample])}\n"
            "xadcn out sample adc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "xadcp out sample_b adc dvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58\n"
            "cadc adc 0 2p\n" +
            spice.OPTIONS)
    holds = [f"v(xarray.xcell{j}.hold)" for j in range(CHAIN_CELLS)]
    vectors = ["v(out)", "v(sbus)", "v(vref)"] + holds
    waves = spice.run(setup.folder, "chain",
                      block_deck(setup, "chain", body, f"tran 0.1n {stop:.0f}n 0 5n", vectors),
                      vectors)
    time = waves["time"] * 1e9
    at = lambda name, t: float(np.interp(t, time, waves[name]))
    return {
        "levels_v": levels,
        "out_v":    [at("v(out)", t + 450.0) for t in read_at],
        "hold_v":   [at(h, read_at[0] - 10.0) for h in holds],
        "sbus_quiet_v": at("v(sbus)", level_at[0] - 2.0),
        "vref_v":   at("v(vref)", level_at[0] - 2.0),
    }
