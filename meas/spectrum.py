"""zebsel coherent-sine SNDR"""

import math

import numpy as np


def sndr_db(codes, cycles):
    """SNDR of a coherent sine of `cycles` periods in the record, without a window.

    The signal is bin `cycles` alone, DC is dropped and every other bin counts as noise and
    distortion. Codes or volts give the same result."""
    record = np.asarray(codes, dtype=float)
    count = record.size
    if record.ndim != 1 or count < 4:
        raise ValueError("the record must be 1-D with at least 4 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a finite number")
    if not 0 < cycles < count / 2 or cycles != int(cycles):
        raise ValueError(f"cycles must be an integer between 1 and {(count - 1) // 2}")
    if math.gcd(int(cycles), count) != 1:
        raise ValueError(f"cycles {cycles} and record length {count} must be coprime")

    # fold the spectrum to one side
    # Bins below Nyquist stand for two mirror images, so they are doubled and the Nyquist bin is not.
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0

    # split signal from the rest
    signal = power[int(cycles)]
    rest = power.sum() - signal
    if rest <= 0:
        return math.inf
    return float(10 * math.log10(signal / rest))


def enob(sndr):
    return (sndr - 1.76) / 6.02
