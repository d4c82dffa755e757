#!/usr/bin/env python3
"""zebsel latch-up and wide-metal rules"""

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0
# The circle is drawn inscribed, so the reach errs on the short side, by 6 nm at most.
CIRCLE_POINTS = 128
BIN_SIZE = 20.0

# rule, minimum space, line wider than, parallel run longer than (um)
WIDE_RULES = (
    ("Metal1", METAL1, (("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0))),
    ("Metal2", (10, 0), (("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.6, 10.0, 10.0))),
    ("Metal3", (30, 0), (("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.6, 10.0, 10.0))),
    ("Metal4", (50, 0), (("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.6, 10.0, 10.0))),
    ("Metal5", (67, 0), (("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.6, 10.0, 10.0))),
    ("TopMetal2", TOPMETAL2, (("TM2.bR", 5.0, 5.0, 50.0),)),
)


class RuleError(Exception):
    pass


def load_cell(path, name):
    if not Path(path).is_file():
        raise RuleError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if name is not None:
        if not layout.has_cell(name):
            raise RuleError(f"no cell {name} in {path}")
        return layout, layout.cell(name)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        shown = ", ".join(tops[:5]) + (", ..." if len(tops) > 5 else "")
        raise RuleError(f"{path} has {len(tops)} top cells ({shown}), so name one with --cell")
    return layout, layout.top_cell()


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        # Work on the hierarchy, which gives the flat result in a fraction of the time on arrays.
        self.store = db.DeepShapeStore()
        self.store.threads = 1

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index), self.store)

    def empty(self):
        layers = [ACTIV, CONT, METAL1, PSD, NWELL] + [layer for _, layer, _ in WIDE_RULES]
        return all(self.region(layer).is_empty() for layer in layers)

    def to_um(self, value):
        return value * self.layout.dbu

    def to_dbu(self, value):
        return round(value / self.layout.dbu)

    def place(self, box):
        centre = box.center()
        return f"({self.to_um(centre.x):.3f}, {self.to_um(centre.y):.3f}) um"

    def extent(self, box):
        return (f"from ({self.to_um(box.left):.3f}, {self.to_um(box.bottom):.3f}) "
                f"to ({self.to_um(box.right):.3f}, {self.to_um(box.top):.3f}) um")

    def bins(self, box):
        size = self.to_dbu(BIN_SIZE)
        return [(i, j) for i in range(box.left // size, box.right // size + 1)
                for j in range(box.bottom // size, box.top // size + 1)]


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def check_latchup(shapes):
    activ = shapes.region(ACTIV)
    psd = shapes.region(PSD)
    nwell = shapes.region(NWELL)
    contacts = shapes.region(CONT) & shapes.region(METAL1)

    # Keep the channel under GatPoly in the N+ area, so each transistor is one area.
    nplus = (activ - psd - shapes.region(NSD_BLOCK) - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(contacts)
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties", flush=True)

    # Cover every point within the reach of a tie and keep what is left of N+.
    reach = ties.minkowski_sum(circle(shapes.to_dbu(TIE_REACH))).merged()
    far = nplus - reach
    violations = 0
    for area in nplus.overlapping(far).each():
        violations += 1
        print(f"LU.b N+ area {shapes.extent(area.bbox())} reaches beyond {TIE_REACH:g} um from a substrate tie")
    return violations


def wide_pairs(shapes, metal, wide_source, rule):
    name, space, width, run = rule
    half = shapes.to_dbu(width / 2)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return []
    # Turn shielding off, because the wide part's edges lie on the line's own edges and
    # shield every gap between two wide lines. A gap measured through a third line can then
    # be flagged, but only where that third line breaks the rule too.
    pairs = metal.separation_check(wide, shapes.to_dbu(space), metrics=db.Region.Projection,
                                   min_projection=shapes.to_dbu(run) + 1, shielded=False)
    return [(name, pair) for pair in pairs.each()]


def check_wide_metal(shapes):
    violations = 0
    for layer_name, layer, rules in WIDE_RULES:
        metal = shapes.region(layer).merged()
        if metal.is_empty():
            continue
        # Take no wide TopMetal2 line from inside IND.
        wide_source = metal - shapes.region(IND) if layer == TOPMETAL2 else metal
        pairs = [pair for rule in rules for pair in wide_pairs(shapes, metal, wide_source, rule)]
        print(f"{layer_name}: {metal.count()} shapes, {len(pairs)} edge pairs below the wide-line space",
              flush=True)

        # Merge the markers so a gap counts once, whichever line is taken as the wide one, and
        # cut the metal out of them so a gap measured through a line splits into the real gaps.
        markers = (db.Region([pair.polygon(0) for _, pair in pairs]) - metal).merged()

        # Sort the pairs into bins to find each marker's own pairs quickly.
        boxes = [pair.polygon(0).bbox() for _, pair in pairs]
        binned = defaultdict(list)
        for index, box in enumerate(boxes):
            for key in shapes.bins(box):
                binned[key].append(index)

        for marker in markers.each():
            box = marker.bbox()
            inside = {index for key in shapes.bins(box) for index in binned[key] if boxes[index].overlaps(box)}
            names = sorted({pairs[index][0] for index in inside})
            gap = min(pairs[index][1].distance() for index in inside)
            violations += 1
            print(f"{', '.join(names)} {layer_name} gap {shapes.to_um(gap):.3f} um at {shapes.place(box)}")
    return violations


def extracted_devices(path, name):
    """Device count of subcircuit name in an extracted netlist."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error.strerror}") from error
    devices = None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            devices = 0
        elif devices is not None and words and words[0].lower() == ".ends":
            return devices
        elif devices is not None and words and words[0][0].lower() in "xm":
            devices += 1
    raise RuleError(f"the netlist {path} holds no subcircuit {name}")


def main():
    parser = argparse.ArgumentParser(description="Count LU.b and wide-metal spacing violations in a GDS cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check, flattened (default: the single top cell)")
    parser.add_argument("--netlist", help="extracted netlist that must hold the same cell")
    arguments = parser.parse_args()

    try:
        layout, cell = load_cell(arguments.gds, arguments.cell)
    except RuleError as error:
        sys.exit(f"check_rules: {error}")
    print(f"checking cell {cell.name} of {arguments.gds}", flush=True)

    # Tie the figures to the circuit under sign-off: its extraction must come from this cell.
    if arguments.netlist:
        try:
            devices = extracted_devices(arguments.netlist, cell.name)
        except RuleError as error:
            sys.exit(f"check_rules: {error}")
        print(f"netlist {arguments.netlist} holds {cell.name} with {devices} devices", flush=True)
    shapes = Shapes(layout, cell)
    if shapes.empty():
        sys.exit(f"check_rules: cell {cell.name} holds no shapes on the checked layers")

    # Run each check on its own, so a failure prints no count for that check.
    failed = False
    for name, check in (("lu_b_violations", check_latchup), ("wide_metal_violations", check_wide_metal)):
        try:
            count = check(shapes)
        except RuntimeError as error:
            print(f"check_rules: {name} could not be measured: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {count}", flush=True)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
