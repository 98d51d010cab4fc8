#!/usr/bin/env python3
# =============================================================================
# model_records.py  Rail sweep and ring series on the model
# =============================================================================

import argparse
import math
import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucket_scope import macro, model                               # noqa: E402
from bucket_scope import reconstruction as recon                    # noqa: E402

CASES    = {1: "tests/cases/model_tt_r1.txt", 2: "tests/cases/model_tt_r2.txt"}
FIRE_NS  = macro.cycle_ns(macro.FIRE_CYCLE)
LEVELS   = 41
RINGS    = 200
SEED     = 20261222
DECAY_NS = 10.0
LEAD_NS  = 5.0          # latest ring start ahead of the first opening


def full_scale_v(range_number):
    return 0.25 * range_number


def damped(amplitude_v, t0_ns, phase_rad):
    omega = 2 * math.pi * 0.1

    def stimulus(t_ns):
        if t_ns < t0_ns:
            return 0.0
        age = t_ns - t0_ns
        return amplitude_v * math.exp(-age / DECAY_NS) * math.sin(omega * age + phase_rad)

    return stimulus


# -----------------------------------------------------------------------------
# Rail sweep
# -----------------------------------------------------------------------------

def sweep(program, path, range_number):
    figures, vrail = model.read_params(path, FIRE_NS)
    quiet = recon.transfer(figures.curve, 0.0)
    rows, points, worst_forward = [], ([], []), 0.0
    for level in np.linspace(-full_scale_v(range_number), full_scale_v(range_number), LEVELS):
        level = float(level)
        out = model.simulate_ring(program, path, range_number, 0.0, 0.0, vrail, offset_v=level)
        expected = recon.forward(figures, lambda t_ns: level)
        worst_forward = max(worst_forward, max(abs(a - b) for a, b in zip(out, expected)))

        referred = [out[k] - figures.quiet_out_v[k] + quiet for k in range(recon.CHANNELS)]
        off_curve = [referred[k] - recon.transfer(figures.curve, figures.gain[k] * level)
                     for k in range(recon.CHANNELS)]
        for k in range(recon.CHANNELS):
            points[0].append(figures.gain[k] * level)
            points[1].append(referred[k])
        rows.append((level, recon.transfer(figures.curve, level), float(np.mean(referred)),
                     max(off_curve, key=abs)))
    return figures, rows, recon.fit_cubic(*points), worst_forward


def sweep_section(number, range_number, path, result):
    figures, rows, fitted, worst_forward = result
    left = max(math.exp(-(hold - opening) / tau) for opening, hold, tau
               in zip(figures.open_ns, figures.hold_ns, figures.tau_ns))
    furthest = max(abs(row[3]) for row in rows)
    lines = [f"### {number} Range {range_number}", "",
             f"The rail was held at each of {LEVELS} levels from {-1e3 * full_scale_v(range_number):.0f} "
             f"to +{1e3 * full_scale_v(range_number):.0f} mV around vrail through a whole capture, "
             f"with the parameters of {path}. OUT referred is the mean over the channels of "
             f"OUT less each channel's quiet level, plus c0. The last column is the channel "
             f"furthest from the curve at its own gain. Each cell still holds at most "
             f"{left:.2e} of its distance from the reset level at its hold instant, which "
             f"accounts for the {1e3 * furthest:.3f} mV at most between OUT and the curve.", "",
             "| deviation (mV) | curve (V) | OUT referred (V) | furthest channel (mV) |",
             "|---:|---:|---:|---:|"]
    for level, curve, referred, off in rows:
        lines.append(f"| {1e3 * level:+.1f} | {curve:.6f} | {referred:.6f} | {1e3 * off:+.4f} |")
    lines += ["", "The cubic fitted to OUT referred against the deviation at each channel's "
              "gain is compared with the curve of the file in the following table.", "",
              "| coefficient | file | fitted | difference |", "|---|---:|---:|---:|"]
    for n, (given, got) in enumerate(zip(figures.curve, fitted)):
        lines.append(f"| c{n} | {given:.6g} | {got:.6g} | {got - given:+.2e} |")
    lines += ["", f"The largest difference between the model's OUT and the reference equation "
              f"of the reconstruction code, over every level and channel, is "
              f"{1e6 * worst_forward:.2f} uV.", ""]
    return lines


# -----------------------------------------------------------------------------
# Ring series
# -----------------------------------------------------------------------------

