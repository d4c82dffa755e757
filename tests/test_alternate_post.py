"""zebsel alternating-input post-processing tests"""

import numpy as np
import pytest

from conftest import ROOT
from postscript import figures, run_script, write_table

SCRIPT = ROOT / "meas" / "alternate_post.py"
PERIOD = 12.5e-9
TC = PERIOD / 3
AVDD = 3.0
DVDD = 1.08
EDGE = 60e-12
SHIFTER = 0.8e-9
LOAD_AFTER_START = 5 * TC
CONVERSIONS = 30
HEADER = ("time v(clk) v(vin_s) v(xdut.sample_a) v(xdut.cstrobe_d) v(xdut.fstrobe_d) "
          "v(xdut.c0_d) v(xdut.c1_d) v(xdut.c2_d) v(xdut.f0_d) v(xdut.f1_d) v(xdut.f2_d) "
          "v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)")


def levels(grid, changes, start, high):
    """Logic signal that starts at start and takes each (time, bit) with an EDGE ramp."""
    times, values = [0.0], [start * high]
    for time, bit in sorted(changes):
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [values[-1], bit * high]
    return np.interp(grid, times, values)


class Record:
    """Synthetic alternate.dat: alternating inputs, their codes, strobes and decisions."""

    def __init__(self, codes=None, fine_delays=None, coarse_delays=None):
        inputs = np.where(np.arange(CONVERSIONS) % 2 == 0, 0.47, 0.502)
        self.inputs = inputs
        self.codes = list(codes) if codes is not None else [5 if v < 0.49 else 6 for v in inputs]
        self.fine_delays = fine_delays or [2.0e-9] * CONVERSIONS
        self.coarse_delays = coarse_delays or [2.0e-9] * CONVERSIONS
        starts = 6 * TC + PERIOD * np.arange(CONVERSIONS)
        end = starts[-1] + LOAD_AFTER_START + 2 * TC
        grid = np.sort(np.concatenate([np.linspace(0, end, 40000), [end]]))

        # clock, phases and decisions of each conversion
        clock_rises = np.arange(0, end, TC)
        clock = [(t, 1) for t in clock_rises] + [(t + TC / 2, 0) for t in clock_rises]
        holds = starts + TC + SHIFTER
        sample = [(t, 0) for t in holds] + [(t + 2 * TC, 1) for t in holds]
        coarse, fine, coarse_bits, fine_bits, outputs = [], [], [], [], []
        for index, start in enumerate(starts):
            coarse_launch, fine_launch = start + 1.5 * TC, start + 2.5 * TC
            coarse += [(coarse_launch + 0.3e-9, 1), (start + 3 * TC + 0.3e-9, 0)]
            fine += [(fine_launch + 0.3e-9, 1), (start + 3 * TC + 0.3e-9, 0)]
            coarse_bits.append((coarse_launch + self.coarse_delays[index], index % 2))
            fine_bits.append((fine_launch + self.fine_delays[index], index % 2))
            outputs.append((start + LOAD_AFTER_START + 0.2e-9, self.codes[index]))

        # draw the columns in the order of the header
        vin = np.interp(grid, holds, inputs)
        drdy = [(t, 1) for t, _ in outputs] + [(t + TC, 0) for t, _ in outputs]
        self.columns = [grid, levels(grid, clock, 0, DVDD), vin, levels(grid, sample, 1, AVDD),
                        levels(grid, coarse, 0, DVDD), levels(grid, fine, 0, DVDD)]
        self.columns += [levels(grid, coarse_bits, 0, DVDD) for _ in range(3)]
        self.columns += [levels(grid, fine_bits, 0, DVDD) for _ in range(3)]
        for bit in (3, 2, 1, 0):
            self.columns.append(levels(grid, [(t, (code >> bit) & 1) for t, code in outputs], 0, DVDD))
        self.columns.append(levels(grid, drdy, 0, DVDD))

    def write(self, folder):
        write_table(folder / "alternate.dat", HEADER, self.columns)


