#!/usr/bin/env python3
"""zebsel latch wiring loads"""

import argparse
import re
import sys
from collections import defaultdict

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# StrongARM latch nodes by their schematic names, and the latch outputs by the core's ports
LATCH_NODE = re.compile(r"xarm\w+_lat[pn]")
LATCH_OUTPUT = re.compile(r"f?(s|r|rb)\d")


class LoadError(Exception):
    pass


def value(token):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([afpnum]?)", token.lower())
    if not match:
        raise LoadError(f"capacitance {token!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def wire_loads(path, cell):
    """Sum of the extracted capacitance on each net of one subcircuit, in farads."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise LoadError(f"cannot read the netlist {path}: {error.strerror}") from error

    loads = defaultdict(float)
    inside = found = False
    capacitors = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise LoadError(f"{path} line {number}: capacitor without two nets and a value")
            farads = value(words[3])
            loads[words[1]] += farads
            loads[words[2]] += farads
            capacitors += 1
    if not found:
        raise LoadError(f"the netlist {path} holds no subcircuit {cell}")
    if not capacitors:
        raise LoadError(f"the subcircuit {cell} in {path} holds no extracted capacitance")
    return dict(loads)


def worst(loads, pattern, kind):
    nets = {net: farads for net, farads in loads.items() if pattern.fullmatch(net)}
    if not nets:
        raise LoadError(f"no {kind} among the extracted nets")
    net = max(nets, key=nets.get)
    return net, nets[net], len(nets)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest extracted wiring load on the StrongARM latch nodes and outputs")
    parser.add_argument("netlist", help="extracted netlist with the schematic's net names")
    parser.add_argument("--cell", default="zebsel_core")
    args = parser.parse_args(argv)
    try:
        loads = wire_loads(args.netlist, args.cell)
        print(f"net_loads: {len(loads)} nets with extracted capacitance in {args.cell}", file=sys.stderr)
        figures = []
        for figure, pattern, kind in (("latch_node_wire_ff", LATCH_NODE, "latch node"),
                                      ("latch_output_wire_ff", LATCH_OUTPUT, "latch output")):
            net, farads, count = worst(loads, pattern, kind)
            print(f"net_loads: {count} {kind}s, largest {net} with {farads * 1e15:.2f} fF", file=sys.stderr)
            figures.append((figure, farads * 1e15))
    except LoadError as error:
        print(f"net_loads: error: {error}", file=sys.stderr)
        return 1
    for figure, femtofarads in figures:
        print(f"{figure} = {femtofarads:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