def rings(program, path, range_number, generator):
    figures, vrail = model.read_params(path, FIRE_NS)
    first_open = figures.open_ns[0]
    runs, worst_forward = [], 0.0
    for _ in range(RINGS):
        amplitude = float(generator.uniform(0.1, 1.0)) * full_scale_v(range_number)
        t0_ns = float(generator.uniform(first_open - LEAD_NS, first_open))
        phase = float(generator.uniform(0.0, 2 * math.pi))
        stimulus = damped(amplitude, t0_ns, phase)

        out = model.simulate_ring(program, path, range_number, amplitude, t0_ns, vrail,
                                  phase_rad=phase)
        expected = recon.forward(figures, stimulus)
        worst_forward = max(worst_forward, max(abs(a - b) for a, b in zip(out, expected)))
        errors = [value - stimulus(t) for t, value in recon.reconstruct(figures, out)]
        runs.append((amplitude, t0_ns, phase, errors))
    return runs, worst_forward


def rings_section(number, range_number, path, result):
    runs, worst_forward = result
    errors = np.array([run[3] for run in runs]) * 1e3
    per_ring = np.sqrt(np.mean(errors ** 2, axis=1))
    worst = int(np.argmax(per_ring))
    amplitude, t0_ns, phase, _ = runs[worst]
    full_scale = full_scale_v(range_number)
    lines = [f"### {number} Range {range_number}", "",
             f"{RINGS} rings were drawn with the parameters of {path}, each with its amplitude "
             f"uniform from 10 to 100 % of {1e3 * full_scale:.0f} mV, its start uniform over the "
             f"{LEAD_NS:.0f} ns before the first cell opens, and its phase uniform over a turn. "
             f"The reconstruction errors are given in the following table.", "",
             "| figure | mV |", "|---|---:|",
             f"| mean error over every sample | {errors.mean():+.4f} |",
             f"| rms error over every sample | {math.sqrt(np.mean(errors ** 2)):.4f} |",
             f"| median of the rms of each ring | {np.median(per_ring):.4f} |",
             f"| 90th percentile of the rms of each ring | {np.percentile(per_ring, 90):.4f} |",
             f"| worst rms of a ring | {per_ring[worst]:.4f} |",
             f"| worst sample | {np.abs(errors).max():.4f} |", "",
             f"The worst ring had an amplitude of {1e3 * amplitude:.1f} mV, started at "
             f"{t0_ns:.3f} ns with a phase of {phase:.3f} rad. The largest difference between "
             f"the model's OUT and the reference equation over every ring and channel is "
             f"{1e6 * worst_forward:.2f} uV.", ""]
    return lines


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def cpu_s():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?", default="doc/model_records.md")
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent

    with tempfile.TemporaryDirectory() as folder:
        program = model.compile_bench(folder, "model_ring", root)
        started = cpu_s()
        swept = {r: sweep(program, root / path, r) for r, path in CASES.items()}
        sweep_s = cpu_s() - started
        generator = np.random.default_rng(SEED)
        started = cpu_s()
        series = {r: rings(program, root / path, r, generator) for r, path in CASES.items()}
        rings_s = cpu_s() - started

    lines = ["# Model records", "",
             "Generated by `make model-records` (benches/model_records.py) on the real-number "
             "model in Icarus; do not edit. Every figure below comes from the model alone, with "
             "the parameter files of tests/cases, which hold the figures of the capture and "
             "capture_r2 benches at tt (sampler array extracted, other blocks schematic), "
             "channel gains included.", "",
             "## 1. Transfer curve", "",
             "A slow rail sweep must give back the curve of the parameter file, apart from the "
             "part of the reset level that each cell keeps at its hold instant.", ""]
    for n, (r, path) in enumerate(CASES.items(), 1):
        lines += sweep_section(f"1.{n}", r, path, swept[r])
    lines += ["## 2. Reconstruction residual", "",
              "Rings captured by the model and reconstructed with the same figures show what "
              "the reconstruction leaves of the equation itself, where the tracking pole is "
              "undone from a three-point slope and the reset level is not undone. The draws "
              f"use the fixed seed {SEED}.", ""]
    for n, (r, path) in enumerate(CASES.items(), 1):
        lines += rings_section(f"2.{n}", r, path, series[r])
    lines += [f"The sweeps took {sweep_s:.0f} s of CPU time and the ring series {rings_s:.0f} s.", ""]

    Path(args.record).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, recon.RecordError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
