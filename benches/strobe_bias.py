#!/usr/bin/env python3
# =============================================================================
# strobe_bias.py  Hold instants at the model's IBIAS bounds
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucket_scope import model, spice, timing                     # noqa: E402
from bucket_scope import reconstruction as recon                  # noqa: E402
from bucket_scope.waves import WaveError                          # noqa: E402

FIXTURE = spice.ROOT / "benches" / "strobe_fixture.inc"
STOP_NS = 16.0
STROBES = [f"v(s{k})" for k in range(timing.CHANNELS)]
VECTORS = ["v(fire)"] + STROBES


def figure(name, value):
    print(f"{name} = {value:.6g}")


def holds(setup, name, ibias_a):
    """Hold instants after FIRE with IBIAS at ibias_a, ns."""
    deck = (f"bucket-scope {name} run, IBIAS {1e6 * ibias_a:.4g} uA\n"
            f"{setup.includes()}"
            f".include {FIXTURE}\n"
            f".control\n"
            f"set num_threads=1\n"
            f"alter ibias dc={ibias_a:.6g}\n"
            f"{spice.wrdata_lines(name, VECTORS, f'tran 5p {STOP_NS:g}n 0 0.5n' + chr(10))}"
            f".endc\n"
            f".end\n")
    waves = spice.run(setup.folder, name, deck, VECTORS)
    time_ns = waves["time"] * 1e9
    return timing.hold_after_fire(time_ns, waves["v(fire)"], [waves[s] for s in STROBES],
                                  setup.vdd / 2)


def main():
    setup = spice.Setup()
    low_a, high_a = model.ibias_bounds()
    nominal_a = 0.5 * (low_a + high_a)

    # Reconstruction takes the nominal instants, while the chip holds at its own
    reference = holds(setup, "nominal", nominal_a)
    ring = recon.ring(recon.ring_amplitude(recon.RING_FIRST_PEAK_V[1]),
                      reference[0] - recon.RING_LEAD_NS)

    figure("ibias_low_ua", 1e6 * low_a)
    figure("ibias_high_ua", 1e6 * high_a)
    figure("window_ns", timing.window_ns(reference))
    for bound, ibias_a in (("low", low_a), ("high", high_a)):
        hold = holds(setup, bound, ibias_a)
        figure(f"window_{bound}_ns", timing.window_ns(hold))
        figure(f"shift_{bound}_ps", timing.largest_shift_ps(hold, reference))
        figure(f"last_shift_{bound}_ps", 1e3 * (hold[-1] - reference[-1]))
        figure(f"ring_error_{bound}_mv", timing.ring_error_mv(hold, reference, ring))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveError, model.ModelError, OSError) as error:
        print(f"strobe_bias failed: {error}", file=sys.stderr)
        sys.exit(1)
