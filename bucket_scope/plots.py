# =============================================================================
# plots.py  Datasheet plots from the committed records
# =============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402

from bucket_scope import records as recs                            # noqa: E402
from bucket_scope.reconstruction import CHANNELS, RecordError, transfer  # noqa: E402

SIZE_IN        = (6.0, 4.0)
DPI            = 100
FULL_SCALE_V   = {1: 0.25, 2: 0.5}
COLOURS        = {1: "tab:blue", 2: "tab:orange"}
LOG_TICKS      = [1, 2, 5, 10, 20, 50, 100]
CORNER_STYLE   = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FILES          = {"samples": "capture_samples.png", "curves": "transfer_curves.png",
                  "mismatch": "mismatch_offsets.png"}

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                     "lines.linewidth": 1.0, "lines.markersize": 3.5})


def select(items, **keys):
    return [item for item in items if all(item[key] == value for key, value in keys.items())]


def save(figure, path, bottom=None):
    figure.tight_layout()
    if bottom:
        figure.subplots_adjust(bottom=bottom)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# -----------------------------------------------------------------------------
# Reconstructed samples against the ring
# -----------------------------------------------------------------------------

def plot_samples(records, path):
    corners = [corner for corner in records.corners if select(records.samples, corner=corner)]
    if not corners:
        raise RecordError("the sample record holds no corner")
    figure, axes = plt.subplots(1, len(corners), figsize=SIZE_IN, sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for range_number in recs.RANGES:
            samples = select(records.samples, corner=corner, range=range_number)
            if not samples:
                continue
            start = samples[0]["hold_ns"]
            times = [sample["hold_ns"] - start for sample in samples]
            axis.plot(times, [sample["stimulus_mv"] for sample in samples],
                      color=COLOURS[range_number], alpha=0.6,
                      label=f"range {range_number} ring")
            axis.plot(times, [sample["reconstructed_mv"] for sample in samples], "o",
                      color=COLOURS[range_number], mfc="none",
                      label=f"range {range_number} reconstructed")
        axis.set_title(corner)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("rail deviation (mV)")
    figure.supxlabel("time from the first hold edge (ns)", fontsize=8, y=0.12)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, frameon=False,
                  bbox_to_anchor=(0.5, 0.0))
    figure.suptitle(f"Reconstructed samples, capture benches, {records.run['drawn']}", fontsize=9)
    save(figure, path, bottom=0.22)


# -----------------------------------------------------------------------------
# Transfer curves
# -----------------------------------------------------------------------------

def plot_curves(records, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    for axis, range_number in zip(axes, recs.RANGES):
        curves = select(records.curves, range=range_number)
        if not curves:
            raise RecordError(f"the curve record holds no range {range_number}")
        full_scale = FULL_SCALE_V[range_number]
        steps = [full_scale * (n / 50 - 1) for n in range(101)]
        for curve in curves:
            corner = curve["corner"]
            coefficients = [curve[key] for key in ("c0", "c1", "c2", "c3")]
            axis.plot([1e3 * y for y in steps], [transfer(coefficients, y) for y in steps],
                      CORNER_STYLE.get(corner, "-."), color=COLOURS[range_number], label=corner)
        axis.set_title(f"range {range_number}")
        axis.set_xlabel("rail deviation (mV)")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left")
    axes[0].set_ylabel("OUT (V)")
    figure.suptitle(f"Transfer curves, capture benches, {records.run['drawn']}", fontsize=9)
    save(figure, path)


# -----------------------------------------------------------------------------
# Mismatch offsets
# -----------------------------------------------------------------------------

def plot_mismatch(records, path):
    if not records.mismatch:
        raise RecordError("the mismatch record holds no sample")
    grouped = recs.by_corner(records.mismatch)
    figure, (channels, samples) = plt.subplots(1, 2, figsize=SIZE_IN,
                                               gridspec_kw={"width_ratios": [3, 2]})
    for corner, items in grouped.items():
        colour = CORNER_COLOURS.get(corner, "tab:gray")
        for n, item in enumerate(items):
            offsets = select(records.mismatch_channels, corner=corner, sample=item["sample"])
            if len(offsets) != CHANNELS:
                raise RecordError(f"{corner} sample {item['sample']}: {len(offsets)} channel "
                                  f"offsets, not {CHANNELS}")
            channels.plot([offset["channel"] for offset in offsets],
                          [offset["offset_mv"] for offset in offsets], "o", mfc="none",
                          color=colour, alpha=0.6, label=corner if n == 0 else None)
        numbers = [item["sample"] for item in items]
        samples.semilogy(numbers, [item["offset_before_cds_mv"] for item in items], "s",
                         color=colour, mfc="none")
        samples.semilogy(numbers, [item["offset_after_cds_mv"] for item in items], "o",
                         color=colour)
    channels.axhline(0, color="black", linewidth=0.5)
    channels.set_xlabel("channel")
    channels.set_ylabel("offset after CDS from the array mean (mV)")
    channels.set_xticks(range(0, 16, 3))
    channels.grid(alpha=0.3)
    channels.legend(loc="lower center", ncol=len(grouped))

    samples.set_yticks(LOG_TICKS, [f"{tick:g}" for tick in LOG_TICKS])
    samples.set_yticks([], minor=True)
    samples.set_xlabel("sample")
    samples.set_ylabel("worst offset before (squares) and after CDS (mV)")
    samples.grid(alpha=0.3, which="both")
    counts = {len(items) for items in grouped.values()}
    each = f"{counts.pop()} mismatch samples at each of" if len(counts) == 1 else \
        "mismatch samples at"
    figure.suptitle(f"Channel offsets at the rail, {each} {recs.corner_list(list(grouped))},\n"
                    f"{records.run['drawn']}", fontsize=9)
    save(figure, path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def write_all(records, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plot_samples(records, folder / FILES["samples"])
    plot_curves(records, folder / FILES["curves"])
    plot_mismatch(records, folder / FILES["mismatch"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m bucket_scope.plots RECORDS_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        write_all(recs.load(argv[0]), argv[1])
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
