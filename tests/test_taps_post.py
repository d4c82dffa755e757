"""zebsel taps post-processing tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from postscript import figures, run_script, write_table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "meas" / "taps_post.py"
PLOT = ROOT / "meas" / "plot_taps.py"
PERIOD = 12.5e-9
TC = PERIOD / 3
SHIFTER = 0.4e-9
EDGE = 100e-12
CLOCK_TO_Q = 50e-12
AVDD = 3.3
DVDD = 1.2
GAIN = 5.0
GAIN_INPUT = 0.01
PEDESTAL = -0.0012
# vh stays at its held value this long after the hold, as the bench's switch transient ends
HOLD_SETTLE = 0.5e-9
# 17 inputs 3 mV above a coarse tap, then 8 inputs 20 mV inside the top or bottom of a quarter
PAIRS = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0]
INSIDE = [0, 3, 1, 2, 3, 0, 2, 1]
SEQUENCE = PAIRS + INSIDE
OFFSETS = [0.003] * len(PAIRS) + [0.18, 0.02] * (len(INSIDE) // 2)
NAMES = (
    "time v(vin) v(xdut.vh) v(xdut.sample) v(xdut.cstrobe_ab) v(xdut.fstrobe_ab) v(xdut.connect) "
    "v(xdut.fin1) v(xdut.fin2) v(xdut.fin3) pf1 pf2 pf3 pc1 pc2 pc3 gain_out "
    "v(dout3) v(dout2) v(dout1) v(dout0) v(drdy) " + " ".join(f"v(xdut.t{k})" for k in range(1, 16))
    + " v(xdut.c0b) v(xdut.c1b) v(xdut.c2b)"
    + " v(xdut.fs0) v(xdut.fr0) v(xdut.fs1) v(xdut.fr1) v(xdut.fs2) v(xdut.fr2)"
)
FINE_OUTPUTS = 6

# taps and fine inputs stay at their final values this long before the next sample phase
SETTLED = 0.6e-9

# tap disturbance at the coarse strobe, the fine strobe and the end of C
TAP_AT_COARSE = -0.0008
TAP_AT_FINE = 0.0010


def tap_level(k):
    return 0.2 + 0.05 * k


def edge_signal(grid, changes, start):
    """Piecewise-linear signal that moves to each (time, value) over EDGE, centred on time."""
    times, values = [0.0], [start]
    for time, value in sorted(changes):
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [values[-1], value]
    return np.interp(grid, times, values)


class Taps:
    """Synthetic taps.dat whose figures are set by the planted errors (mV).

    tap_errors and decisions map (conversion, comparator) to an error, comparators 1..3 being
    fine for tap_errors and 0..5 (coarse 1..3, fine 1..3) for decisions. changes holds the
    change of vh from hold to fine strobe for every conversion. flips maps a conversion to the
    quarter that its coarse latches select instead of its own. fine_delays maps (conversion,
    fine comparator 1..3) to the delay in ns from the fine strobe to its set or reset, and
    resets lists the pairs that raise reset instead of set."""

    def __init__(self, quarters=SEQUENCE, offsets=OFFSETS, tap_errors=None, decisions=None, changes=None,
                 wrong=None, flips=None, end_bump=0.0, cut=True, fine_delays=None, resets=()):
        count = len(quarters)
        self.quarters = list(quarters)
        self.offsets = list(offsets)[:count]
        self.inputs = [0.2 + 0.2 * s + above for s, above in zip(quarters, self.offsets)]
        self.selected = list(quarters)
        for n, s in (flips or {}).items():
            self.selected[n] = s
        self.held = [x + PEDESTAL for x in self.inputs]
        self.changes = changes if changes is not None else [0.5 + 0.3 * s for s in quarters]
        tap_errors = tap_errors or {}
        decisions = decisions or {}

        # set the phase instants
        starts = 2e-9 + PERIOD * np.arange(count + 1)
        self.holds = starts + TC + SHIFTER
        self.coarse = starts + 1.5 * TC + SHIFTER
        self.connects = starts + 2 * TC + SHIFTER
        self.fine = starts + 2.5 * TC + SHIFTER
        self.ends = starts + 3 * TC + SHIFTER
        tracks = np.concatenate([[1e-9], self.ends])
        loads = starts[:count] + 5 * TC + CLOCK_TO_Q
        end = loads[-1] + 2 * TC if cut else self.ends[count - 1] + 0.6 * TC
        holds = self.holds if cut else self.holds[:count]

        # fill in small background errors so that no comparator reads exactly zero
        self.tap_errors = {(n, j): 0.1 * j * (-1) ** n for n in range(count) for j in (1, 2, 3)}
        self.tap_errors.update(tap_errors)
        self.decisions = {(n, c): 0.2 * (c + 1) * (-1) ** (n + c) for n in range(count) for c in range(6)}
        self.decisions.update(decisions)
        self.fine_delays = {(n, j): 0.9 + 0.05 * j + 0.01 * (n % 4) for n in range(count) for j in (1, 2, 3)}
        self.fine_delays.update(fine_delays or {})

        # draw vh, the fine inputs, the taps and the preamp outputs
        vh = [(0.0, self.held[0])]
        fins = {j: [(0.0, self.inputs[0])] for j in (1, 2, 3)}
        taps = {k: [(0.0, tap_level(k))] for k in range(1, 16)}
        coarse = {k: [(0.0, 0.0)] for k in (1, 2, 3)}
        fine = {j: [(0.0, 0.0)] for j in (1, 2, 3)}
        for n, (s, x, held) in enumerate(zip(self.selected, self.inputs, self.held)):
            change = 1e-3 * self.changes[n]
            track, hold = tracks[n], self.holds[n]
            settled = track + 1e-9
            vh += [(track, vh[-1][1]), (settled, held), (hold, held), (hold + HOLD_SETTLE, held),
                   (self.coarse[n], held + 0.4 * change),
                   (self.fine[n], held + change), (self.ends[n], held + 1.3 * change)]
            for k in range(1, 16):
                level = tap_level(k)
                taps[k] += [(hold, level), (self.coarse[n], level + TAP_AT_COARSE), (self.connects[n], level),
                            (self.fine[n], level + TAP_AT_FINE), (self.ends[n] - SETTLED, level),
                            (self.ends[n] - 0.3e-9, level), (self.ends[n] - 0.2e-9, level + 1e-3 * end_bump),
                            (self.ends[n], level)]
            for j in (1, 2, 3):
                final = tap_level(4 * s + j)
                fins[j] += [(track, fins[j][-1][1]), (settled, x), (self.connects[n], x),
                            (self.fine[n], final + 1e-3 * self.tap_errors[(n, j)]), (self.ends[n] - SETTLED, final),
                            (self.ends[n], final)]
                difference = held + change - final + 1e-3 * self.decisions[(n, 2 + j)]
                fine[j] += [(track, fine[j][-1][1]), (track + 0.3e-9, 0.0), (self.connects[n], 0.0),
                            (self.fine[n], GAIN * difference), (self.ends[n] - 0.1e-9, 1.2 * GAIN * difference)]
            for k in (1, 2, 3):
                difference = held + 0.4 * change - tap_level(4 * k) - TAP_AT_COARSE + 1e-3 * self.decisions[(n, k - 1)]
                coarse[k] += [(track, coarse[k][-1][1]), (track + 0.3e-9, 0.0), (hold, 0.0),
                              (self.coarse[n], GAIN * difference), (self.coarse[n] + 0.5 * TC, 1.2 * GAIN * difference)]

        # set the codes, one of them wrong where asked
        self.ideal = [4 * s + int((above - 0.0012) / 0.05) for s, above in zip(quarters, self.offsets)]
        self.codes = list(self.ideal)
        for n, code in (wrong or {}).items():
            self.codes[n] = code

        # build an uneven time grid through every breakpoint, with a repeated point
        points = [t for series in (vh, *fins.values(), *taps.values(), *coarse.values(), *fine.values())
                  for t, _ in series]
        decided = [self.fine[n] + 1e-9 * delay for (n, _), delay in self.fine_delays.items()]
        edges = np.concatenate([holds, self.coarse, self.coarse + 0.5 * TC, self.connects, self.fine,
                                self.ends, tracks, loads, loads + TC, decided])
        generator = np.random.default_rng(5)
        grid = np.concatenate([[0.0, end], points, edges - EDGE / 2, edges + EDGE / 2,
                               generator.uniform(0, end, 3000)])
        grid = np.unique(grid[grid <= end])
        self.grid = np.insert(grid, 700, grid[700])

        # draw the phases and the outputs
        def piecewise(series):
            times, values = zip(*series)
            return np.interp(self.grid, times, values)

        g = self.grid
        sample = [(t, 0.0) for t in holds] + [(t, AVDD) for t in self.ends[:len(holds)]]
        vin = [(t, x) for t, x in zip(tracks, self.inputs)]
        columns = [g, edge_signal(g, vin, self.inputs[0]), piecewise(vh), edge_signal(g, sample, AVDD)]
        for falls, rises in ((self.coarse, self.coarse + 0.5 * TC), (self.fine, self.ends)):
            phase = [(t, 0.0) for t in falls[:count]] + [(t, AVDD) for t in rises[:count]]
            columns.append(edge_signal(g, phase, AVDD))
        connect = [(t, AVDD) for t in self.connects[:count]] + [(t, 0.0) for t in self.ends[:count]]
        columns.append(edge_signal(g, connect, 0.0))
        columns += [piecewise(fins[j]) for j in (1, 2, 3)]
        columns += [piecewise(fine[j]) for j in (1, 2, 3)]
        columns += [piecewise(coarse[k]) for k in (1, 2, 3)]
        columns.append(np.full_like(g, GAIN * GAIN_INPUT))
        for bit in (3, 2, 1, 0):
            columns.append(edge_signal(g, [(t, DVDD * ((c >> bit) & 1)) for t, c in zip(loads, self.codes)], 0.0))
        columns.append(edge_signal(g, [(t, DVDD) for t in loads] + [(t + TC, 0.0) for t in loads], 0.0))
        columns += [piecewise(taps[k]) for k in range(1, 16)]

        # latch each coarse decision shortly after its strobe, qb low for c = 1
        for k in range(3):
            levels = [(t + 0.2e-9, 0.0 if s > k else AVDD)
                      for t, s in zip(self.coarse[:count], self.selected)]
            columns.append(edge_signal(g, levels, AVDD))

        # raise one fine output after each fine strobe until the strobe ends, or 0.5 ns
        # after a decision that comes later
        for j in (1, 2, 3):
            for reset in (False, True):
                pulses = []
                for n in range(count):
                    if ((n, j) in resets) == reset:
                        rise = self.fine[n] + 1e-9 * self.fine_delays[(n, j)]
                        pulses += [(rise, AVDD), (max(self.ends[n], rise + 0.5e-9), 0.0)]
                columns.append(edge_signal(g, pulses, 0.0))
        self.columns = columns

    def write(self, path):
        return write_table(path, NAMES, self.columns)


def run(folder, *arguments, environment=None):
    return run_script(SCRIPT, folder, arguments, AVDD, DVDD, environment, timeout=60)


def table_rows(stdout):
    """(previous, current, held, ideal, read, selected) of each printed conversion line."""
    rows = []
    for line in stdout.splitlines():
        tokens = line.split()
        if len(tokens) == 8 and tokens[0].isdigit() and tokens[2] == "to":
            rows.append((tokens[1], int(tokens[3]), float(tokens[4]), int(tokens[6]), tokens[7], int(tokens[5])))
    return rows


def checked_run(folder, taps, *arguments):
    taps.write(folder / "taps.dat")
    result = run(folder, *arguments)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout), result.stdout


def test_known_figures(tmp_path):
    print("standard sequence with a planted tap error, decision error and wrong code")
    taps = Taps(tap_errors={(5, 2): 3.7}, decisions={(9, 4): -2.9}, wrong={8: 5})
    values, stdout = checked_run(tmp_path, taps)
    assert values["tap_error_mv"] == pytest.approx(3.7, abs=2e-4)
    assert values["decision_error_mv"] == pytest.approx(2.9, abs=2e-4)
    assert values["preamp_gain"] == pytest.approx(GAIN, abs=2e-4)
    assert values["conversions"] == len(SEQUENCE)
    assert values["codes_right"] == len(SEQUENCE) - 1
    assert values["code_errors"] == 1
    assert values["codes_low_at_transition"] == 0
    assert "25 complete conversions, 1 cut off" in stdout
    assert values["coarse_flips"] == 0
    assert "largest tap error at conversion 6, fine comparator 2 (tap 2)" in stdout
    assert "largest decision error at conversion 10, fine comparator 2" in stdout

    # compare the conversion lines with the drawn record
    rows = table_rows(stdout)
    assert len(rows) == len(SEQUENCE)
    assert [row[1] for row in rows] == SEQUENCE
    assert [row[0] for row in rows] == ["-"] + [str(s) for s in SEQUENCE[:-1]]
    assert np.allclose([row[2] for row in rows], taps.inputs, atol=1e-6)
    assert [row[3] for row in rows] == taps.ideal
    assert [row[4] for row in rows] == [str(code) for code in taps.codes]
    assert rows[8][3] == 4 and rows[8][4] == "5"
    assert rows[17][3] == 3 and rows[18][3] == 12


def test_vh_change_per_pair(tmp_path):
    print("vh change of every pair against the drawn changes, inputs inside a quarter left out")
    changes = [0.5 + 0.3 * c + 0.1 * p for p, c in zip([0] + SEQUENCE[:-1], SEQUENCE)]
    changes[len(PAIRS):] = [9.0] * len(INSIDE)
    values, _ = checked_run(tmp_path, Taps(changes=changes))
    pairs = {f"vh_change_mv_q{p}{c}" for p in range(4) for c in range(4)}
    assert pairs == {name for name in values if name.startswith("vh_change_mv_q")}
    for p, c in zip(PAIRS[:-1], PAIRS[1:]):
        assert values[f"vh_change_mv_q{p}{c}"] == pytest.approx(0.5 + 0.3 * c + 0.1 * p, abs=2e-4)
    assert values["vh_change_mv"] == pytest.approx(1.7, abs=2e-4)
    assert values["vh_change_spread_mv"] == pytest.approx(0.3, abs=2e-4)


@pytest.mark.parametrize(
    "early, late, largest, spread",
    [(-2.6, +2.2, 2.6, 3.7), (+2.2, -2.6, 2.6, 3.9), (+2.6, -2.2, 2.6, 3.5), (-2.2, +2.6, 2.6, 3.3)],
)
def test_worst_vh_change_in_both_orders(tmp_path, early, late, largest, spread):
    print(f"vh change {early:+.1f} mV after 0 to 1 and {late:+.1f} mV after 3 to 2")
    previous = [0] + SEQUENCE[:-1]
    changes = [0.5 + 0.3 * c + 0.1 * p for p, c in zip(previous, SEQUENCE)]
    changes[2] = early
    changes[12] = late
    assert (previous[2], SEQUENCE[2]) == (0, 1) and (previous[12], SEQUENCE[12]) == (3, 2)
    values, _ = checked_run(tmp_path, Taps(changes=changes))
    assert values["vh_change_mv_q01"] == pytest.approx(early, abs=2e-4)
    assert values["vh_change_mv_q32"] == pytest.approx(late, abs=2e-4)
    assert values["vh_change_mv"] == pytest.approx(largest, abs=2e-4)
    assert values["vh_change_spread_mv"] == pytest.approx(spread, abs=2e-4)


def test_vh_change_is_a_mean_over_repeated_pairs(tmp_path):
    print("other sequence with the pairs 0 to 2 and 3 to 3 twice each")
    quarters = [3, 3, 2, 1, 0, 2, 3, 3, 1, 0, 2, 1, 2, 0, 3, 2, 1, 3]
    changes = [0.0] * len(quarters)
    changes[5], changes[10] = 1.0, 2.0
    changes[1], changes[7] = -0.4, -1.0
    changes[12] = 0.9
    values, stdout = checked_run(tmp_path, Taps(quarters, [0.006] * len(quarters), changes=changes),
                                 "--min-conversions", "18")
    present = {f"vh_change_mv_q{p}{c}" for p, c in zip(quarters[:-1], quarters[1:])}
    assert present == {name for name in values if name.startswith("vh_change_mv_q")}
    assert values["vh_change_mv_q02"] == pytest.approx(1.5, abs=2e-4)
    assert values["vh_change_mv_q33"] == pytest.approx(-0.7, abs=2e-4)
    assert values["vh_change_mv_q12"] == pytest.approx(0.9, abs=2e-4)
    assert values["vh_change_mv"] == pytest.approx(1.5, abs=2e-4)
    assert values["vh_change_spread_mv"] == pytest.approx(1.5, abs=2e-4)
    assert [row[1] for row in table_rows(stdout)] == quarters
    assert values["code_errors"] == 0


@pytest.mark.parametrize("flipped", [1, 3])
def test_fine_inputs_are_judged_against_the_selected_quarter(tmp_path, flipped):
    print(f"conversion 12 in quarter 3 selects quarter {flipped}, with a 2.3 mV tap error there")
    taps = Taps(flips={11: flipped}, tap_errors={(11, 2): 2.3})
    values, stdout = checked_run(tmp_path, taps)
    assert values["tap_error_mv"] == pytest.approx(2.3, abs=2e-4)
    assert values["coarse_flips"] == (1 if flipped != 3 else 0)
    assert table_rows(stdout)[11][5] == flipped
    assert f"fine comparator 2 (tap {4 * flipped + 2})" in stdout


def test_two_coarse_flips(tmp_path):
    print("conversions 5 and 20 select a neighbouring quarter")
    values, _ = checked_run(tmp_path, Taps(flips={4: 1, 19: 2}))
    assert values["coarse_flips"] == 2
    assert values["tap_error_mv"] < 1.0


def test_disturbance_at_the_next_sample_edge_is_ignored(tmp_path):
    print("every tap jumps by 20 mV 0.2 ns before the next sample phase")
    values, _ = checked_run(tmp_path, Taps(tap_errors={(7, 1): 2.6}, end_bump=20.0))
    assert values["tap_error_mv"] == pytest.approx(2.6, abs=2e-4)


@pytest.mark.parametrize("first, second", [(+3.1, -4.4), (-4.4, +3.1), (+4.4, -3.1), (-3.1, +4.4)])
def test_worst_tap_error_in_both_orders(tmp_path, first, second):
    print(f"tap error {first:+.1f} mV early and {second:+.1f} mV late")
    values, _ = checked_run(tmp_path, Taps(tap_errors={(4, 1): first, (13, 3): second}))
    assert values["tap_error_mv"] == pytest.approx(4.4, abs=2e-4)


@pytest.mark.parametrize("coarse, fine", [(+3.1, -4.4), (-4.4, +3.1), (+4.4, -3.1), (-3.1, +4.4)])
def test_worst_decision_error_in_both_orders(tmp_path, coarse, fine):
    print(f"decision error {coarse:+.1f} mV on coarse comparator 2 and {fine:+.1f} mV on fine comparator 1")
    values, _ = checked_run(tmp_path, Taps(decisions={(4, 1): coarse, (11, 3): fine}))
    assert values["decision_error_mv"] == pytest.approx(4.4, abs=2e-4)
    assert values["decision_error_near_mv"] == pytest.approx(4.4, abs=2e-4)


def test_near_decision_error_skips_far_comparators(tmp_path):
    print("large decision error on fine comparator 3, 147 mV from its tap")
    values, stdout = checked_run(tmp_path, Taps(decisions={(4, 3): 2.5, (6, 5): 7.0}))
    assert values["decision_error_mv"] == pytest.approx(7.0, abs=2e-4)
    assert values["decision_error_near_mv"] == pytest.approx(2.5, abs=2e-4)
    assert "largest decision error at conversion 7, fine comparator 3, -146.8 mV from its tap" in stdout


def test_gain_input_scales_the_decision(tmp_path):
    print("gain-input of 0.02 V halves the gain")
    values, _ = checked_run(tmp_path, Taps(), "--gain-input", "0.02")
    assert values["preamp_gain"] == pytest.approx(GAIN / 2, abs=2e-4)
    assert values["decision_error_mv"] > 100


def test_conversion_lines_are_not_figures(tmp_path):
    _, stdout = checked_run(tmp_path, Taps())
    rows = [line for line in stdout.splitlines() if table_rows(line)]
    assert len(rows) == len(SEQUENCE)
    assert all(" = " not in line for line in rows)


def test_period_option(tmp_path):
    values, stdout = checked_run(tmp_path, Taps(wrong={0: 1}), "--conversion-period", str(PERIOD))
    assert "12.500 ns" in stdout
    assert values["code_errors"] == 1 and values["codes_right"] == len(SEQUENCE) - 1


def test_record_without_a_cut_conversion(tmp_path):
    values, stdout = checked_run(tmp_path, Taps(cut=False))
    assert "0 cut off" in stdout
    assert values["conversions"] == len(SEQUENCE)
    assert values["codes_right"] == len(SEQUENCE) - 1
    assert "1 unpaired" not in stdout


def rewrite(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


def flat(column, value):
    """Edit that holds one column (index in NAMES) at a constant value."""
    def edit(lines):
        edited = [lines[0]]
        for line in lines[1:]:
            tokens = line.split()
            tokens[column] = f"{value:.6e}"
            edited.append(" " + " ".join(tokens))
        return edited
    return edit


@pytest.mark.parametrize(
    "name, edit, message",
    [
        ("header with 45 names", lambda lines: [lines[0].rsplit(" ", 1)[0]] + lines[1:], "45 vectors, 46 expected"),
        ("row with a column missing", lambda lines: lines[:40] + [lines[40].rsplit(" ", 1)[0]] + lines[41:],
         "line 41 has 45 columns"),
        ("non-numeric token", lambda lines: lines[:9] + [lines[9].replace(lines[9].split()[5], "nan?", 1)] + lines[10:],
         "not a number: 'nan?'"),
        ("no header", lambda lines: lines[1:], "not the vector names"),
        ("header only", lambda lines: lines[:1], "no rows"),
        ("sample never falls", flat(3, AVDD), "sample never falls through 1.65 V"),
        ("coarse strobe never falls", flat(4, AVDD), "cstrobeb never falls through 1.65 V"),
        ("sample held low", flat(3, 0.0), "sample never falls"),
        ("drdy never pulses", flat(21, 0.0), "drdy has no complete high pulse through 0.6 V"),
        ("inverted spare preamp", flat(16, -0.05), "the spare preamp does not amplify"),
    ],
)
def test_garbled_file_fails(tmp_path, name, edit, message):
    print(name)
    path = Taps().write(tmp_path / "taps.dat")
    rewrite(path, edit)
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("code, low, errors", [(3, 1, 0), (2, 0, 1), (5, 0, 1)])
def test_one_code_low_at_a_transition_is_counted_apart(tmp_path, code, low, errors):
    print(f"conversion 9, 3 mV above transition 4, reads {code}")
    values, _ = checked_run(tmp_path, Taps(wrong={8: code}))
    assert values["codes_low_at_transition"] == low
    assert values["code_errors"] == errors
    assert values["codes_right"] == len(SEQUENCE) - 1


def test_one_code_low_far_from_a_transition_is_an_error(tmp_path):
    print("conversion 19, 20 mV above transition 12, reads 11")
    taps = Taps(wrong={18: 11})
    assert taps.ideal[18] == 12 and taps.offsets[18] == 0.02
    values, _ = checked_run(tmp_path, taps)
    assert values["codes_low_at_transition"] == 0
    assert values["code_errors"] == 1


def test_fine_decision_known_delay(tmp_path):
    print("every fine comparator decides 1.234 ns after its strobe, some by reset")
    delays = {(n, j): 1.234 for n in range(len(SEQUENCE)) for j in (1, 2, 3)}
    resets = {(n, j) for n in range(len(SEQUENCE)) for j in (1, 2, 3) if (n + j) % 2}
    values, _ = checked_run(tmp_path, Taps(fine_delays=delays, resets=resets))
    assert values["fine_decision_ns"] == pytest.approx(1.234, abs=2e-4)


@pytest.mark.parametrize("first, second", [(1.71, 1.93), (1.93, 1.71)])
def test_slowest_fine_decision_in_both_orders(tmp_path, first, second):
    print(f"fine comparator 1 sets after {first} ns in conversion 4, comparator 3 resets after {second} ns in 18")
    taps = Taps(fine_delays={(3, 1): first, (17, 3): second}, resets={(17, 3)})
    values, stdout = checked_run(tmp_path, taps)
    assert values["fine_decision_ns"] == pytest.approx(1.93, abs=2e-4)
    where = "conversion 4, fine comparator 1" if first > second else "conversion 18, fine comparator 3"
    assert f"slowest fine decision at {where}" in stdout


@pytest.mark.parametrize("first, second", [(2.20, 2.40), (2.40, 2.20)])
def test_fine_decision_after_sample_rises_in_both_orders(tmp_path, first, second):
    print(f"fine comparator 2 decides {first} ns after its strobe in conversion 6, comparator 1 {second} ns in 12")
    taps = Taps(fine_delays={(5, 2): first, (11, 1): second})
    values, _ = checked_run(tmp_path, taps)
    assert values["fine_decision_late_ns"] == pytest.approx(2.40 - 0.5 * TC * 1e9, abs=2e-4)


def test_fine_decision_before_sample_rises_is_not_late(tmp_path):
    print("every fine comparator decides within 1.1 ns of its strobe")
    values, _ = checked_run(tmp_path, Taps())
    assert values["fine_decision_late_ns"] == 0


def test_fine_outputs_missing_fail(tmp_path):
    print("record written without the six fine outputs")
    path = Taps().write(tmp_path / "taps.dat")
    rewrite(path, lambda lines: [" ".join(line.split()[:-FINE_OUTPUTS]) for line in lines])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "40 vectors, 46 expected" in result.stderr
    assert " = " not in result.stdout


def test_fine_comparator_that_never_decides_fails(tmp_path):
    print("fine comparator 2 holds set and reset low throughout")
    path = Taps().write(tmp_path / "taps.dat")
    rewrite(path, flat(len(NAMES.split()) - 3, 0.0))
    rewrite(path, flat(len(NAMES.split()) - 4, 0.0))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "fine comparator 2 raises neither set nor reset" in result.stderr


def test_fine_output_high_at_the_strobe_fails(tmp_path):
    print("fine comparator 3 holds reset high throughout")
    path = Taps().write(tmp_path / "taps.dat")
    rewrite(path, flat(len(NAMES.split()) - 1, AVDD))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "freset3 is already above 1.65 V at the fine strobe of conversion 1" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "taps.dat does not exist" in result.stderr


def test_too_few_conversions_fail(tmp_path):
    print("record of 16 conversions")
    Taps(SEQUENCE[:16]).write(tmp_path / "taps.dat")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "16 complete conversions, at least 25 are needed" in result.stderr
    assert run(tmp_path, "--min-conversions", "16").returncode == 0


def test_missing_phase_edge_fails(tmp_path):
    print("fine strobe missing in one conversion")
    taps = Taps()
    path = taps.write(tmp_path / "taps.dat")
    inside = (taps.grid > taps.fine[6] - 0.2e-9) & (taps.grid < taps.ends[6] + 0.2e-9)

    def edit(lines):
        edited = [lines[0]]
        for line, drop in zip(lines[1:], inside):
            tokens = line.split()
            if drop:
                tokens[5] = f"{AVDD:.6e}"
            edited.append(" " + " ".join(tokens))
        return edited

    rewrite(path, edit)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "does not see cstrobeb fall, fstrobeb fall and sample rise in that order" in result.stderr


@pytest.mark.parametrize(
    "environment, message",
    [({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"), ({"SIGNOFF_DVDD": "1.2V"}, "SIGNOFF_DVDD is not a number")],
)
def test_bad_supply_fails(tmp_path, environment, message):
    Taps().write(tmp_path / "taps.dat")
    result = run(tmp_path, environment=environment)
    assert result.returncode != 0
    assert message in result.stderr


def test_plot(tmp_path):
    print("plot of the synthetic record")
    path = Taps().write(tmp_path / "taps.dat")
    output = tmp_path / "taps.png"
    env = dict(os.environ, SIGNOFF_VDD=str(AVDD))
    result = subprocess.run([sys.executable, str(PLOT), str(path), "--output", str(output)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size < 150_000
    with open(output, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (900, 600)
