"""zebsel ramp post-processing tests"""

import csv
from pathlib import Path

import numpy as np
import pytest

from meas.linearity import codes_from_transitions, ideal_transitions
from meas.ramp_post import pair_codes
from postscript import figures, run_script, write_table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "meas" / "ramp_post.py"
PERIOD = 12.5e-9
TC = PERIOD / 3
AVDD = 3.3
DVDD = 1.2
EDGE = 100e-12
CLOCK_TO_Q = 50e-12
VALID = 128
RESET = 2
STEP = (1.025 - 0.175) / (VALID - 1)
HEADER = "time v(vin) v(sample) v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)"


def snapped(levels):
    """Put each transition midway between two hold inputs so the ramp recovers it exactly."""
    levels = np.array(levels, dtype=float)
    index = np.round((levels[1:] - 0.175) / STEP - 0.5)
    levels[1:] = 0.175 + (index + 0.5) * STEP
    return levels


def step_signal(grid, changes, start):
    """Piecewise-linear signal that moves to each (time, value) over EDGE, centred on time."""
    times, values = [0.0], [start]
    for time, value in changes:
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [values[-1], value]
    return np.interp(grid, times, values)


class Ramp:
    """Synthetic ramp.dat with its hold inputs, codes and both edges of sample."""

    def __init__(self, levels, shifter=0.4e-9, drdy_late=0.0):
        starts = 2e-9 + PERIOD * np.arange(RESET + VALID + 1)
        self.falls = starts + TC + shifter
        self.rises = self.falls + 2 * TC
        slope = STEP / PERIOD
        self.vin = lambda t: 0.175 + slope * (t - self.falls[RESET])
        self.held = self.vin(self.falls[RESET:RESET + VALID])
        self.tracked = self.vin(self.rises[RESET:RESET + VALID])
        self.codes = codes_from_transitions(self.held, levels)
        loads = starts[RESET:RESET + VALID] + 5 * TC + CLOCK_TO_Q + drdy_late
        end = loads[-1] + 2 * TC

        # build an uneven time grid with a repeated point
        generator = np.random.default_rng(11)
        edges = np.concatenate([self.falls, self.rises, loads, loads + TC])
        corners = np.concatenate([edges - EDGE / 2, edges + EDGE / 2])
        grid = np.concatenate([[0.0, end], corners, generator.uniform(0, end, 4000)])
        grid = np.sort(grid[grid <= end])
        self.grid = np.insert(grid, 500, grid[500])

        # draw the waveforms
        sample = [(t, 0.0) for t in self.falls] + [(t, AVDD) for t in self.rises]
        sample.sort()
        drdy = sorted([(t, DVDD) for t in loads] + [(t + TC, 0.0) for t in loads])
        self.columns = [self.grid, self.vin(self.grid), step_signal(self.grid, sample, AVDD)]
        for bit in (3, 2, 1, 0):
            levels_bit = [(t, DVDD * ((code >> bit) & 1)) for t, code in zip(loads, self.codes)]
            self.columns.append(step_signal(self.grid, levels_bit, 0.0))
        self.columns.append(step_signal(self.grid, drdy, 0.0))

    def write(self, path):
        return write_table(path, HEADER, self.columns)


def run(folder, *arguments, environment=None):
    arguments = ("--conversion-period", str(PERIOD), *arguments)
    return run_script(SCRIPT, folder, arguments, AVDD, DVDD, environment, timeout=30)


def straddle(inputs, codes):
    levels = np.full(16, np.nan)
    for k in range(1, 16):
        change = np.flatnonzero((codes[:-1] < k) & (codes[1:] >= k))
        if change.size:
            levels[k] = 0.5 * (inputs[change[0]] + inputs[change[0] + 1])
    return levels


def expected_figures(levels):
    lsb = (levels[15] - levels[1]) / 14
    dnl = np.diff(levels[1:]) / lsb - 1
    inl = (levels[1:] - levels[1] - lsb * np.arange(15)) / lsb
    return {
        "dnl_lsb": np.max(np.abs(dnl)),
        "inl_lsb": np.max(np.abs(inl)),
        "offset_signed_lsb": (levels[1] - 0.25) / 0.05,
        "gain_error_signed_lsb": (levels[15] - levels[1] - 0.70) / 0.05,
    }


@pytest.fixture
def uneven_levels():
    levels = ideal_transitions()
    levels[5] += 0.020
    levels[11] -= 0.013
    levels[15] += 0.009
    return snapped(levels)


def test_ramp_recovers_transitions(tmp_path, uneven_levels):
    print("synthetic ramp with moved transitions 5, 11 and 15")
    ramp = Ramp(uneven_levels)
    ramp.write(tmp_path / "ramp.dat")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("ramp_post:")
    assert lines[1] == "codes: " + " ".join(str(code) for code in ramp.codes)

    # compare figures with the transitions drawn into the record
    values = figures(result.stdout)
    expected = expected_figures(uneven_levels)
    assert values["codes_seen"] == 16
    assert values["conversions"] == VALID
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name
    assert values["offset_lsb"] == pytest.approx(abs(expected["offset_signed_lsb"]), abs=1e-4)
    assert values["gain_error_lsb"] == pytest.approx(abs(expected["gain_error_signed_lsb"]), abs=1e-4)
    assert expected["dnl_lsb"] > 0.3 and expected["gain_error_signed_lsb"] > 0.1

    # check the pairs file
    with open(tmp_path / "ramp_codes.csv") as handle:
        rows = list(csv.DictReader(handle))
    inputs = np.array([float(row["input_v"]) for row in rows])
    codes = np.array([int(row["code"]) for row in rows])
    assert np.allclose(inputs, ramp.held, atol=1e-7)
    assert np.array_equal(codes, ramp.codes)
    assert np.allclose(straddle(inputs, codes)[1:], uneven_levels[1:], atol=1e-7)


