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
    return (f"* {name}: block run\n"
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

def tracking(setup, range_select, step_v=0.05):
    """Time constant from a rail step to a tracking cell's hold node, ns."""
    step_at = 20.0
    lines = {
        "busy_a":    [(0, 1)],
        "sink_en":   [(0, 1)],
        "precharge": [(0, 1), (5, 0)],
        "discharge": [(0, 0)],
        "refbus":    [(0, 0)],
        "park":      [(0, 1)],
        "range_r2":  [(0, range_select)],
        "s0":        [(0, 1)],
        "s1":        [(0, 1)],
        "s2":        [(0, 1)],
    }
    body = (FRONT_END + receivers(lines) + "\n" +
            f"vrail rail 0 pwl(0 {{vrail}} {step_at}n {{vrail}} {step_at + 0.02}n {{vrail+{step_v}}})\n" +
            array_line({0: "l_s0", 1: "l_s1", 2: "l_s2"}, {}))
    vectors = ["v(xarray.xcell0.hold)", "v(sbus)"]
    waves = spice.run(setup.folder, "tracking",
                      block_deck(setup, "tracking", body, "tran 1p 40n 0 5p", vectors), vectors)
    return time_constant(waves["time"] * 1e9, waves["v(xarray.xcell0.hold)"], step_at + 0.01)


def time_constant(time_ns, wave, step_ns):
    """Single-pole time constant of a step response: time to 63.2 %, ns."""
    start = float(np.interp(step_ns - 1.0, time_ns, wave))
    final = float(wave[-1])
    if abs(final - start) < 1e-3:
        raise WaveError("tracking: the node did not follow the step")
    target = start + (1 - np.exp(-1)) * (final - start)
    edge = "rise" if final > start else "fall"
    found = [t for t in crossings(time_ns, wave, target, edge) if t > step_ns]
    if not found:
        raise WaveError("tracking: no 63 % crossing after the step")
    return float(found[0] - step_ns)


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
            "xota vcm inn out vbn avdd 0 ota\n"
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
