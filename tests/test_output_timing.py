"""zebsel output timing tests"""

import numpy as np
import pytest

from meas.output_timing import TimingError, output_timing
from postscript import write_table

HEADER = ("time v(clk) v(rst_n) v(vin_s) v(xdut.sample_d) v(xdut.cstrobe_d) v(xdut.fstrobe_d) "
          "v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)")
GRID = np.arange(0, 40e-9, 5e-12)
PERIOD = 12.5e-9 / 3


def pulses(starts, width):
    signal = np.zeros_like(GRID)
    for start in starts:
        signal[(GRID >= start) & (GRID < start + width)] = 1.2
    return signal


def record(path, drdy_delay, dout_delay):
    edges = 1e-9 + PERIOD * np.arange(9)
    clock = pulses(edges, PERIOD / 2)
    drdy = pulses([edges[3] + drdy_delay], PERIOD)
    dout = pulses([edges[3] + dout_delay], 3 * PERIOD)
    zeros = np.zeros_like(GRID)
    columns = [GRID, clock, zeros, zeros, zeros, zeros, zeros, dout, zeros, dout, zeros, drdy]
    write_table(path, HEADER, columns)


def test_known_delays(tmp_path):
    path = tmp_path / "reset.dat"
    record(path, 0.20e-9, 0.35e-9)
    results = output_timing(path, 1.2)
    assert results["drdy"][0] == pytest.approx(0.20e-9, abs=10e-12)
    assert results["drdy"][1] == pytest.approx(0.20e-9, abs=10e-12)
    assert results["dout"][0] == pytest.approx(0.35e-9, abs=10e-12)


def test_swapped_delays_follow_their_outputs(tmp_path):
    path = tmp_path / "reset.dat"
    record(path, 0.35e-9, 0.20e-9)
    results = output_timing(path, 1.2)
    assert results["drdy"][0] == pytest.approx(0.35e-9, abs=10e-12)
    assert results["dout"][1] == pytest.approx(0.20e-9, abs=10e-12)


def test_silent_output_fails(tmp_path):
    path = tmp_path / "reset.dat"
    zeros = np.zeros_like(GRID)
    write_table(path, HEADER, [GRID, pulses([1e-9], 2e-9)] + [zeros] * 10)
    with pytest.raises(TimingError, match="never crosses"):
        output_timing(path, 1.2)


def record_edges(path, dout3_edges, dout1_edges):
    """dout3 and dout1 each high from a delay after clock edge 3 to a delay after edge 6."""
    edges = 1e-9 + PERIOD * np.arange(9)
    clock = pulses(edges, PERIOD / 2)
    columns = {}
    for name, (rise_delay, fall_delay) in (("dout3", dout3_edges), ("dout1", dout1_edges)):
        start = edges[3] + rise_delay
        columns[name] = pulses([start], edges[6] + fall_delay - start)
    drdy = pulses([edges[3] + 0.2e-9], PERIOD)
    zeros = np.zeros_like(GRID)
    write_table(path, HEADER, [GRID, clock, zeros, zeros, zeros, zeros, zeros,
                               columns["dout3"], zeros, columns["dout1"], zeros, drdy])


@pytest.mark.parametrize("dout3_edges, dout1_edges", [
    ((0.22e-9, 0.40e-9), (0.27e-9, 0.31e-9)),
    ((0.40e-9, 0.22e-9), (0.31e-9, 0.27e-9)),
    ((0.22e-9, 0.31e-9), (0.27e-9, 0.40e-9)),
    ((0.31e-9, 0.27e-9), (0.40e-9, 0.22e-9)),
])
def test_unequal_delays_within_the_outputs(tmp_path, dout3_edges, dout1_edges):
    path = tmp_path / "reset.dat"
    record_edges(path, dout3_edges, dout1_edges)
    shortest, longest = output_timing(path, 1.2)["dout"]
    assert shortest == pytest.approx(0.22e-9, abs=10e-12)
    assert longest == pytest.approx(0.40e-9, abs=10e-12)
