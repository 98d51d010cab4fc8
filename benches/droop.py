#!/usr/bin/env python3
# =============================================================================
# droop.py  Last cell's hold droop over the readout, both ranges
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucket_scope import blocks, macro, spice                       # noqa: E402
from bucket_scope.waves import WaveError, droop_mv                  # noqa: E402

STEP_NS = macro.cycle_ns(macro.FIRE_CYCLE) - 40.0


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    setup = spice.Setup()
    worst = 0.0
    for range_select in (0, 1):
        scale = blocks.full_scale_v(range_select)
        chain = blocks.chain(setup, range_select)
        hold_gain = blocks.hold_gain(chain)
        run = macro.measure(macro.simulate(setup, macro.step(scale, STEP_NS), range_select,
                                           f"full_scale_r{range_select + 1}", "avss"),
                            setup.vdd, setup.dvdd)
        droop = droop_mv(run["hold15_v"], hold_gain)
        worst = max(worst, droop)
        figure(f"droop_r{range_select + 1}_mv", droop)
        figure(f"hold_start_r{range_select + 1}_v", run["hold15_v"][0])
        figure(f"hold_end_r{range_select + 1}_v", run["hold15_v"][1])
        figure(f"hold_gain_r{range_select + 1}", hold_gain)
    figure("last_cell_mv", worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveError) as error:
        print(f"droop failed: {error}", file=sys.stderr)
        sys.exit(1)
