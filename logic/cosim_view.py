#!/usr/bin/env python3
"""RTL view of the control logic for ngspice d_cosim."""

import argparse
import bisect
import json
import re
import sys
from pathlib import Path

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SUPPLIES = ("dvdd", "vss")
FLOP = "sg13g2_dfrbpq_1"
GATES = {"sg13g2_inv_1": True, "sg13g2_and2_1": False, "sg13g2_or2_1": False}
PORT_BUFFER = "sg13g2_buf_1"
MAX_DEPTH = 8

# Clock edge at the flip-flops (the bench's 100 ps clock edge)
CLOCK_SLEW_NS = 0.1

# Liberty slews run from 20 to 80 percent, a bridge ramp from 0 to 100 percent.
SLEW_TO_RAMP = 1 / 0.6


def fail(message):
    print(f"cosim_view.py: {message}", file=sys.stderr)
    sys.exit(1)


# Liberty look-up

def block(text, kind, name):
    start = re.search(rf"\n\s*{kind} \(\"?{name}\"?\) {{", text)
    if not start:
        fail(f"no {kind} {name} in the Liberty")
    end = re.search(rf"\n\s*{kind} \(", text[start.end():])
    return text[start.end(): start.end() + end.start() if end else None]


def input_cap(library, cell, pin):
    found = re.search(r"\n\s*capacitance : ([\d.eE+-]+);", block(block(library, "cell", cell), "pin", pin))
    if not found:
        fail(f"no capacitance on {cell}/{pin}")
    return float(found[1])


def table(library, cell, pin, related, name, timing_type=None):
    for timing in re.split(r"\n\s*timing \(\) {", block(block(library, "cell", cell), "pin", pin))[1:]:
        found = re.search(rf"{name} \(\w+\) {{(.*?)\);\s*}}", timing, re.S)
        if not re.search(rf'related_pin : "{related}";', timing) or not found:
            continue
        if timing_type and not re.search(rf"timing_type : {timing_type};", timing):
            continue
        index_1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', found[1])[1].split(",")]
        index_2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', found[1])[1].split(",")]
        rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([\d.,\s eE+-]+)"', found[1].split("values")[1])]
        return index_1, index_2, rows
    fail(f"no {name} from {related} on {cell}/{pin}")


def position(axis, value):
    k = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    return k - 1, (value - axis[k - 1]) / (axis[k] - axis[k - 1])


def lookup(library, cell, pin, related, name, slew, load, timing_type=None):
    index_1, index_2, rows = table(library, cell, pin, related, name, timing_type)
    i, u = position(index_1, slew)
    j, v = position(index_2, load)
    low = rows[i][j] + v * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + v * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + u * (high - low)


def arc(library, cell, output, related, slew, load):
    """Delay and 20-80 slew in ns for each output edge of one arc."""
    return {edge: (lookup(library, cell, output, related, f"cell_{edge}", slew, load),
                   lookup(library, cell, output, related, f"{edge}_transition", slew, load))
            for edge in ("rise", "fall")}


def path_timing(library, gate, load):
    """Delay and slew in ns from the clock edge through a flip-flop and at most one gate."""
    if gate is None:
        return arc(library, FLOP, "Q", "CLK", CLOCK_SLEW_NS, load)
    flop = arc(library, FLOP, "Q", "CLK", CLOCK_SLEW_NS, input_cap(library, gate, "A"))
    output = "Y" if GATES[gate] else "X"
    stage = arc(library, gate, output, "A", (flop["rise"][1] + flop["fall"][1]) / 2, load)
    timing = {}
    for edge in ("rise", "fall"):
        before = {"rise": "fall", "fall": "rise"}[edge] if GATES[gate] else edge
        timing[edge] = (flop[before][0] + stage[edge][0], stage[edge][1])
    return timing


def setup_time(library, data_slew):
    """Setup time in ns of the flip-flop's D before the clock edge, worse edge."""
    return max(lookup(library, FLOP, "D", "CLK", f"{edge}_constraint", data_slew, CLOCK_SLEW_NS, "setup_rising")
               for edge in ("rise", "fall"))


# Input paths

def fanout(module):
    """The cell input pins that each net bit of the design drives."""
    loads = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                for bit in bits:
                    loads.setdefault(bit, []).append((cell, pin))
    return loads


