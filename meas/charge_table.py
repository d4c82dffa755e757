#!/usr/bin/env python3
"""zebsel charge per node group"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path because signoff runs this file as a script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.devices import NetlistError, read_listing  # noqa: E402
from meas.waveform import WaveformError, figure_line, read_table  # noqa: E402

LISTING = "devices.lst"
NODES = "charge_nodes.dat"
FIGURES = "charge_figures.txt"
PERIOD = 12.5e-9
HOLD = PERIOD / 3
COMPARATORS = 3

# Large-signal capacitance of sg13_hv devices at tt over a 0 to 3.3 V step: gate
# charge per um2 of W x L with source and drain held, and drain junction with its
# overlap per um of W at as = ad = 0.29 um x W. A deck of one 10 um device of each
# kind with a ramped terminal gave them.
GATE_FF_PER_UM2 = {1: 4.67, -1: 4.27}
DRAIN_FF_PER_UM = {1: 0.57, -1: 0.39}

# The conversions of each input case in the charge bench, from its input steps
CASES = {
    "small_stay": range(3, 11),
    "small_change": range(12, 20),
    "large_stay": range(21, 29),
    "large_change": range(30, 38),
}

# node groups of the middle coarse comparator, the fine comparator and the select
GROUPS = (
    ("StrongARM", "tail and pair drains", ("{arm}.tail", "{arm}.dp", "{arm}.dn")),
    ("StrongARM", "latch nodes", ("{arm}.latp", "{arm}.latn")),
    ("StrongARM", "output inverters and NAND2", ("{arm}.bufp", "{arm}.bufn", "{arm}.setb", "{rb}", "{arm}.nsa", "{arm}.nra")),
    ("StrongARM", "set and reset with their loads", ("{set}", "{reset}")),
    ("SR latch", "SR latch", ("{qb}", "{sr}.q")),
)
COMPARATOR_NODES = {
    "coarse": {"arm": "xarmc1", "rb": "rb1", "set": "s1", "reset": "r1", "qb": "c1b", "sr": "xsr_c1"},
    "fine": {"arm": "xarmf1", "rb": "frb0", "set": "fs0", "reset": "fr0", "qb": "f0b", "sr": "xsr_f0"},
}
SELECT_GROUPS = (
    ("select", "select internal nodes", tuple(f"xselect.{name}" for name in
                                              ("pick0b", "pick1b", "pick2b", "pick3b", "sn0", "sn1", "sn2", "sn3",
                                               "nc0", "nc1", "nc2"))),
    ("select", "select and connect outputs", ("sel0", "sel0b", "sel1", "sel1b", "sel2", "sel2b", "sel3", "sel3b",
                                              "connect", "connectb")),
)
MEASURED = {
    "StrongARM": ("coarse_arm_pc", "fine_arm_pc"),
    "SR latch": ("coarse_sr_pc", "fine_sr_pc"),
    "select": ("select_pc", None),
}
SUPPLIES = ("0", "avdd", "dvdd")

# Inputs held by another block while a comparator decides. A device gated by one of
# them draws its channel charge through its source, so its gate capacitance is
# counted there (the StrongARM pair, whose channel follows the tail).
HELD = re.compile(r"^(pre[cf]\d_[pn]|[cf]strobe_ab)$")


class ChargeError(Exception):
    pass


def read_capacitors(path):
    """Grounded capacitors of an expanded ngspice listing, by node."""
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*\d+\s*:\s*(c\.\S+)\s+(\S+)\s+(\S+)\s+c=\s*(\S+)", line)
            if not match:
                continue
            _, plus, minus, value = match.groups()
            for node, other in ((plus, minus), (minus, plus)):
                if other == "0":
                    found[node] = found.get(node, 0.0) + float(value) * 1e15
    return found


def node_capacitance(devices, capacitors):
    """Capacitance of every signal node in fF, from device sizes and grounded capacitors."""
    total = dict(capacitors)
    for device in devices:
        if device.polarity not in GATE_FF_PER_UM2:
            raise ChargeError(f"{device.name} has no polarity")
        width_um = device.w * device.mult * 1e6
        length_um = device.l * 1e6
        drain, gate, source, _ = device.nodes
        gate_node = source if HELD.match(gate) else gate
        total[gate_node] = total.get(gate_node, 0.0) + GATE_FF_PER_UM2[device.polarity] * width_um * length_um
        if drain != source:
            for node in (drain, source):
                total[node] = total.get(node, 0.0) + DRAIN_FF_PER_UM[device.polarity] * width_um
    return {node: value for node, value in total.items() if node.lower() not in SUPPLIES}


def upward_travel(time, volts, start, stop):
    """Sum of the rises of a node between two instants, in volts."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ChargeError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    steps = np.diff(volts[inside])
    return float(np.sum(steps[steps > 0]))


def swing(time, volts, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.max(volts[inside]) - np.min(volts[inside]))


