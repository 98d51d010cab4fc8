# =============================================================================
# macro.py  Whole-macro transient and its figures
# =============================================================================

import subprocess
from pathlib import Path

import numpy as np

from . import spice
from .waves import WaveError, crossings

CHANNELS    = 16
CYCLE_NS    = 100.0
CYCLE0_NS   = 50.0         # rising clock edge that starts cycle 0
FIRE_CYCLE  = 3
READ_CYCLE  = 6
CELL_CYCLES = 5
STOP_NS     = 8700.0

STROBES = [f"v(xcore.s{k})" for k in range(CHANNELS)]
VECTORS = ["v(out)", "v(sample)", "v(busy)", "v(fire)", "v(vprobe)",
           "v(xcore.sbus)", "v(xcore.vref)", "v(xcore.col)", "i(vavdd)",
           "v(xcore.xarray.xcell15.hold)"] + STROBES


def cycle_ns(cycle):
    return CYCLE0_NS + CYCLE_NS * cycle


def read_ns(cell, phase=0):
    return cycle_ns(READ_CYCLE + CELL_CYCLES * cell + phase)


# -----------------------------------------------------------------------------
# Stimuli
# -----------------------------------------------------------------------------

def quiet():
    return "vrail rail 0 {vrail}"


def ring(amplitude_v, t0_ns, frequency_hz=100e6, decay_ns=10.0):
    # SIN with a delay holds VO until t0, then rings with decay 1/theta.
    return (f"vrail rail 0 sin({{vrail}} {amplitude_v:.6g} {frequency_hz:.6g} "
            f"{t0_ns:.6g}n {1e9 / decay_ns:.6g} 0)")


def step(amplitude_v, at_ns, edge_ns=1.0):
    return (f"vrail rail 0 pwl(0 {{vrail}} {at_ns:.6g}n {{vrail}} "
            f"{at_ns + edge_ns:.6g}n {{vrail+{amplitude_v:.6g}}})")


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def compile_sequencer(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "sequencer.vvp"
    sources = [spice.ROOT / "benches" / "sequencer_cosim.sv",
               spice.ROOT / "rtl" / "sequencer.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()}")
    return target


def deck(setup, source, range_select, name, adc_start, maxstep_ns=5.0):
    """adc_start is "avss" or "avdd", the ADC capacitor's level before the first read."""
    if adc_start not in ("avss", "avdd"):
        raise ValueError(f"ADC start level {adc_start!r} is neither avss nor avdd")
    adc_v = "0" if adc_start == "avss" else "{vdd}"
    tran = f"tran 0.1n {STOP_NS:.0f}n 0 {maxstep_ns}n\n"
    core = spice.ROOT / "spice" / "bucket_scope_core.spice"
    fixture = spice.ROOT / "benches" / "macro.spice"
    return (f"bucket-scope {name} run, whole macro, range {range_select + 1}, ADC from {adc_start}\n"
            f"{setup.includes()}"
            f".include {core}\n"
            f".param range={range_select}\n"
            f".include {fixture}\n"
            f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"sequencer.vvp\"]\n"
            f"{source}\n"
            f".ic v(adc)={adc_v}\n"
            f"{spice.OPTIONS}"
            f".control\n"
            f"set num_threads=1\n"
            f"{spice.wrdata_lines(name, setup.nodes(VECTORS), tran)}"
            f".endc\n"
            f".end\n")


def simulate(setup, source, range_select, name, adc_start):
    folder = setup.folder
    compile_sequencer(folder)
    return spice.run(folder, name, deck(setup, source, range_select, name, adc_start), VECTORS)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def one_edge(time_ns, wave, level, edge, start, stop, what):
    found = [t for t in crossings(time_ns, wave, level, edge) if start <= t <= stop]
    if len(found) != 1:
        raise WaveError(f"{what}: {len(found)} {edge} edges in {start:.0f}..{stop:.0f} ns")
    return float(found[0])


def measure(waves, vdd, dvdd):
    time = waves["time"] * 1e9
    at = lambda name, t: float(np.interp(t, time, waves[name]))

    # ADC sampling instants
    falls = [t for t in crossings(time, waves["v(sample)"], dvdd / 2, "fall")]
    if len(falls) != CHANNELS:
        raise WaveError(f"{len(falls)} SAMPLE falling edges, not {CHANNELS}")
    out_v = [at("v(out)", t) for t in falls]

    # Hold and opening instants
    capture = (cycle_ns(FIRE_CYCLE), cycle_ns(FIRE_CYCLE + 1))
    hold_ns, open_ns = [], []
    for k, name in enumerate(STROBES):
        hold = one_edge(time, waves[name], vdd / 2, "fall", *capture, f"S{k} hold")
        rises = [t for t in crossings(time, waves[name], vdd / 2, "rise")
                 if cycle_ns(1) <= t < hold]
        if not rises:
            raise WaveError(f"S{k} never opens before its hold edge")
        hold_ns.append(hold)
        open_ns.append(float(rises[-1]))

    # Levels before the capture
    before_fire = cycle_ns(FIRE_CYCLE) - 5.0
    sbus_quiet_v = at("v(xcore.sbus)", before_fire)
    vref_v = at("v(xcore.vref)", before_fire)
    # VREF from the last 20 ns of the cell reset, once the bias has started,
    # to the end of the capture cycle
    window = (time >= cycle_ns(1) - 20.0) & (time <= cycle_ns(FIRE_CYCLE + 1))
    vref = waves["v(xcore.vref)"][window]
    # VREF at the end of each re-sample cycle, against its settled level
    vref_resample_v = max(abs(at("v(xcore.vref)", read_ns(k, 3) - 1.0) - vref_v)
                          for k in range(CHANNELS))

    # Supply over the BUSY interval
    busy = crossings(time, waves["v(busy)"], dvdd / 2, "rise"), \
        crossings(time, waves["v(busy)"], dvdd / 2, "fall")
    if len(busy[0]) != 1 or len(busy[1]) != 1:
        raise WaveError("BUSY must rise and fall once")
    inside = (time >= busy[0][0]) & (time <= busy[1][0])
    supply = -waves["i(vavdd)"]
    grid = np.linspace(busy[0][0], busy[1][0], 200001)
    average_a = float(np.mean(np.interp(grid, time, supply)))

    # Column level at the end of each signal read
    col_signal_v = [at("v(xcore.col)", read_ns(k, 1) - 2.0) for k in range(CHANNELS)]

    # Last cell's hold node, unselected, from readout start to its own read
    cell_reset_v = at("v(xcore.xarray.xcell15.hold)", cycle_ns(1) - 2.0)
    hold15 = (at("v(xcore.xarray.xcell15.hold)", read_ns(0) - 2.0),
              at("v(xcore.xarray.xcell15.hold)", read_ns(CHANNELS - 1) - 2.0))

    return {
        "out_v":             out_v,
        "sample_ns":         [float(t) for t in falls],
        "hold_ns":           hold_ns,
        "open_ns":           open_ns,
        "sbus_quiet_v":      sbus_quiet_v,
        "vref_v":            vref_v,
        "vref_excursion_v":  float(vref.max() - vref.min()),
        "vref_resample_v":   vref_resample_v,
        "avdd_average_a":    average_a,
        "avdd_peak_a":       float(supply[inside].max()),
        "col_signal_v":      col_signal_v,
        "hold15_v":          hold15,
        "cell_reset_v":      cell_reset_v,
        "busy_ns":           (float(busy[0][0]), float(busy[1][0])),
    }