def test_hold_is_the_falling_edge(tmp_path, uneven_levels):
    ramp = Ramp(uneven_levels)
    ramp.write(tmp_path / "ramp.dat")
    result = run(tmp_path, "--file", str(tmp_path / "ramp.dat"))
    assert result.returncode == 0, result.stderr

    # The rising edge comes 2 Tc after the hold, about 4.5 mV higher on this ramp.
    wrong = expected_figures(straddle(ramp.tracked, ramp.codes))
    right = expected_figures(uneven_levels)
    assert abs(wrong["offset_signed_lsb"] - right["offset_signed_lsb"]) > 0.05
    values = figures(result.stdout)
    print(f"offset {values['offset_signed_lsb']} LSB, {wrong['offset_signed_lsb']:.4f} LSB on the rising edge")
    assert values["offset_signed_lsb"] == pytest.approx(right["offset_signed_lsb"], abs=1e-4)


@pytest.mark.parametrize("shifter", [0.1e-9, 0.4e-9, 0.9e-9])
def test_pairing_across_shifter_delay(tmp_path, uneven_levels, shifter):
    print(f"shifter delay {shifter * 1e9:.1f} ns")
    ramp = Ramp(uneven_levels, shifter=shifter)
    ramp.write(tmp_path / "ramp.dat")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    codes = [int(code) for code in result.stdout.splitlines()[1].split()[1:]]
    assert codes == ramp.codes.tolist()

    # pairing one conversion early or late moves every transition by a ramp step
    values = figures(result.stdout)
    for shift in (-1, 1):
        wrong = expected_figures(straddle(ramp.held, np.roll(ramp.codes, shift)))
        assert abs(wrong["offset_signed_lsb"] - values["offset_signed_lsb"]) > 0.1
    assert values["offset_signed_lsb"] == pytest.approx(expected_figures(uneven_levels)["offset_signed_lsb"], abs=1e-4)


def test_pair_codes_rule():
    starts = PERIOD * np.arange(6)
    for shifter in (0.1e-9, 0.9e-9):
        holds = starts + TC + shifter
        rises = starts[2:] + 5 * TC + CLOCK_TO_Q
        assert pair_codes(holds, rises, PERIOD).tolist() == [2, 3, 4, 5]

    # a drdy pulse with no hold near its own is left unpaired
    assert pair_codes([10e-9], [100e-9], PERIOD).tolist() == [-1]


def test_missing_top_code_uses_ideal_levels(tmp_path):
    print("ramp whose code 15 never appears")
    levels = ideal_transitions()
    levels[15] = 1.2
    Ramp(snapped(levels)).write(tmp_path / "ramp.dat")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "ideal levels" in result.stdout
    assert "code 15 never appears" in result.stdout
    values = figures(result.stdout)
    assert values["codes_seen"] == 15
    assert "gain_error_lsb" not in values and "gain_error_signed_lsb" not in values
    assert "gain_error_lsb is not computed" in result.stdout
    assert "offset_lsb" in values and "dnl_lsb" in values and "inl_lsb" in values


def garble(path, text):
    path.write_text(text)
    return path


GOOD_ROW = " 0.0 0.2 3.3 0 0 0 0 0\n"


@pytest.mark.parametrize(
    "name, content, message",
    [
        ("missing file", None, "does not exist"),
        ("empty file", "", "is empty"),
        ("header only", HEADER + "\n", "no rows"),
        ("seven columns", HEADER + "\n" + GOOD_ROW + " 1e-9 0.2 3.3 0 0 0 0\n", "line 3 has 7 columns"),
        ("non-numeric token", HEADER + "\n" + GOOD_ROW + " 1e-9 0.2 3.3 0 0 x 0 0\n", "not a number: 'x'"),
        ("no header", GOOD_ROW * 3, "not the vector names"),
        ("sample never falls", HEADER + "\n" + GOOD_ROW + " 1e-9 0.3 3.3 0 0 0 0 1.2\n", "sample never falls"),
    ],
)
def test_garbled_file_fails(tmp_path, name, content, message):
    print(name)
    if content is not None:
        garble(tmp_path / "ramp.dat", content)
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize(
    "environment, message",
    [
        ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
        ({"SIGNOFF_DVDD": None}, "SIGNOFF_DVDD is not set"),
        ({"SIGNOFF_DVDD": "1.2V"}, "SIGNOFF_DVDD is not a number"),
    ],
)
def test_bad_supply_fails(tmp_path, uneven_levels, environment, message):
    Ramp(uneven_levels).write(tmp_path / "ramp.dat")
    result = run(tmp_path, environment=environment)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
