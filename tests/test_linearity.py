"""zebsel linearity tests"""

import numpy as np
import pytest

from meas.linearity import (
    codes_from_transitions,
    ideal_codes,
    ideal_transitions,
    largest_magnitude,
    linearity,
    transition_levels,
)

# ramp with 0.1 mV steps, 0.002 LSB
FINE = np.linspace(0.1, 1.1, 10001)
TIGHT = 0.005


def converter(transitions, inputs=FINE):
    return linearity(inputs, codes_from_transitions(inputs, transitions))


def from_dnl(widths_lsb):
    """Transitions of a converter whose codes 1 to 14 have DNL widths_lsb[k] at index k."""
    levels = ideal_transitions()
    for k in range(2, 16):
        levels[k] = levels[k - 1] + 0.05 * (1 + widths_lsb[k - 1])
    return levels


def test_ideal_quantiser():
    print("ideal quantiser on a fine ramp")
    result = linearity(FINE, ideal_codes(FINE))
    assert result.codes_seen == 16
    assert result.missing_codes == []
    assert not result.ideal_reference
    assert result.dnl_lsb < TIGHT
    assert result.inl_lsb < TIGHT
    assert abs(result.offset_signed_lsb) < TIGHT
    assert abs(result.gain_error_signed_lsb) < TIGHT
    assert result.lsb_v == pytest.approx(0.05, abs=1e-4)
    assert np.allclose(result.transitions[1:], 0.2 + 0.05 * np.arange(1, 16), atol=1e-4)


def test_ideal_quantiser_on_spec_ramp():
    print("ideal quantiser on the 128-conversion ramp")
    inputs = np.linspace(0.175, 1.025, 128)
    result = linearity(inputs, ideal_codes(inputs))
    step_lsb = (inputs[1] - inputs[0]) / 0.05
    assert result.codes_seen == 16
    assert result.dnl_lsb <= step_lsb
    assert result.inl_lsb <= step_lsb


def test_moved_transition():
    print("T(5) up by 20 mV")
    levels = ideal_transitions()
    levels[5] += 0.020
    result = converter(levels)
    assert result.transitions[5] == pytest.approx(0.470, abs=1e-4)
    assert result.dnl[4] == pytest.approx(+0.4, abs=TIGHT)
    assert result.dnl[5] == pytest.approx(-0.4, abs=TIGHT)
    assert result.inl[5] == pytest.approx(+0.4, abs=TIGHT)
    others = [k for k in range(1, 15) if k not in (4, 5)]
    assert np.all(np.abs(result.dnl[others]) < TIGHT)
    assert np.all(np.abs(np.delete(result.inl[1:], 4)) < TIGHT)
    assert result.dnl_lsb == pytest.approx(0.4, abs=TIGHT)
    assert result.inl_lsb == pytest.approx(0.4, abs=TIGHT)


def test_transition_moved_down_gives_negative_inl():
    print("T(10) down by 15 mV")
    levels = ideal_transitions()
    levels[10] -= 0.015
    result = converter(levels)
    assert result.inl[10] == pytest.approx(-0.3, abs=TIGHT)
    assert result.dnl[9] == pytest.approx(-0.3, abs=TIGHT)
    assert result.dnl[10] == pytest.approx(+0.3, abs=TIGHT)
    assert result.inl_lsb == pytest.approx(0.3, abs=TIGHT)


def test_missing_code():
    print("code 7 missing")
    levels = ideal_transitions()
    levels[7] = levels[8]
    result = converter(levels)
    assert result.missing_codes == [7]
    assert result.codes_seen == 15
    assert result.dnl[7] == -1.0
    assert result.dnl[6] == pytest.approx(+1.0, abs=TIGHT)
    assert result.dnl_lsb == pytest.approx(1.0, abs=TIGHT)


@pytest.mark.parametrize("shift, expected", [(0.030, 0.6), (-0.030, -0.6)])
def test_offset_sign(shift, expected):
    print(f"all transitions moved by {shift * 1e3:+.0f} mV")
    result = converter(ideal_transitions() + shift)
    assert result.offset_signed_lsb == pytest.approx(expected, abs=TIGHT)
    assert result.offset_lsb == pytest.approx(abs(expected), abs=TIGHT)
    assert abs(result.gain_error_signed_lsb) < TIGHT
    assert result.dnl_lsb < TIGHT
    assert result.inl_lsb < TIGHT


@pytest.mark.parametrize("lsb, expected", [(0.055, +1.4), (0.045, -1.4)])
def test_gain_error_sign(lsb, expected):
    print(f"transitions {lsb * 1e3:.0f} mV apart from 0.25 V")
    levels = 0.25 + lsb * (np.arange(16) - 1.0)
    levels[0] = np.nan
    result = converter(levels)
    assert result.lsb_v == pytest.approx(lsb, abs=1e-4)
    assert result.gain_error_signed_lsb == pytest.approx(expected, abs=TIGHT)
    assert result.gain_error_lsb == pytest.approx(abs(expected), abs=TIGHT)
    assert abs(result.offset_signed_lsb) < TIGHT
    assert result.dnl_lsb < TIGHT
    assert result.inl_lsb < TIGHT


