"""zebsel reset post-processing tests"""

import numpy as np

from postscript import figures, run_script, write_table
from conftest import ROOT

SCRIPT = ROOT / "meas" / "reset_post.py"
AVDD = 3.3
DVDD = 1.2
TC = 12.5e-9 / 3
RELEASE = 1e-9 + 2 * TC - 30e-12
HEADER = ("time v(clk) v(rst_n) v(vin_s) v(xdut.sample_d) v(xdut.cstrobe_d) v(xdut.fstrobe_d) "
          "v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)")
GRID = np.arange(0, 70e-9, 10e-12)


def square(level, intervals):
    signal = np.zeros_like(GRID)
    for start, end in intervals:
        signal[(GRID >= start) & (GRID < end)] = level
    return signal


def write_run(folder, code=10, sequence=None, vin=0.725, early_sample=0.0):
    edges = [1e-9 + k * TC for k in range(17)]
    first = next(k for k, edge in enumerate(edges) if edge > RELEASE)
    clock = square(DVDD, [(edge, edge + TC / 2) for edge in edges])
    reset = square(DVDD, [(RELEASE, 1.0)])

    # states of each cycle after release, 0 sample (A), 1 coarse (B), 2 fine (C)
    # The coarse strobe runs from halfway through B, or from the start of a C that
    # follows no B, to the end of C; the fine strobe takes the second half of C.
    sequence = sequence or [0, 0, 0] + [1, 2, 0] * 4
    phases = [[], [], []]
    phases[0].append((0.0, edges[first] + 0.5e-9))
    for offset, state in enumerate(sequence):
        start = edges[first + offset]
        end = start + TC + 0.5e-9
        if state == 0:
            phases[0].append((start + 0.5e-9 - (early_sample if offset == 5 else 0.0), end))
        elif state == 1:
            phases[1].append((start + TC / 2 + 0.5e-9, end))
        else:
            phases[1].append((start + 0.5e-9, end))
            phases[2].append((start + TC / 2 + 0.5e-9, end))
    drdy_start = edges[first + 6]
    bits = [square(DVDD, [(drdy_start, 1.0)]) * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]
    drdy = square(DVDD, [(drdy_start, drdy_start + TC)])
    levels = [square(DVDD, phase) for phase in phases]
    columns = [GRID, clock, reset, np.full_like(GRID, vin), *levels, *bits, drdy]
    write_table(folder / "reset.dat", HEADER, columns)


def test_clean_release(tmp_path):
    print("phases in order and the right first code give no errors")
    write_run(tmp_path)
    result = run_script(SCRIPT, tmp_path, [], AVDD, DVDD)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["one_hot_errors"] == 0
    assert values["first_code_error"] == 0


def test_wrong_code_counts_lsb(tmp_path):
    print("a first code two below the input's code gives 2")
    write_run(tmp_path, code=8)
    result = run_script(SCRIPT, tmp_path, [], AVDD, DVDD)
    assert figures(result.stdout)["first_code_error"] == 2


def test_swapped_strobes_are_errors(tmp_path):
    print("a fine strobe before the coarse one breaks the order")
    write_run(tmp_path, sequence=[0, 0, 0, 2, 1, 0, 1, 2, 0, 1, 2, 0, 1, 2, 0])
    result = run_script(SCRIPT, tmp_path, [], AVDD, DVDD)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["one_hot_errors"] == 3


def test_sample_repeat_after_strobe_is_error(tmp_path):
    print("a second sample cycle after the first strobe breaks the order")
    write_run(tmp_path, sequence=[0, 0, 0, 1, 2, 0, 0, 1, 2, 0, 1, 2, 0, 1, 2])
    result = run_script(SCRIPT, tmp_path, [], AVDD, DVDD)
    assert figures(result.stdout)["one_hot_errors"] == 1


def test_sample_overlapping_a_strobe_is_error(tmp_path):
    print("a sample phase that starts 0.5 ns before the strobes end is an error, 50 ps is edge skew")
    write_run(tmp_path, early_sample=0.5e-9)
    assert figures(run_script(SCRIPT, tmp_path, [], AVDD, DVDD).stdout)["one_hot_errors"] == 1
    write_run(tmp_path, early_sample=0.05e-9)
    assert figures(run_script(SCRIPT, tmp_path, [], AVDD, DVDD).stdout)["one_hot_errors"] == 0


def test_missing_record_fails(tmp_path):
    print("a run without reset.dat fails")
    result = run_script(SCRIPT, tmp_path, [], AVDD, DVDD)
    assert result.returncode != 0
    assert "does not exist" in result.stderr