def net_load(library, loads, bit):
    return sum(input_cap(library, cell["type"], pin) for cell, pin in loads.get(bit, []))


def input_timing(library, module, loads, port):
    """Longest delay in ns from an input port through the gates to a flip-flop's D, setup included.

    None where the port reaches no D, as the clock and the reset do. Every arc takes its
    slower edge, and the port's edge is that of the buffer that drives it."""
    def walk(bit, arrival, slew, depth):
        if depth > MAX_DEPTH:
            fail(f"the path from input {port} passes more than {MAX_DEPTH} gates")
        ends = []
        for cell, pin in loads.get(bit, []):
            kind = cell["type"]
            if kind == FLOP:
                if pin == "D":
                    ends.append(arrival + setup_time(library, slew))
                continue
            output = next(name for name, way in cell["port_directions"].items() if way == "output")
            after = cell["connections"][output][0]
            stage = arc(library, kind, output, pin, slew, net_load(library, loads, after))
            found = walk(after, arrival + max(delay for delay, _ in stage.values()),
                         max(edge for _, edge in stage.values()), depth + 1)
            if found is not None:
                ends.append(found)
        return max(ends, default=None)

    bit = module["ports"][port]["bits"][0]
    driver = arc(library, PORT_BUFFER, "X", "A", CLOCK_SLEW_NS, net_load(library, loads, bit))
    return walk(bit, 0.0, max(edge for _, edge in driver.values()), 0)


# Synthesised netlist