def group_charge(time, traces, capacitance, nodes, conversions):
    """Capacitance (fF), weighted swing (V), activity and charge per conversion (pC) of a node group."""
    total_c = 0.0
    charge = 0.0
    weighted_swing = 0.0
    for node in nodes:
        if node not in traces:
            raise ChargeError(f"node {node} is not in the saved waveforms")
        if node not in capacitance:
            raise ChargeError(f"node {node} has no device or capacitor in the listing")
        rises = []
        ranges = []
        for conversion in conversions:
            start = conversion * PERIOD + HOLD
            rises.append(upward_travel(time, traces[node], start, start + PERIOD))
            ranges.append(swing(time, traces[node], start, start + PERIOD))
        node_c = capacitance[node]
        total_c += node_c
        charge += node_c * np.mean(rises) * 1e-3
        weighted_swing += node_c * np.mean(ranges)
    if total_c <= 0:
        raise ChargeError(f"group {nodes} has no capacitance")
    mean_swing = weighted_swing / total_c
    activity = charge * 1e3 / (total_c * mean_swing) if mean_swing > 0 else 0.0
    return total_c, mean_swing, activity, charge


def read_figures(path):
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ChargeError(f"{path} cannot be read ({error.strerror})") from None
    for line in lines:
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ChargeError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    if not figures:
        raise ChargeError(f"{path} holds no figures")
    return figures


def milliwatts(charge_pc, vdd, count):
    return charge_pc * 1e-12 * vdd / PERIOD * count * 1e3


def build_rows(time, traces, capacitance, conversions, vdd):
    """Rows of (block, group, coarse, fine, mW) with (C, swing, activity, pC) per comparator kind."""
    rows = []
    for block, group, patterns in GROUPS:
        kinds = {}
        for kind, names in COMPARATOR_NODES.items():
            nodes = tuple(pattern.format(**names) for pattern in patterns)
            kinds[kind] = group_charge(time, traces, capacitance, nodes, conversions)
        power = milliwatts(kinds["coarse"][3], vdd, COMPARATORS) + milliwatts(kinds["fine"][3], vdd, COMPARATORS)
        rows.append((block, group, kinds["coarse"], kinds["fine"], power))
    for block, group, nodes in SELECT_GROUPS:
        select = group_charge(time, traces, capacitance, nodes, conversions)
        rows.append((block, group, select, None, milliwatts(select[3], vdd, 1)))
    return rows


def format_table(rows, figures, case, vdd):
    """The energy table in reStructuredText, with each block's sum against its supply charge."""
    header = ("node group", "C coarse (fF)", "C fine (fF)", "swing (V)", "activity",
              "coarse (pC)", "fine (pC)", "mW, six or one")
    lines = []
    block_sums = {}
    for block, group, coarse, fine, power in rows:
        sums = block_sums.setdefault(block, [0.0, 0.0, 0.0])
        sums[0] += coarse[3]
        sums[1] += fine[3] if fine else 0.0
        sums[2] += power
        lines.append((group, f"{coarse[0]:.1f}", f"{fine[0]:.1f}" if fine else "",
                      f"{coarse[1]:.2f}", f"{coarse[2]:.2f}", f"{coarse[3]:.3f}",
                      f"{fine[3]:.3f}" if fine else "", f"{power:.3f}"))
    for block, (coarse_sum, fine_sum, power_sum) in block_sums.items():
        coarse_key, fine_key = MEASURED[block]
        measured_coarse = figures[f"{coarse_key}_{case}"]
        measured_fine = figures[f"{fine_key}_{case}"] if fine_key else None
        count = COMPARATORS if fine_key else 1
        measured_power = milliwatts(measured_coarse, vdd, count)
        if measured_fine is not None:
            measured_power += milliwatts(measured_fine, vdd, count)
        lines.append((f"{block}, sum of groups", "", "", "", "", f"{coarse_sum:.3f}",
                      f"{fine_sum:.3f}" if fine_key else "", f"{power_sum:.3f}"))
        lines.append((f"{block}, from its supply", "", "", "", "", f"{measured_coarse:.3f}",
                      f"{measured_fine:.3f}" if measured_fine is not None else "", f"{measured_power:.3f}"))
    widths = [max(len(header[column]), *(len(line[column]) for line in lines)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def report(folder, case):
    folder = Path(folder)
    try:
        devices = read_listing(folder / LISTING)
        capacitors = read_capacitors(folder / LISTING)
    except (NetlistError, OSError) as error:
        raise ChargeError(str(error)) from None
    capacitance = node_capacitance(devices, capacitors)

    # read the saved node voltages
    try:
        names, table = read_table(folder / NODES)
    except WaveformError as error:
        raise ChargeError(str(error)) from None
    time = table[:, 0]
    traces = {re.sub(r"^v\((.*)\)$", r"\1", name).lower(): table[:, index] for index, name in enumerate(names)}
    if "avdd" not in traces:
        raise ChargeError(f"{folder / NODES} holds no avdd")
    vdd = float(traces["avdd"][0])

    # tabulate one input case
    figures = read_figures(folder / FIGURES)
    rows = build_rows(time, traces, capacitance, CASES[case], vdd)
    return rows, format_table(rows, figures, case, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, by default $SIGNOFF_DIR")
    parser.add_argument("--case", choices=sorted(CASES), default="small_change")
    args = parser.parse_args(argv)
    if args.folder is None:
        args.folder = os.environ.get("SIGNOFF_DIR")
        if not args.folder:
            print("charge_table: error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
    print(f"charge_table: reading {args.folder} for {args.case}", flush=True)
    try:
        rows, text = report(args.folder, args.case)
    except (ChargeError, OSError, KeyError) as error:
        print(f"charge_table: error: {error}", file=sys.stderr)
        return 1
    print(text)
    for block, group, coarse, fine, power in rows:
        name = re.sub(r"\W+", "_", group).strip("_")
        print(figure_line(f"group_{name}_mw", power))
    return 0


if __name__ == "__main__":
    sys.exit(main())
