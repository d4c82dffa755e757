"""zebsel SNDR tests"""

import math

import numpy as np
import pytest

from meas.linearity import ideal_codes
from meas.spectrum import enob, sndr_db

COUNT = 4096
CYCLES = 2047


def sine(count=COUNT, cycles=CYCLES, amplitude=0.4, offset=0.6, phase=0.3):
    n = np.arange(count)
    return offset + amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


@pytest.mark.parametrize("cycles", [101, 1021, 2047])
def test_ideal_4_bit_quantiser(cycles):
    value = sndr_db(ideal_codes(sine(cycles=cycles), bits=4), cycles)
    print(f"4-bit quantiser, {cycles} cycles: SNDR {value:.2f} dB")
    assert value == pytest.approx(6.02 * 4 + 1.76, abs=0.5)
    assert enob(value) == pytest.approx(4.0, abs=0.1)


def test_3_bit_quantiser_loses_6_db():
    four = sndr_db(ideal_codes(sine(), bits=4), CYCLES)
    three = sndr_db(ideal_codes(sine(), bits=3), CYCLES)
    print(f"SNDR {four:.2f} dB at 4 bits, {three:.2f} dB at 3 bits")
    assert three == pytest.approx(6.02 * 3 + 1.76, abs=0.5)
    assert four - three == pytest.approx(6.02, abs=0.5)


def test_volts_and_codes_agree():
    codes = ideal_codes(sine())
    volts = 0.2 + 0.05 * (codes + 0.5)
    assert sndr_db(volts, CYCLES) == pytest.approx(sndr_db(codes, CYCLES), abs=1e-9)


@pytest.mark.parametrize("ratio, expected", [(0.01, 40.0), (0.1, 20.0)])
@pytest.mark.parametrize("cycles", [101, 2047])
def test_second_harmonic(ratio, expected, cycles):
    print(f"second harmonic at {ratio} of the signal, {cycles} cycles")
    n = np.arange(COUNT)
    record = sine(cycles=cycles) + 0.4 * ratio * np.sin(2 * np.pi * 2 * cycles * n / COUNT + 1.1)
    assert sndr_db(record, cycles) == pytest.approx(expected, abs=1e-6)


def test_odd_record_length():
    count, cycles = 1001, 250
    n = np.arange(count)
    record = sine(count, cycles) + 0.004 * np.sin(2 * np.pi * 3 * cycles * n / count)
    assert sndr_db(record, cycles) == pytest.approx(40.0, abs=1e-6)


def test_nyquist_tone_counts_once():
    print("tone at Nyquist beside the signal")
    n = np.arange(COUNT)
    record = sine(cycles=1021) + 0.004 * (-1.0) ** n
    expected = 10 * math.log10((0.4**2 / 2) / 0.004**2)
    assert sndr_db(record, 1021) == pytest.approx(expected, abs=1e-6)


def test_dc_is_excluded():
    record = sine(offset=0.0) + 0.003 * np.sin(2 * np.pi * 5 * np.arange(COUNT) / COUNT)
    assert sndr_db(record + 7.0, CYCLES) == pytest.approx(sndr_db(record, CYCLES), abs=1e-9)


def test_enob():
    assert enob(25.84) == pytest.approx(4.0, abs=1e-3)
    assert enob(1.76) == 0.0


@pytest.mark.parametrize("cycles", [0, 1024, 2048, 3000, 10.5])
def test_bad_cycles_rejected(cycles):
    with pytest.raises(ValueError):
        sndr_db(sine(), cycles)
