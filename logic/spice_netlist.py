#!/usr/bin/env python3
"""SPICE netlist of a mapped Yosys design in kit cell port order."""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"VDD": "dvdd", "VSS": "vss"}
TIE_CELLS = ("sg13g2_tiehi", "sg13g2_tielo")


def fail(message):
    print(f"spice_netlist: {message}", file=sys.stderr)
    sys.exit(1)


def read_kit_pins(path):
    text = Path(path).read_text()

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def port_bit_names(name, port):
    bits = port["bits"]
    if len(bits) == 1:
        return [(bits[0], name)]

    # list the most significant bit first
    width = len(bits)
    offset = port.get("offset", 0)
    indexed = []
    for i, bit in enumerate(bits):
        index = offset + (width - 1 - i if port.get("upto", 0) else i)
        indexed.append((index, bit))
    return [(bit, f"{name}{index}") for index, bit in sorted(indexed, reverse=True)]


def clean_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="design written by Yosys write_json")
    parser.add_argument("kit_spice", help="kit stdcell SPICE library")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--header", required=True, help="first comment line")
    parser.add_argument("--buffer", nargs="+", default=[], metavar="CELL PORT",
                        help="buffer cell followed by the output ports it drives")
    args = parser.parse_args()

    kit = read_kit_pins(args.kit_spice)
    design = json.loads(Path(args.json).read_text())
    module = design["modules"].get(args.top)
    if module is None:
        fail(f"no module {args.top} in {args.json}")

    # name port nets
    names = {}
    ports = []
    directions = {}
    for port_name, port in module["ports"].items():
        for bit, net in port_bit_names(port_name, port):
            if not isinstance(bit, int):
                fail(f"port {net} is tied to constant {bit}")
            if bit in names:
                fail(f"ports {names[bit]} and {net} share one net")
            names[bit] = net
            ports.append(net)
            directions[net] = port["direction"]

    # name the remaining nets, public names first
    netnames = sorted(module["netnames"].items(),
                      key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for net_name, net in netnames:
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                base = clean_name(net_name) if not net.get("hide_name", 0) else f"n{bit}"
                names[bit] = base if len(net["bits"]) == 1 else f"{base}_{i}"
    used = set(names.values())
    if len(used) != len(names):
        fail("two nets map to one name")

    # Move each buffered port's driver to an inner net so that a buffer can
    # be placed between the logic and the port.
    buffers = []
    if args.buffer:
        buffer_cell, buffered = args.buffer[0], args.buffer[1:]
        if buffer_cell not in kit or kit[buffer_cell][:2] != ["X", "A"]:
            fail(f"{buffer_cell} is not a kit buffer")
        for port in buffered:
            if directions.get(port) != "output":
                fail(f"{port} is not an output port")
            inner = f"{port}_core"
            if inner in used:
                fail(f"net {inner} exists already")
            bit = next(b for b, n in names.items() if n == port)
            names[bit] = inner
            buffers.append((buffer_cell, port, inner))

    # write instances
    lines = []
    cell_count = Counter()
    sinks = Counter()
    tie_outputs = []
    spare = 0
    for index, cell in enumerate(module["cells"].values(), start=1):
        cell_type = cell["type"]
        if cell_type not in kit:
            fail(f"cell {cell_type} is not in the kit SPICE library")
        nodes = []
        for pin in kit[cell_type]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin, [])
            direction = cell.get("port_directions", {}).get(pin, "input")
            if not bits:
                if direction != "output":
                    fail(f"{cell_type} pin {pin} is unconnected")
                spare += 1
                nodes.append(f"open{spare}")
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                fail(f"{cell_type} pin {pin} is tied to constant {bit}")
            nodes.append(names[bit])
            if direction == "input":
                sinks[names[bit]] += 1
            elif cell_type in TIE_CELLS:
                tie_outputs.append(names[bit])
        lines.append(f"X{index} {' '.join(nodes)} {cell_type}")
        cell_count[cell_type] += 1

    for cell_type, port, inner in buffers:
        lines.append(f"Xdrive_{port} {port} {inner} dvdd vss {cell_type}")
        cell_count[cell_type] += 1
        sinks[inner] += 1

    # check tie cells
    for net in tie_outputs:
        if sinks[net] == 0 and net not in ports:
            fail(f"tie cell output {net} drives nothing")

    body = [
        f"* {args.header}",
        f".subckt {args.top} {' '.join(ports)} dvdd vss",
        *lines,
        f".ends {args.top}",
    ]
    Path(args.output).write_text("\n".join(body) + "\n")

    total = sum(cell_count.values())
    print(f"spice_netlist: {total} cells in {args.output}")
    for cell_type, count in sorted(cell_count.items()):
        print(f"  {count:3d} {cell_type}")


if __name__ == "__main__":
    main()
