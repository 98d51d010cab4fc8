#!/usr/bin/env python3
# =============================================================================
# mismatch.py  Channel offsets and gain spread in one mismatch sample
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucket_scope import blocks, macro, spice                       # noqa: E402
from bucket_scope.reconstruction import RecordError, fit_cubic      # noqa: E402
from bucket_scope.waves import WaveError, span_pct, worst_from_mean # noqa: E402

STEP_V  = 0.200
STEP_NS = macro.cycle_ns(macro.FIRE_CYCLE) - 40.0


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    setup = spice.Setup()

    # Gains of this sample
    chain = blocks.chain(setup, 0)
    out_gain = fit_cubic(chain["levels_v"], chain["out_v"])[1]
    hold_gain = blocks.hold_gain(chain)

    # Quiet and stepped captures
    quiet = macro.measure(macro.simulate(setup, macro.quiet(), 0, "quiet", "avss"), setup.vdd, setup.dvdd)
    stepped = macro.measure(macro.simulate(setup, macro.step(STEP_V, STEP_NS), 0, "step", "avss"),
                            setup.vdd, setup.dvdd)

    after_mv = 1e3 * worst_from_mean(quiet["out_v"]) / out_gain
    before_mv = 1e3 * worst_from_mean(quiet["col_signal_v"]) / hold_gain
    gains = [(s - q) / STEP_V for s, q in zip(stepped["out_v"], quiet["out_v"])]

    figure("offset_after_cds_mv", after_mv)
    figure("offset_before_cds_mv", before_mv)
    figure("gain_spread_pct", span_pct(gains))
    figure("out_gain", out_gain)
    figure("hold_gain", hold_gain)
    mean_out = float(np.mean(quiet["out_v"]))
    for k in range(macro.CHANNELS):
        figure(f"offset_{k:02d}_mv", 1e3 * (quiet["out_v"][k] - mean_out) / out_gain)
        figure(f"gain_{k:02d}", gains[k])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveError, RecordError) as error:
        print(f"mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)
