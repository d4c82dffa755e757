#!/usr/bin/env python3
"""zebsel alternating-input post-processing"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path because signoff runs this file as a script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.linearity import CODES, FIRST_TRANSITION_V, LSB_V  # noqa: E402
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

COLUMNS = ("time", "clk", "vin", "sample", "cstrobe", "fstrobe", "c0", "c1", "c2", "f0", "f1", "f2",
           "dout3", "dout2", "dout1", "dout0", "drdy")
MIN_CONVERSIONS = 30


class AlternateError(Exception):
    pass


def accepted_codes(held):
    """The two codes beside the transition nearest to the held input."""
    transition = int(np.clip(np.rint((held - FIRST_TRANSITION_V) / LSB_V) + 1, 1, CODES - 1))
    return transition - 1, transition


def launches(time, clock, strobe, dvdd):
    """Falling clock edge that launches each rise of a strobe at the logic's output."""
    falls = crossings(time, clock, 0.5 * dvdd, "fall")
    edges = []
    for rise in crossings(time, strobe, 0.5 * dvdd, "rise"):
        earlier = falls[falls < rise]
        if earlier.size:
            edges.append(float(earlier[-1]))
    return np.array(edges)


def arrivals(time, edges, decisions, dvdd):
    """Shortest and longest time from a launching edge to a change of any decision before the next edge."""
    changes = np.sort(np.concatenate([crossings(time, signal, 0.5 * dvdd, edge)
                                      for signal in decisions for edge in ("rise", "fall")]))
    bounds = np.append(edges, np.inf)
    delays = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = changes[(changes > start) & (changes < end)]
        if inside.size:
            delays += [float(inside[0] - start), float(inside[-1] - start)]
    return (min(delays), max(delays)) if delays else None


def constraint(text, name):
    """Value in ns of a 'set NAME VALUE' line of the SDC."""
    found = re.findall(rf"(?m)^set {name} ([\d.]+)\s*$", text)
    if len(found) != 1:
        raise AlternateError(f"the constraints set {name} {len(found)} times, once expected")
    return float(found[0])


def convert(record, avdd, dvdd, period):
    """Held input, code and accepted codes of every conversion that has a code."""
    time = record["time"]
    holds = crossings(time, record["sample"], 0.5 * avdd, "fall")
    if holds.size == 0:
        raise AlternateError(f"sample never falls through {0.5 * avdd:g} V (half of SIGNOFF_VDD)")
    held = value_at(time, record["vin"], holds)
    bits = np.column_stack([record[f"dout{bit}"] for bit in (3, 2, 1, 0)])
    pulses, codes = read_codes(time, bits, record["drdy"], dvdd)
    owners = pair_codes(holds, [rise for rise, _ in pulses], period)
    conversions = [(float(held[owner]), int(code), accepted_codes(held[owner]))
                   for owner, code in sorted(zip(owners, codes)) if owner >= 0]
    return conversions, int(np.count_nonzero(owners < 0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Codes and decision arrival of the alternating-input bench")
    parser.add_argument("--conversion-period", type=float, default=12.5e-9)
    parser.add_argument("--constraints", default="flow/constraint.sdc",
                        help="SDC of the control logic, whose input delays the arrivals must lie within")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise AlternateError("environment variable SIGNOFF_DIR is not set")
        avdd, dvdd = supply("SIGNOFF_VDD"), supply("SIGNOFF_DVDD")
        _, table = read_table(Path(folder) / "alternate.dat", len(COLUMNS))
        record = {name: table[:, index] for index, name in enumerate(COLUMNS)}

        # judge each code against the transition beside its input
        conversions, unpaired = convert(record, avdd, dvdd, arguments.conversion_period)
        if unpaired:
            raise AlternateError(f"{unpaired} drdy pulses belong to no hold instant")
        if len(conversions) < MIN_CONVERSIONS:
            raise AlternateError(f"{len(conversions)} conversions read, {MIN_CONVERSIONS} expected")
        errors = 0
        print("alternate_post: conversion  held_v    code  accepted")
        for number, (held, code, accepted) in enumerate(conversions, 1):
            wrong = code not in accepted
            errors += wrong
            print(f"alternate_post: {number:>10}  {held:.5f}  {code:>4}  {accepted[0]} or {accepted[1]}"
                  + ("  wrong" if wrong else ""))

        # time the decisions at the logic's inputs from the edges that launch their strobes
        time, clock = record["time"], record["clk"]
        text = Path(arguments.constraints).read_text()
        figures, margins = [], []
        for kind, strobe, names in (("coarse", "cstrobe", ("c0", "c1", "c2")), ("fine", "fstrobe", ("f0", "f1", "f2"))):
            edges = launches(time, clock, record[strobe], dvdd)
            if edges.size == 0:
                raise AlternateError(f"{strobe} never rises after a falling clock edge")
            found = arrivals(time, edges, [record[name] for name in names], dvdd)
            if found is None:
                raise AlternateError(f"no {kind} decision changes after a launching clock edge")
            earliest, latest = 1e9 * found[0], 1e9 * found[1]
            low, high = constraint(text, f"{kind}_arrival_min"), constraint(text, f"{kind}_arrival_max")
            print(f"alternate_post: {kind} decisions arrive {earliest:.3f} to {latest:.3f} ns after their "
                  f"launching edge, constrained to {low:g} to {high:g} ns")
            figures += [(f"{kind}_earliest_ns", earliest), (f"{kind}_arrival_ns", latest)]
            margins += [earliest - low, high - latest]

        print(figure_line("code_errors", errors))
        for name, value in figures:
            print(figure_line(name, value))
        print(figure_line("input_delay_margin_ns", min(margins)))
    except (AlternateError, WaveformError, OSError) as error:
        print(f"alternate_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