WINDOWS = {"coarse_arrival_min": 1.2, "coarse_arrival_max": 5.5, "fine_arrival_min": 1.8, "fine_arrival_max": 6.5}


def run(folder, windows=WINDOWS):
    constraints = folder / "constraint.sdc"
    constraints.write_text("".join(f"set {name} {value}\n" for name, value in windows.items()))
    return run_script(SCRIPT, folder, ["--constraints", str(constraints)], AVDD, DVDD)


def test_right_codes_and_arrivals(tmp_path):
    print("codes beside tap 6 give no error, and the decisions arrive 2.0 ns after their edges")
    Record().write(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_errors"] == 0
    for name in ("fine_arrival_ns", "fine_earliest_ns", "coarse_arrival_ns", "coarse_earliest_ns"):
        assert values[name] == pytest.approx(2.0, abs=0.02), name
    assert values["input_delay_margin_ns"] == pytest.approx(0.2, abs=0.02)


def test_codes_beyond_the_transition_are_errors(tmp_path):
    print("code 7 at 0.502 V and code 6 at 0.47 V are errors, code 5 at 0.502 V is not")
    codes = [5 if index % 2 == 0 else 6 for index in range(CONVERSIONS)]
    codes[3], codes[5], codes[8] = 7, 5, 6
    Record(codes=codes).write(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code_errors"] == 2


@pytest.mark.parametrize("late", [4, 25])
def test_latest_arrival_wins(tmp_path, late):
    print(f"one fine decision 5.9 ns and one coarse decision 4.7 ns after their edges, in conversion {late}")
    fine = [1.5e-9] * CONVERSIONS
    coarse = [2.5e-9] * CONVERSIONS
    fine[late], fine[30 - late] = 5.9e-9, 3.1e-9
    coarse[30 - late], coarse[late] = 4.7e-9, 2.9e-9
    Record(fine_delays=fine, coarse_delays=coarse).write(tmp_path)
    values = figures(run(tmp_path).stdout)
    assert values["fine_arrival_ns"] == pytest.approx(5.9, abs=0.02)
    assert values["coarse_arrival_ns"] == pytest.approx(4.7, abs=0.02)
    assert values["fine_earliest_ns"] == pytest.approx(1.5, abs=0.02)
    assert values["coarse_earliest_ns"] == pytest.approx(2.5, abs=0.02)
    assert values["input_delay_margin_ns"] == pytest.approx(-0.3, abs=0.02)


@pytest.mark.parametrize("name, value, margin", [("fine_arrival_max", 5.0, -0.9), ("coarse_arrival_min", 2.8, -0.3)])
def test_arrival_outside_its_window(tmp_path, name, value, margin):
    print(f"{name} at {value} ns leaves the arrivals {margin} ns outside their window")
    fine = [1.9e-9] * CONVERSIONS
    fine[7] = 5.9e-9
    Record(fine_delays=fine, coarse_delays=[2.5e-9] * CONVERSIONS).write(tmp_path)
    result = run(tmp_path, dict(WINDOWS, **{name: value}))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["input_delay_margin_ns"] == pytest.approx(margin, abs=0.02)


def test_missing_window_fails(tmp_path):
    print("constraints without fine_arrival_max fail")
    Record().write(tmp_path)
    windows = {name: value for name, value in WINDOWS.items() if name != "fine_arrival_max"}
    result = run(tmp_path, windows)
    assert result.returncode != 0
    assert "fine_arrival_max" in result.stderr


def test_missing_record_fails(tmp_path):
    print("a run without alternate.dat fails")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_garbled_record_fails(tmp_path):
    print("a record with a word in a row fails")
    Record().write(tmp_path)
    path = tmp_path / "alternate.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_record_fails(tmp_path):
    print("a record cut after 20 conversions fails")
    Record().write(tmp_path)
    path = tmp_path / "alternate.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "expected" in result.stderr
