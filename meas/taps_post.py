#!/usr/bin/env python3
"""zebsel taps post-processing"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Put the project root on the path because signoff runs this file as a script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.linearity import LSB_V, RANGE_LOW_V, ideal_codes  # noqa: E402
from meas.waveform import (  # noqa: E402
    WaveformError,
    crossings,
    figure_line,
    pair_codes,
    read_codes,
    read_table,
    supply,
    value_at,
)

TAPS = 15

# vh is read this long after the hold instant, once the switch and its dummy have both
# moved, as the start of its change up to the fine strobe
HOLD_SETTLE = 0.5e-9
COLUMNS = (
    "time", "vin", "vh", "sample", "cstrobeb", "fstrobeb", "connect",
    "fin1", "fin2", "fin3", "pf1", "pf2", "pf3", "pc1", "pc2", "pc3", "gain_out",
    "dout3", "dout2", "dout1", "dout0", "drdy",
    *(f"t{k}" for k in range(1, TAPS + 1)),
    "c0b", "c1b", "c2b",
    *(f"{output}{k}" for k in (1, 2, 3) for output in ("fset", "freset")),
)
COARSE_TAPS = (4, 8, 12)
MIN_CONVERSIONS = 25

# The final tap value is read this long before the next sample phase crosses mid-rail,
# because the phase edges start to disturb the ladder just before it.
SETTLED_BEFORE = 0.5e-9

# inputs this close above a coarse tap are the ones whose vh change is compared
# between previous quarters, because that change depends on the place in the quarter
NEAR_COARSE_TAP = 0.01

# A code one low is counted apart for an input at most this far above its transition,
# where the converter's transfer allows it. The bench sets its inputs to the microvolt,
# so the window is widened by that much against rounding.
LOW_CODE_WINDOW = 3e-3 + 1e-6


class TapsError(Exception):
    pass


@dataclass
class Conversion:
    hold: float
    coarse: float
    fine: float
    end: float
    held: float
    quarter: int
    selected: int
    previous: int | None = None
    code: int | None = None

    @property
    def ideal(self):
        return int(ideal_codes([self.held])[0])

    @property
    def settled(self):
        return self.end - SETTLED_BEFORE

    @property
    def near_coarse_tap(self):
        return self.held - (RANGE_LOW_V + 4 * LSB_V * self.quarter) < NEAR_COARSE_TAP

    def selected_tap(self, fine):
        return 4 * self.selected + fine

    @property
    def low_at_transition(self):
        """Read one code low with the input just above the transition into its ideal code."""
        above = self.held - (RANGE_LOW_V + LSB_V * self.ideal)
        return self.code == self.ideal - 1 and above <= LOW_CODE_WINDOW


def load(path):
    """Columns of taps.dat by their name in COLUMNS, whatever the deck called the vectors."""
    _, table = read_table(path, len(COLUMNS))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}, table.shape[0]


def edges(record, name, level, edge, supply_name):
    found = crossings(record["time"], record[name], level, edge)
    if found.size == 0:
        verb = "rises" if edge == "rise" else "falls"
        raise TapsError(f"{name} never {verb} through {level:g} V (half of {supply_name})")
    return found


def find_conversions(record, avdd):
    """Complete conversions in order, and the number of holds cut off by the end of the record."""
    level = 0.5 * avdd
    holds = edges(record, "sample", level, "fall", "SIGNOFF_VDD")
    # The next sample phase ends the conversion, because the fine taps stay
    # connected until it begins.
    events = (
        edges(record, "cstrobeb", level, "fall", "SIGNOFF_VDD"),
        edges(record, "fstrobeb", level, "fall", "SIGNOFF_VDD"),
        edges(record, "sample", level, "rise", "SIGNOFF_VDD"),
    )

    # take the first edge of each phase after every hold
    found = []
    for index, hold in enumerate(holds):
        instants = []
        for times in events:
            later = times[times > hold]
            if later.size == 0:
                break
            instants.append(float(later[0]))
        if len(instants) < len(events):
            break

        # The phases must come in the order coarse strobe, fine strobe, end of C, all before the
        # next hold, because a missing edge would otherwise borrow the next conversion's edge.
        limit = holds[index + 1] if index + 1 < holds.size else np.inf
        if not instants[0] < instants[1] < instants[2] < limit:
            raise TapsError(
                f"the conversion held at {hold * 1e9:.3f} ns does not see cstrobeb fall, fstrobeb fall "
                f"and sample rise in that order before the next hold"
            )
        found.append((float(hold), *instants))

    # Describe each conversion by the input at its hold instant, as the ramp does.
    # vh itself is still in the switch's charge transient at that instant.
    conversions = []
    for hold, coarse, fine, end in found:
        held = float(value_at(record["time"], record["vin"], hold)[0])
        quarter = int(ideal_codes([held])[0]) // 4
        selected = latched_quarter(record, fine, avdd)
        previous = conversions[-1].quarter if conversions else None
        conversions.append(Conversion(hold, coarse, fine, end, held, quarter, selected, previous))
    return conversions, holds.size - len(found)


def latched_quarter(record, instant, avdd):
    """Quarter that the coarse latches select at an instant, from their qb outputs (low is c = 1)."""
    c0, c1, c2 = (at(record, f"c{k}b", instant) < 0.5 * avdd for k in range(3))
    if c1:
        return 3 if c2 else 2
    return 1 if c0 else 0


def at(record, name, instant):
    return float(value_at(record["time"], record[name], instant)[0])


def tap_errors(record, conversions):
    """Fine input at the fine strobe minus its selected tap just before sampling begins, one row a conversion."""
    errors = np.empty((len(conversions), 3))
    for row, conversion in enumerate(conversions):
        for fine in (1, 2, 3):
            tap = at(record, f"t{conversion.selected_tap(fine)}", conversion.settled)
            errors[row, fine - 1] = at(record, f"fin{fine}", conversion.fine) - tap
    return errors


def preamp_gain(record, conversions, gain_input):
    """Static gain of the spare preamp, averaged over the conversions."""
    inside = (record["time"] >= conversions[0].hold) & (record["time"] <= conversions[-1].end)
    time, output = record["time"][inside], record["gain_out"][inside]
    if time.size < 2 or not time[-1] > time[0]:
        raise TapsError("the record holds too few points during the conversions to average gain_out")
    gain = float(np.trapezoid(output, time) / (time[-1] - time[0])) / gain_input
    if not gain > 0:
        raise TapsError(
            f"gain_out / gain-input is {gain:.4g}, so the spare preamp does not amplify with the sign of the others"
        )
    return gain, float(output.min() / gain_input), float(output.max() / gain_input)


def decision_errors(record, conversions, gain):
    """Preamp output over G minus the input difference at the strobe, and that difference.

    Columns are coarse comparators 1..3, then fine comparators 1..3."""
    errors = np.empty((len(conversions), 6))
    inputs = np.empty((len(conversions), 6))
    for row, conversion in enumerate(conversions):
        vh = at(record, "vh", conversion.coarse)
        for index, tap in enumerate(COARSE_TAPS):
            inputs[row, index] = vh - at(record, f"t{tap}", conversion.coarse)
            errors[row, index] = at(record, f"pc{index + 1}", conversion.coarse) / gain - inputs[row, index]
        vh = at(record, "vh", conversion.fine)
        for fine in (1, 2, 3):
            inputs[row, 2 + fine] = vh - at(record, f"t{conversion.selected_tap(fine)}", conversion.settled)
            errors[row, 2 + fine] = at(record, f"pf{fine}", conversion.fine) / gain - inputs[row, 2 + fine]
    return errors, inputs


def fine_decisions(record, conversions, avdd):
    """Delay from the fine strobe to the first fine set or reset through mid-rail, one row a conversion.

    The fine strobe instant is fstrobeb falling through mid-rail, and the search ends at the
    next hold, because the outputs are reset long before it."""
    level = 0.5 * avdd
    time = record["time"]
    delays = np.empty((len(conversions), 3))
    for row, conversion in enumerate(conversions):
        limit = conversions[row + 1].hold if row + 1 < len(conversions) else time[-1]
        for fine in (1, 2, 3):
            outputs = (f"fset{fine}", f"freset{fine}")

            # check that both outputs are low at the strobe
            for name in outputs:
                if at(record, name, conversion.fine) >= level:
                    raise TapsError(
                        f"{name} is already above {level:g} V at the fine strobe of conversion {row + 1}"
                    )

            # take the first output to rise after the strobe
            first = np.inf
            for name in outputs:
                rises = crossings(time, record[name], level, "rise")
                later = rises[(rises > conversion.fine) & (rises < limit)]
                if later.size:
                    first = min(first, float(later[0]))
            if not np.isfinite(first):
                raise TapsError(
                    f"fine comparator {fine} raises neither set nor reset through {level:g} V "
                    f"after the fine strobe of conversion {row + 1}"
                )
            delays[row, fine - 1] = first - conversion.fine
    return delays


def vh_changes(record, conversions):
    """Mean change of vh from hold to fine strobe for each pair of previous and current quarter."""
    sums = {}
    for conversion in conversions:
        if conversion.previous is None or not conversion.near_coarse_tap:
            continue
        change = at(record, "vh", conversion.fine) - at(record, "vh", conversion.hold + HOLD_SETTLE)
        sums.setdefault((conversion.previous, conversion.quarter), []).append(change)
    return {pair: float(np.mean(values)) for pair, values in sorted(sums.items())}


def spread(changes):
    """Largest spread over previous quarters for one current quarter, or None with a single P each."""
    widths = []
    for current in range(4):
        values = [change for (_, quarter), change in changes.items() if quarter == current]
        if len(values) > 1:
            widths.append(max(values) - min(values))
    return max(widths) if widths else None


def read_conversion_codes(record, conversions, dvdd, period):
    """Set each conversion's read code; return the number of drdy pulses and of those left unpaired."""
    bits = np.column_stack([record[name] for name in ("dout3", "dout2", "dout1", "dout0")])
    pulses, codes = read_codes(record["time"], bits, record["drdy"], dvdd)
    holds = [conversion.hold for conversion in conversions]
    owners = pair_codes(holds, [rise for rise, _ in pulses], period)
    for owner, code in zip(owners, codes):
        if owner >= 0:
            conversions[owner].code = int(code)
    return len(pulses), int(np.count_nonzero(owners < 0))