def read_netlist(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    subckt = re.search(r"(?m)^\.subckt zebsel_control (.*)$", text)
    if not subckt:
        fail(f"no .subckt zebsel_control in {path}")
    drivers = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            drivers[fields[1]] = (fields[-1], fields[2])
    return subckt[1].split(), drivers


def design_module(path):
    return json.loads(Path(path).read_text())["modules"]["zebsel_control"]


def port_directions(module):
    return {name: port["direction"] for name, port in module["ports"].items()}


def direction(name, directions):
    if name in directions:
        return directions[name]
    base = re.fullmatch(r"(\w+?)\d+", name)
    if base and base[1] in directions:
        return directions[base[1]]
    fail(f"port {name} is in no RTL port")


def output_path(name, drivers):
    """The output buffer of a port and the gate, if any, between it and its flip-flop."""
    cell, node = drivers.get(name, (None, None))
    buffer = None
    if cell and cell.startswith("sg13g2_buf_"):
        buffer, (cell, node) = cell, drivers.get(node, (None, None))
    gate = None
    if cell in GATES:
        gate, (cell, node) = cell, drivers.get(node, (None, None))
    if cell != FLOP:
        fail(f"output {name} does not come from a {FLOP} through at most one gate and a buffer")
    return buffer, gate


# View

def parameter(name, values):
    slow, typ, fast = values
    return f".param {name}={{dvdd < 1.14 ? {slow:.3e} : dvdd > 1.26 ? {fast:.3e} : {typ:.3e}}}"


def write_view(ports, module, drivers, libraries, header):
    directions = port_directions(module)
    inputs = [port for port in ports if port not in SUPPLIES and direction(port, directions) == "input"]
    outputs = [port for port in ports if port not in SUPPLIES and direction(port, directions) == "output"]
    lines = [f"* {header}", "", f".subckt zebsel_control {' '.join(ports)}", ""]

    # output timing
    # Most of each delay is given to d_cosim itself, because ngspice cuts the time
    # step back whenever d_cosim has to report an output sooner than its delay.
    lines.append("* output timing, slow, fast or typical Liberty by DVDD")
    paths, timing = {}, {}
    for port in outputs:
        buffer, gate = output_path(port, drivers)
        paths[port] = buffer or PORT_BUFFER
        for edge in ("rise", "fall"):
            timing[port, edge] = []
            for library in libraries:
                delay, slew = path_timing(library, gate, input_cap(library, paths[port], "A"))[edge]
                ramp = slew * SLEW_TO_RAMP
                timing[port, edge].append(((delay - ramp / 2) * 1e-9, ramp * 1e-9))
    common = [min(values[corner][0] for values in timing.values()) for corner in range(len(libraries))]
    if min(common) <= 0:
        fail("an output ramp is longer than twice its delay")
    lines.append(parameter("common_delay", common))
    for (port, edge), values in timing.items():
        lines.append(parameter(f"{port}_delay_{edge}", [max(delay - base, 1e-12) for (delay, _), base in zip(values, common)]))
        lines.append(parameter(f"{port}_ramp_{edge}", [ramp for _, ramp in values]))
    lines.append("")

    # input timing
    # Delay an input that reaches a flip-flop's D by its slowest path there and the setup
    # time, so the RTL misses an input that comes too late for that path.
    loads = fanout(module)
    timed = {}
    for port in inputs:
        delays = [input_timing(library, module, loads, port) for library in libraries]
        if None not in delays:
            timed[port] = delays
    lines.append("* input timing to the flip-flops, setup included, slow, fast or typical Liberty by DVDD")
    for port, delays in timed.items():
        lines.append(parameter(f"{port}_setup_delay", [delay * 1e-9 for delay in delays]))
    lines.append("")

    # input bridges
    lines.append("* inputs at half DVDD")
    untimed = [port for port in inputs if port not in timed]
    lines.append(f"ain [{' '.join(untimed)}] [{' '.join(port + '_d' for port in untimed)}] control_in")
    lines.append(".model control_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1e-12 fall_delay=1e-12")
    for port in timed:
        lines.append(f"ain_{port} [{port}] [{port}_d] input_{port}")
        lines.append(f".model input_{port} adc_bridge in_low={{dvdd/2}} in_high={{dvdd/2}} "
                     f"rise_delay={{{port}_setup_delay}} fall_delay={{{port}_setup_delay}}")
    lines.append("")

    # simulation
    lines.append("* RTL in Icarus Verilog")
    lines.append(f"acontrol [{' '.join(port + '_d' for port in inputs)}] [{' '.join(port + '_q' for port in outputs)}] control_rtl")
    lines.append('.model control_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/zebsel_control.vvp"] delay={common_delay}')
    lines.append("")

    # output bridges
    lines.append("* outputs with the rest of the Liberty delay and the edge up to their buffers")
    for port in outputs:
        lines.append(f"adelay_{port} {port}_q {port}_t delay_{port}")
        lines.append(f".model delay_{port} d_buffer rise_delay={{{port}_delay_rise}} fall_delay={{{port}_delay_fall}}")
        lines.append(f"adac_{port} [{port}_t] [{port}_core] dac_{port}")
        lines.append(f".model dac_{port} dac_bridge out_low=0 out_high={{dvdd}} out_undef={{dvdd/2}} "
                     f"t_rise={{{port}_ramp_rise}} t_fall={{{port}_ramp_fall}}")
    lines.append("")

    # output buffers
    lines.append("* output buffers")
    for port in outputs:
        lines.append(f"xdrive_{port} {port} {port}_core dvdd vss {paths[port]}")
    lines += [".ends zebsel_control", ""]

    # truncation tolerance
    lines += ["* Keep the truncation tolerance of the transistor view. With any XSPICE device in",
              "* the circuit ngspice lowers trtol from 7 to 1, which doubles the time points of the",
              "* analog blocks. None of these code models integrates, so none needs the lower value.",
              ".control", "set xtrtol=7", ".endc", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="synthesised SPICE netlist")
    parser.add_argument("design", help="Yosys JSON of the same synthesis")
    parser.add_argument("liberty", help="folder of the stdcell Liberty files")
    parser.add_argument("output")
    arguments = parser.parse_args()

    print(f"cosim_view.py: reading {arguments.netlist}")
    ports, drivers = read_netlist(arguments.netlist)
    module = design_module(arguments.design)

    libraries = []
    for name in LIBERTY.values():
        path = Path(arguments.liberty) / name
        if not path.is_file():
            fail(f"missing {path}")
        print(f"cosim_view.py: reading {path.name}")
        libraries.append(path.read_text())

    header = (f"zebsel_control RTL view, generated by logic/cosim_view.py from {arguments.netlist} "
              f"and the stdcell Liberty, do not edit")
    Path(arguments.output).write_text(write_view(ports, module, drivers, libraries, header))
    print(f"cosim_view.py: wrote {arguments.output}")


if __name__ == "__main__":
    main()
