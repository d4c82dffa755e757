#!/usr/bin/env python3
"""zebsel reset release post-processing"""

import os
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path because signoff runs this file as a script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.linearity import ideal_codes  # noqa: E402
from meas.waveform import WaveformError, crossings, figure_line, read_codes, read_table, supply, value_at  # noqa: E402

COLUMNS = ("time", "clk", "rst_n", "vin", "sample", "cstrobe", "fstrobe", "dout3", "dout2", "dout1", "dout0", "drdy")
PHASES = ("sample", "cstrobe", "fstrobe")

# Each cycle's state as (sample, coarse strobe, fine strobe): A samples,
# the coarse strobe starts halfway through B and stays on to the end of C, and the fine
# strobe takes the second half of C.
STATES = {(True, False, False): 0, (False, True, False): 1, (False, True, True): 2}

# The sample phase and the strobes end and start on the same clock edge through different
# gates (an inverter for sample, an OR2 and an AND2 for the strobes), whose delays differ
# by about 0.1 ns at the slow corner, so their edges may overlap by this much without a fault.
EDGE_SKEW = 0.2e-9

# Read the logic's phases late in each clock cycle, after the falling clock edge that
# starts a strobe and before the next rising edge.
CHECK_FRACTION = 0.85
MIN_CYCLES = 9


class ResetError(Exception):
    pass


def one_hot_errors(time, phases, clock_rises, dvdd):
    """Cycles, from the first rising clock edge on, that break the A, B, C order, and the cycles checked."""
    if len(clock_rises) < MIN_CYCLES + 1:
        raise ResetError(f"{len(clock_rises) - 1} whole clock cycles after release, {MIN_CYCLES} needed")
    sample, coarse, fine = (phases[name] > 0.5 * dvdd for name in PHASES)
    errors, previous, strobed = 0, None, False
    for start, end in zip(clock_rises[:-1], clock_rises[1:]):
        index = min(int(np.searchsorted(time, start + CHECK_FRACTION * (end - start))), time.size - 1)
        state = STATES.get((bool(sample[index]), bool(coarse[index]), bool(fine[index])))

        # sample must never overlap a strobe beyond the edge skew, nor the fine strobe run alone
        inside = (time >= start) & (time < end)
        clash = sample[inside] & (coarse[inside] | fine[inside])
        alone = fine[inside] & ~coarse[inside]
        steps = np.diff(time[inside], append=end)
        overlap = float(np.sum(steps[clash])) > EDGE_SKEW or float(np.sum(steps[alone])) > EDGE_SKEW
        if state is None or overlap:
            errors += 1
            previous = None
            continue

        # sample may repeat only until the first strobe after release
        if previous is not None:
            follows = state == (previous + 1) % 3 or (state == previous == 0 and not strobed)
            if not follows:
                errors += 1
        strobed = strobed or state > 0
        previous = state
    return errors, len(clock_rises) - 1


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ResetError("environment variable SIGNOFF_DIR is not set")
        dvdd = supply("SIGNOFF_DVDD")
        _, table = read_table(Path(folder) / "reset.dat", len(COLUMNS))
        record = {name: table[:, index] for index, name in enumerate(COLUMNS)}
        time = record["time"]

        # find the release and the clock edges after it
        releases = crossings(time, record["rst_n"], 0.5 * dvdd, "rise")
        if releases.size != 1:
            raise ResetError(f"rst_n rises {releases.size} times through {0.5 * dvdd:g} V, once expected")
        release = releases[0]
        rises = crossings(time, record["clk"], 0.5 * dvdd, "rise")
        rises = rises[rises > release]
        errors, cycles = one_hot_errors(time, record, rises, dvdd)
        print(f"reset_post: rst_n released at {release * 1e9:.3f} ns, "
              f"{(rises[0] - release) * 1e12:.0f} ps before the next clock edge, {cycles} cycles checked")

        # read the first code after release
        bits = np.column_stack([record[f"dout{bit}"] for bit in (3, 2, 1, 0)])
        pulses, codes = read_codes(time, bits, record["drdy"], dvdd)
        after = [index for index, (rise, _) in enumerate(pulses) if rise > release]
        if not after:
            raise ResetError("no complete drdy pulse after the release")
        first = after[0]
        held = value_at(time, record["vin"], pulses[first][0])[0]
        expected = int(ideal_codes([held])[0])
        print(f"reset_post: first drdy at {pulses[first][0] * 1e9:.3f} ns carries {codes[first]}, input {held:.4f} V is code {expected}")
        print(figure_line("first_drdy_ns", pulses[first][0] * 1e9))
        print(figure_line("first_code_error", abs(int(codes[first]) - expected)))
        print(figure_line("one_hot_errors", errors))
    except (ResetError, WaveformError) as error:
        print(f"reset_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