def worst(errors):
    """Row and column of the largest magnitude."""
    row, column = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return int(row), int(column)


def conversion_lines(conversions):
    lines = ["conversion  quarters  held_v     selected  ideal  read"]
    for number, conversion in enumerate(conversions, 1):
        previous = "-" if conversion.previous is None else str(conversion.previous)
        read = "-" if conversion.code is None else str(conversion.code)
        lines.append(
            f"{number:>10}  {previous} to {conversion.quarter}    {conversion.held:.6f}  "
            f"{conversion.selected:>8}  {conversion.ideal:>5}  {read:>4}"
        )
    return lines


def report(record, conversions, gain, avdd):
    lines = conversion_lines(conversions)

    # locate the worst tap and decision
    taps = tap_errors(record, conversions)
    row, column = worst(taps)
    lines.append(
        f"largest tap error at conversion {row + 1}, fine comparator {column + 1} "
        f"(tap {conversions[row].selected_tap(column + 1)})"
    )
    decisions, inputs = decision_errors(record, conversions, gain)
    row, column = worst(decisions)
    comparator = f"coarse comparator {column + 1}" if column < 3 else f"fine comparator {column - 2}"
    lines.append(
        f"largest decision error at conversion {row + 1}, {comparator}, "
        f"{1e3 * inputs[row, column]:.1f} mV from its tap"
    )

    # locate the slowest fine decision, and any that comes after sample rises again
    delays = fine_decisions(record, conversions, avdd)
    row, column = worst(delays)
    lines.append(f"slowest fine decision at conversion {row + 1}, fine comparator {column + 1}")
    strobes = np.array([[conversion.fine, conversion.end] for conversion in conversions])
    late = max(0.0, float(np.max(strobes[:, :1] + delays - strobes[:, 1:])))

    # A preamp far from its tap compresses, so the comparators within one LSB of their tap,
    # whose decisions can go wrong, get a decision figure of their own.
    near = np.abs(inputs) <= LSB_V
    near_error = 1e3 * float(np.max(np.abs(decisions[near]))) if near.any() else None

    # sum up the vh changes and the codes
    changes = vh_changes(record, conversions)
    width = spread(changes)
    read = [conversion for conversion in conversions if conversion.code is not None]
    right = sum(1 for conversion in read if conversion.code == conversion.ideal)
    low = sum(1 for conversion in read if conversion.low_at_transition)
    flips = sum(1 for conversion in conversions if conversion.selected != conversion.quarter)

    # list the figures, naming those that cannot be computed
    figures = [
        ("tap_error_mv", 1e3 * float(np.max(np.abs(taps))), ""),
        ("coarse_flips", flips, ""),
        ("decision_error_mv", 1e3 * float(np.max(np.abs(decisions))), ""),
        ("decision_error_near_mv", near_error, "no comparator lies within one LSB of its tap"),
        ("fine_decision_ns", 1e9 * float(np.max(delays)), ""),
        ("fine_decision_late_ns", 1e9 * late, ""),
        ("preamp_gain", gain, ""),
    ]
    for (previous, current), change in changes.items():
        figures.append((f"vh_change_mv_q{previous}{current}", 1e3 * change, ""))
    figures += [
        ("vh_change_mv", 1e3 * max(abs(change) for change in changes.values()), ""),
        ("vh_change_spread_mv", None if width is None else 1e3 * width,
         "no current quarter follows two previous quarters"),
        ("codes_right", right, ""),
        ("codes_low_at_transition", low, ""),
        ("code_errors", len(read) - right - low, ""),
        ("conversions", len(conversions), ""),
    ]
    for name, value, reason in figures:
        if value is None:
            lines.append(f"{name} is not computed because {reason}")
        else:
            lines.append(figure_line(name, value))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fine tap settling, decision error, vh change and codes of the zebsel taps bench"
    )
    parser.add_argument("--file", help="taps record (default $SIGNOFF_DIR/taps.dat)")
    parser.add_argument(
        "--gain-input", type=float, default=0.01,
        help="static differential input of the spare preamp in volts (default 0.01)",
    )
    parser.add_argument(
        "--conversion-period", type=float, help="conversion period in seconds (default the median spacing of the holds)"
    )
    parser.add_argument(
        "--min-conversions", type=int, default=MIN_CONVERSIONS,
        help=f"fewest complete conversions accepted (default {MIN_CONVERSIONS}, the length of the bench's sequence)",
    )
    options = parser.parse_args(argv)
    path = Path(options.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "taps.dat")
    needed = max(options.min_conversions, 2)

    try:
        if options.gain_input == 0:
            raise TapsError("--gain-input must not be zero")
        if options.conversion_period is not None and not options.conversion_period > 0:
            raise TapsError("--conversion-period must be positive")
        avdd = supply("SIGNOFF_VDD")
        dvdd = supply("SIGNOFF_DVDD")

        # find the conversions
        record, rows = load(path)
        conversions, cut = find_conversions(record, avdd)
        if len(conversions) < needed:
            raise TapsError(f"{path} holds {len(conversions)} complete conversions, at least {needed} are needed")
        print(
            f"taps_post: {path} has {rows} rows and {len(conversions)} complete conversions, {cut} cut off by its end",
            flush=True,
        )

        # read and pair the codes
        period = options.conversion_period
        if period is None:
            period = float(np.median(np.diff([conversion.hold for conversion in conversions])))
        pulses, unpaired = read_conversion_codes(record, conversions, dvdd, period)
        paired = sum(1 for conversion in conversions if conversion.code is not None)
        if paired == 0:
            raise TapsError("no drdy pulse could be paired with a hold instant")
        print(
            f"taps_post: {pulses} drdy pulses at a conversion period of {period * 1e9:.3f} ns, "
            f"{paired} paired, {unpaired} unpaired",
            flush=True,
        )

        # take the preamp gain
        gain, lowest, highest = preamp_gain(record, conversions, options.gain_input)
        print(
            f"taps_post: preamp gain {gain:.4f} from gain_out, {lowest:.4f} to {highest:.4f} during the conversions",
            flush=True,
        )
        lines = report(record, conversions, gain, avdd)
    except (TapsError, WaveformError) as error:
        print(f"taps_post: error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