@pytest.mark.parametrize("values", [[0.3, -0.7, 0.1], [-0.7, 0.3, 0.1], [0.7, -0.3], [-0.3, 0.7]])
def test_largest_magnitude_in_both_orders(values):
    assert largest_magnitude(values) == pytest.approx(0.7)


def test_largest_magnitude_skips_missing_values():
    assert largest_magnitude([np.nan, -0.2, np.nan]) == pytest.approx(0.2)
    assert largest_magnitude([np.nan, np.nan]) is None


@pytest.mark.parametrize(
    "first, second",
    [(+0.30, -0.45), (-0.45, +0.30), (+0.45, -0.30), (-0.30, +0.45)],
)
def test_worst_dnl_in_both_orders(first, second):
    print(f"DNL {first:+.2f} at code 3 and {second:+.2f} at code 9")
    widths = np.zeros(15)
    widths[3] = first
    widths[9] = second
    widths[12] = -(first + second)
    result = converter(from_dnl(widths))
    assert result.dnl[3] == pytest.approx(first, abs=TIGHT)
    assert result.dnl[9] == pytest.approx(second, abs=TIGHT)
    assert result.dnl_lsb == pytest.approx(0.45, abs=TIGHT)
    assert result.inl_lsb == pytest.approx(max(abs(first), abs(first + second)), abs=TIGHT)


def test_straddle_on_monotonic_record():
    print("count rule against the straddle midpoints on an uneven ramp")
    generator = np.random.default_rng(7)
    inputs = np.sort(generator.uniform(0.17, 1.03, 300))
    codes = ideal_codes(inputs)
    levels = transition_levels(inputs, codes)
    for k in range(1, 16):
        above = np.flatnonzero(codes >= k)[0]
        assert levels[k] == pytest.approx(0.5 * (inputs[above - 1] + inputs[above]), abs=1e-12)


def test_flickering_code_counts():
    print("code flickering at transition 4")
    inputs = np.array([0.40, 0.41, 0.42, 0.43, 0.44, 0.45])
    codes = np.array([3, 3, 4, 3, 4, 4])
    levels = transition_levels(inputs, codes)
    assert levels[4] == pytest.approx(0.425)
    assert np.isnan(levels[3]) and np.isnan(levels[5])

    # shuffle the record to show the order of conversions does not matter
    order = np.array([5, 0, 3, 1, 4, 2])
    assert transition_levels(inputs[order], codes[order])[4] == pytest.approx(0.425)
    assert transition_levels(inputs, np.sort(codes))[4] == pytest.approx(0.425)


def test_ideal_reference_without_code_15():
    print("ramp that never reaches code 15")
    inputs = np.linspace(0.175, 0.93, 5000)
    levels = ideal_transitions()
    levels[5] += 0.020
    result = linearity(inputs, codes_from_transitions(inputs, levels))
    assert result.ideal_reference
    assert 15 in result.missing_codes
    assert result.lsb_v == 0.05
    assert result.gain_error_lsb is None and result.gain_error_signed_lsb is None
    assert abs(result.offset_signed_lsb) < TIGHT
    assert result.inl[5] == pytest.approx(0.4, abs=TIGHT)
    assert np.isnan(result.inl[15]) and np.isnan(result.dnl[14])
    assert result.dnl_lsb == pytest.approx(0.4, abs=TIGHT)


def test_ideal_reference_without_codes_14_and_15():
    print("ramp that stops below transition 14")
    inputs = np.linspace(0.175, 0.88, 5000)
    result = linearity(inputs, ideal_codes(inputs))
    assert result.ideal_reference
    assert result.missing_codes == [14, 15]
    assert result.dnl[14] == -1.0
    assert np.isnan(result.dnl[13])
    assert result.dnl_lsb == 1.0


def test_ideal_reference_without_code_0():
    print("ramp that starts above transition 1")
    inputs = np.linspace(0.26, 1.025, 5000)
    levels = ideal_transitions() + 0.010
    result = linearity(inputs, codes_from_transitions(inputs, levels))
    assert result.ideal_reference
    assert result.missing_codes == [0]
    assert result.offset_lsb is None and result.gain_error_lsb is None
    assert np.isnan(result.inl[1]) and np.isnan(result.dnl[1])
    assert result.inl[2] == pytest.approx(0.2, abs=TIGHT)
    assert result.inl_lsb == pytest.approx(0.2, abs=TIGHT)
    assert result.dnl_lsb < TIGHT


@pytest.mark.parametrize("codes", [[0, 16], [-1, 3], [0.5, 2]])
def test_bad_codes_rejected(codes):
    with pytest.raises(ValueError):
        linearity([0.3, 0.4], codes)
