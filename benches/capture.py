#!/usr/bin/env python3
# =============================================================================
# capture.py  Ring capture through the whole macro, reconstructed
# =============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucket_scope import blocks, macro, model, spice, timing        # noqa: E402
from bucket_scope import reconstruction as recon                    # noqa: E402
from bucket_scope.waves import WaveError                            # noqa: E402

STEP_FS      = 0.5      # rail step for the channel gains, of full scale
STEP_NS      = macro.cycle_ns(macro.FIRE_CYCLE) - 40.0


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", type=int, choices=(1, 2), default=1)
    args = parser.parse_args()
    range_select = args.range - 1
    setup = spice.Setup()

    # Block runs at this corner
    tau_ns = blocks.tracking(setup, range_select)
    chain = blocks.chain(setup, range_select)
    curve = recon.fit_cubic(chain["levels_v"], chain["out_v"])
    hold_gain = blocks.hold_gain(chain)

    # Quiet whole-macro run, the ADC starting from AVSS as after a calibration
    quiet = macro.measure(macro.simulate(setup, macro.quiet(), range_select, "quiet", "avss"),
                          setup.vdd, setup.dvdd)
    reset_dev_v = (quiet["vref_v"] - quiet["sbus_quiet_v"]) / hold_gain
    span_v = 2.4 * blocks.full_scale_v(range_select)

    # Stepped whole-macro run: each channel's gain on the curve, which takes in
    # the charge that opening cells draw from SBUS and the readout in place
    step_v = STEP_FS * blocks.full_scale_v(range_select)
    stepped = macro.measure(macro.simulate(setup, macro.step(step_v, STEP_NS), range_select, "step",
                                           "avss"),
                            setup.vdd, setup.dvdd)
    gain = recon.channel_gains(curve, quiet["out_v"], stepped["out_v"], step_v, span_v)

    # Ring whole-macro run, the ADC starting from the other rail
    amplitude = recon.ring_amplitude(recon.RING_FIRST_PEAK_V[args.range])
    t0_ns = quiet["hold_ns"][0] - recon.RING_LEAD_NS
    stimulus = recon.ring(amplitude, t0_ns)
    (t_peak, v_peak), (t_trough, v_trough) = recon.ring_extremes(amplitude, t0_ns)
    ringing = macro.measure(macro.simulate(setup, macro.ring(amplitude, t0_ns), range_select, "ring",
                                           "avdd"),
                            setup.vdd, setup.dvdd)

    # Reconstruction with the same figures
    figures = recon.Figures(curve=curve, quiet_out_v=quiet["out_v"], hold_ns=quiet["hold_ns"],
                            open_ns=quiet["open_ns"], tau_ns=tau_ns,
                            gain=gain, reset_dev_v=reset_dev_v, span_v=span_v,
                            source="extracted layout" if setup.defines("sample_array") else "schematic",
                            corner=setup.corner, range=args.range).check()
    samples = recon.reconstruct(figures, ringing["out_v"])
    error_mv = recon.rms_error_mv(samples, stimulus)

    # The model with the same figures and the same ring
    params = setup.folder / "model.par"
    model.write_params(figures, params, macro.cycle_ns(macro.FIRE_CYCLE), vrail=setup.vrail,
                       origin=f"capture bench, range {args.range}, corner {setup.corner}")
    model_out_v = model.run_ring(setup.folder / "model", params, args.range, amplitude, t0_ns,
                                 setup.vrail)
    model_error_mv = model.agreement_mv(figures, model_out_v, ringing["out_v"])

    (setup.folder / "figures.json").write_text(figures.to_json())
    (setup.folder / "record.txt").write_text(
        "".join(f"{k} {v:.6f}\n" for k, v in enumerate(ringing["out_v"])))
    table = ["channel  hold_ns   stimulus_mv  reconstructed_mv  error_mv"]
    for k, (t, value) in enumerate(samples):
        expected = stimulus(t)
        table.append(f"{k:7d}  {t:8.3f}  {1e3 * expected:11.2f}  {1e3 * value:16.2f}  "
                     f"{1e3 * (value - expected):8.2f}")
    (setup.folder / "samples.txt").write_text("\n".join(table) + "\n")

    # Figures
    figure("error_mv", error_mv)
    figure("model_error_mv", model_error_mv)
    figure("avdd_average_ma", 1e3 * ringing["avdd_average_a"])
    figure("avdd_peak_ma", 1e3 * ringing["avdd_peak_a"])
    figure("quiet_sbus_offset_mv", 1e3 * (quiet["sbus_quiet_v"] - quiet["vref_v"]))
    figure("vref_v", quiet["vref_v"])
    figure("vref_excursion_mv", 1e3 * quiet["vref_excursion_v"])
    figure("cell_reset_offset_mv", 1e3 * (quiet["cell_reset_v"] - quiet["vref_v"]))
    figure("vref_resample_mv", 1e3 * quiet["vref_resample_v"])
    figure("tau_track_ps", 1e3 * max(tau_ns))
    figure("hold_gain", hold_gain)
    for n, c in enumerate(curve):
        figure(f"curve_c{n}", c)
    figure("first_peak_mv", 1e3 * v_peak)
    figure("first_trough_mv", 1e3 * v_trough)
    figure("first_peak_channel", min(range(recon.CHANNELS), key=lambda k: abs(quiet["hold_ns"][k] - t_peak)))
    figure("first_trough_channel", min(range(recon.CHANNELS), key=lambda k: abs(quiet["hold_ns"][k] - t_trough)))
    figure("window_ns", timing.window_ns(quiet["hold_ns"]))
    # Channel 0 against the others, and the offsets along the array, without mismatch
    others = sum(gain[1:]) / (recon.CHANNELS - 1)
    figure("gain_00_dev_pct", 100 * abs(gain[0] / others - 1))
    slope = curve[1]
    mean_out = sum(quiet["out_v"]) / recon.CHANNELS
    offsets_mv = [1e3 * (q - mean_out) / slope for q in quiet["out_v"]]
    figure("offset_after_cds_mv", max(abs(x) for x in offsets_mv))
    for k, (t, value) in enumerate(samples):
        figure(f"tau_{k:02d}_ps", 1e3 * tau_ns[k])
        figure(f"offset_{k:02d}_mv", offsets_mv[k])
        figure(f"hold_{k:02d}_ns", t)
        figure(f"stimulus_{k:02d}_mv", 1e3 * stimulus(t))
        figure(f"sample_{k:02d}_mv", 1e3 * value)
        figure(f"gain_{k:02d}", gain[k])
        figure(f"model_out_{k:02d}_v", model_out_v[k])
        figure(f"out_{k:02d}_v", ringing["out_v"][k])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveError, recon.RecordError, model.ModelError) as error:
        print(f"capture failed: {error}", file=sys.stderr)
        sys.exit(1)
