#!/usr/bin/env python3
"""zebsel track-and-hold edge plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Put the project root on the path because this file runs as a script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.waveform import WaveformError, crossings, read_table  # noqa: E402

COLUMNS = ("time", "v(vh)", "v(vin)", "v(vin_src)", "v(sample)", "v(sampleb)")
STYLES = ("-", "--", ":", "-.")
BEFORE = 0.3e-9
AFTER = 0.8e-9


def load(path):
    names, table = read_table(path, len(COLUMNS))
    if tuple(names) != COLUMNS:
        raise WaveformError(f"{path} names {' '.join(names)}, expected {' '.join(COLUMNS)}")
    return {name: table[:, index] for index, name in enumerate(names)}


def hold_edges(record):
    """Sample falls at the end of the up step (second phase) and of the down step (third phase)."""
    avdd = float(record["v(sample)"][: len(record["time"]) // 10].max())
    falls = crossings(record["time"], record["v(sample)"], 0.5 * avdd, "fall")
    if len(falls) < 3:
        raise WaveformError(f"sample falls {len(falls)} times, 3 expected")
    return avdd, falls[1], falls[2]


def draw(records, output, title):
    figure, axes = plt.subplots(3, 2, sharex="col", figsize=(10, 7.5), dpi=100, gridspec_kw={"height_ratios": [2, 2, 1.2]})
    for (label, record), style in zip(records, STYLES):
        avdd, hold_up, hold_down = hold_edges(record)
        for column, (hold, final, name) in enumerate(((hold_up, 1.0, "up step"), (hold_down, 0.2, "down step"))):
            time = record["time"]
            window = (time > hold - BEFORE) & (time < hold + AFTER)
            shown = (time[window] - hold) * 1e9

            # vh and vin near the final input
            axes[0, column].plot(shown, record["v(vh)"][window], color="black", linestyle=style, label=f"vh, {label}")
            axes[0, column].plot(shown, record["v(vin)"][window], color="tab:blue", linestyle=style, linewidth=0.8, label=f"vin, {label}")
            axes[0, column].set_ylim(final - 0.04, final + 0.02)
            axes[0, column].set_title(f"{name} to {final:.1f} V", fontsize=10)

            # error of vh against the final input
            error = (record["v(vh)"][window] - record["v(vin_src)"][window]) * 1e3
            axes[1, column].plot(shown, error, color="black", linestyle=style, label=label)
            axes[1, column].set_ylim(-40, 10)

            # sample edges and the bench's thresholds
            axes[2, column].plot(shown, record["v(sample)"][window], color="tab:red", linestyle=style, label=f"sample, {label}")
            axes[2, column].plot(shown, record["v(sampleb)"][window], color="tab:green", linestyle=style, label=f"sampleb, {label}")
            for fraction in (0.99, 0.9):
                level = fraction * avdd
                ends = crossings(time, record["v(sample)"], level, "fall")
                end = ends[1 + column]
                for row in range(3):
                    axes[row, column].axvline((end - hold) * 1e9, color="grey", linestyle=style, linewidth=0.6)

    # label the panels
    axes[0, 0].set_ylabel("voltage (V)")
    axes[1, 0].set_ylabel("vh - input (mV)")
    axes[2, 0].set_ylabel("phase (V)")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    for column in range(2):
        axes[2, column].set_xlabel("time from sample at 50% (ns); grey lines at 99% and 90%")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot vh, vin and the sample edges of the zebsel track bench")
    parser.add_argument("records", nargs="+", help="LABEL=PATH of a track.dat written by the track bench")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--title", default="track bench", help="figure title")
    options = parser.parse_args(argv)

    records = []
    try:
        for item in options.records:
            label, separator, path = item.partition("=")
            if not separator:
                raise WaveformError(f"{item} is not LABEL=PATH")
            record = load(path)
            print(f"plot_track: {path} has {len(record['time'])} rows", flush=True)
            records.append((label, record))
        draw(records, options.output, options.title)
    except WaveformError as error:
        print(f"plot_track: error: {error}", file=sys.stderr)
        return 1

    print(f"plot_track: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
