#!/usr/bin/env python3
# zebsel control DRC count

import argparse
import sys
import xml.etree.ElementTree as ET

# The deck checks these only while its densityRules switch is on, so a report without
# them comes from a run that skipped them.
DENSITY_RULES = (
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g"]
    + [f"M{n}.j/k" for n in range(1, 6)]
    + [f"M{n}Fil.h/k" for n in range(1, 6)]
    + ["TM1.c/d", "TM2.c/d"]
)


def main():
    parser = argparse.ArgumentParser(description="Count the markers of a KLayout DRC report.")
    parser.add_argument("report", help="KLayout report database (.lyrdb)")
    parser.add_argument("flow_count", help="the flow's own count of the same report")
    args = parser.parse_args()

    # read the rules and markers
    try:
        root = ET.parse(args.report).getroot()
        with open(args.flow_count) as handle:
            flow_count = int(handle.read().strip())
    except (OSError, ET.ParseError, ValueError) as error:
        sys.exit(f"count_drc: cannot read the DRC reports: {error}")
    rules = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            rules[name] = category.findtext("description") or ""
    # A report that lost its items section says nothing of the markers, so it fails.
    items = root.find("items")
    if items is None:
        sys.exit("count_drc: the report has no items section")
    counts = {}
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            sys.exit(f"count_drc: marker of unknown rule {rule!r}")
        counts[rule] = counts.get(rule, 0) + len(item.findall("values/value"))

    # check that the density rules ran
    skipped = [rule for rule in DENSITY_RULES if rule not in rules]
    if skipped:
        sys.exit(f"count_drc: the report has no density rule {', '.join(skipped)}")

    # The flow counts value lines, so both counts must agree.
    total = sum(counts.values())
    if total != flow_count:
        sys.exit(f"count_drc: {total} markers in the report, {flow_count} in the flow's count")

    # print the rules that have markers
    for rule, n in sorted(counts.items()):
        print(f"count_drc: {rule} ({rules[rule]}): {n}", file=sys.stderr)
    print(f"count_drc: {len(rules)} rules checked, {total} markers", file=sys.stderr)
    print(total)


if __name__ == "__main__":
    main()
