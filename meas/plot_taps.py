#!/usr/bin/env python3
"""zebsel taps plot"""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

# Put the project root on the path because this file runs as a script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.taps_post import TapsError, at, find_conversions, load  # noqa: E402
from meas.waveform import WaveformError, positive_supply  # noqa: E402

PHASES = ("sample", "cstrobeb", "connect", "fstrobeb")
COLORS = ("tab:blue", "tab:orange", "tab:green")


def analog_supply(text, record):
    """Phase threshold supply from --vdd, then SIGNOFF_VDD, then the top of sample."""
    if text is None:
        text = os.environ.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        return float(record["sample"].max())
    return positive_supply(text, "the analog supply")


def draw(record, conversions, avdd, output):
    time = record["time"] * 1e9
    figure, (signals, phases) = plt.subplots(
        2, 1, sharex=True, figsize=(9, 6), dpi=100, gridspec_kw={"height_ratios": [4, 1]}
    )

    # plot vh and the fine inputs
    signals.plot(time, record["vh"], color="black", linewidth=1.0, label="vh")
    for fine, color in enumerate(COLORS, 1):
        signals.plot(time, record[f"fin{fine}"], color=color, linewidth=0.9, label=f"fin{fine}")

    # mark each selected tap at its final value
    for conversion in conversions:
        for fine, color in enumerate(COLORS, 1):
            tap = at(record, f"t{conversion.selected_tap(fine)}", conversion.end)
            start, end = conversion.hold * 1e9, conversion.end * 1e9
            signals.hlines(tap, start, end, colors=color, linestyles="--", linewidth=0.8)
    handles, labels = signals.get_legend_handles_labels()
    handles.append(Line2D([], [], color="grey", linestyle="--", linewidth=0.8))
    labels.append("selected tap")
    signals.legend(handles, labels, loc="upper left", fontsize=8, ncol=5)
    signals.set_ylabel("voltage (V)")
    signals.grid(alpha=0.3)

    # stack the phases in the thin panel
    for row, name in enumerate(PHASES):
        phases.plot(time, row + 0.8 * record[name] / avdd, linewidth=0.8, color="dimgrey")
    phases.set_yticks([row + 0.4 for row in range(len(PHASES))], PHASES, fontsize=8)
    phases.set_ylim(-0.2, len(PHASES))
    phases.set_xlabel("time (ns)")

    # show the conversions only
    period = conversions[1].hold - conversions[0].hold
    signals.set_xlim((conversions[0].hold - 0.5 * period) * 1e9, (conversions[-1].end + 0.2 * period) * 1e9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Plot the fine inputs of the zebsel taps bench against their selected taps"
    )
    parser.add_argument("path", help="taps record written by the taps bench")
    parser.add_argument("--output", help="PNG to write (default the record's name with .png)")
    parser.add_argument(
        "--vdd", help="analog supply for the phase thresholds (default $SIGNOFF_VDD, else the top of sample)"
    )
    options = parser.parse_args(argv)
    path = Path(options.path)
    output = Path(options.output) if options.output else path.with_suffix(".png")

    try:
        record, rows = load(path)
        avdd = analog_supply(options.vdd, record)
        conversions, _ = find_conversions(record, avdd)
        if len(conversions) < 2:
            raise TapsError(f"{path} holds {len(conversions)} complete conversions, at least 2 are needed to plot")
    except (TapsError, WaveformError) as error:
        print(f"plot_taps: error: {error}", file=sys.stderr)
        return 1

    print(f"plot_taps: {path} has {rows} rows and {len(conversions)} complete conversions", flush=True)
    draw(record, conversions, avdd, output)
    print(f"plot_taps: wrote {output} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
