"""zebsel waveform reading and edges"""

import math
import os

import numpy as np

DRDY_TO_HOLD = 13 / 12


class WaveformError(ValueError):
    pass


def read_table(path, columns=None):
    """Header names and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    columns is the number of vectors that the header must name, or None to take as many as it
    names; every row must hold that many numbers either way."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path} does not exist") from None
    except OSError as error:
        raise WaveformError(f"{path} cannot be read ({error.strerror})") from None

    # find the header line
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path} is empty")
    header_number, names = numbered[0]
    if all(_is_number(name) for name in names):
        raise WaveformError(f"{path} line {header_number} holds numbers, not the vector names (set wr_vecnames)")
    if columns is None:
        columns = len(names)
    elif len(names) != columns:
        raise WaveformError(f"{path} line {header_number} names {len(names)} vectors, {columns} expected")

    # parse the rows
    rows = numbered[1:]
    if not rows:
        raise WaveformError(f"{path} has a header but no rows")
    table = np.empty((len(rows), columns))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != columns:
            raise WaveformError(f"{path} line {number} has {len(tokens)} columns, {columns} expected")
        for column, token in enumerate(tokens):
            try:
                value = float(token)
            except ValueError:
                raise WaveformError(f"{path} line {number} column {column + 1} is not a number: {token!r}") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path} line {number} column {column + 1} is not finite: {token!r}")
            table[index, column] = value

    # check the time axis
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path} has a time axis that goes backwards")
    return names, table


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def crossings(time, signal, level, edge):
    """Interpolated times at which signal crosses level on the rising or falling edge."""
    signal = np.asarray(signal, dtype=float)
    time = np.asarray(time, dtype=float)
    above = signal >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    """Linear interpolation of signal at each instant, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("an instant lies outside the record")

    # Repeated time points (ngspice breakpoints) would divide by zero, so the right-hand point
    # of each interval is the first one strictly later than the instant.
    right = np.clip(np.searchsorted(time, instants, side="right"), 1, time.size - 1)
    left = right - 1
    span = time[right] - time[left]
    fraction = np.divide(instants - time[left], span, out=np.zeros_like(instants), where=span > 0)
    return signal[left] + fraction * (signal[right] - signal[left])


def high_pulses(time, signal, level):
    """(rise, fall) times of every complete high pulse; a pulse cut by either end is dropped."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((float(rise), float(later[0])))
    return pulses


def positive_supply(text, what):
    """Supply voltage given as text, which must be a positive number; what names it in errors."""
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"{what} is not a number: {text!r}") from None
    if not value > 0:
        raise WaveformError(f"{what} must be a positive supply, not {text!r}")
    return value


def supply(name):
    """Positive supply voltage from an environment variable such as SIGNOFF_VDD."""
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise WaveformError(f"environment variable {name} is not set")
    return positive_supply(text, f"environment variable {name}")


def read_codes(time, bits, drdy, dvdd):
    """Complete drdy pulses and the code on dout3..dout0 (columns of bits) in the middle of each."""
    pulses = high_pulses(time, drdy, 0.5 * dvdd)
    if not pulses:
        raise WaveformError(f"drdy has no complete high pulse through {0.5 * dvdd:g} V (half of SIGNOFF_DVDD)")
    middles = np.array([0.5 * (rise + fall) for rise, fall in pulses])
    bits = np.asarray(bits, dtype=float)
    levels = np.column_stack([value_at(time, bits[:, column], middles) for column in range(4)])
    codes = (levels > 0.5 * dvdd).astype(int) @ np.array([8, 4, 2, 1])
    return pulses, codes


def pair_codes(holds, drdy_rises, period):
    """Hold index of each code, or -1 where no hold lies within half a period of the expected one.

    The register loads 5 Tc after a conversion starts and the hold falls about Tc plus the shifter
    delay after it, so drdy trails its hold by 4 Tc (4/3 period) minus that delay. Aiming at
    drdy minus 13/12 period leaves the true hold 0.25 period minus the delay away, which stays
    well inside half a period for any delay from 0.1 to 0.9 ns."""
    holds = np.asarray(holds, dtype=float)
    owners = np.full(len(drdy_rises), -1)
    if holds.size == 0:
        return owners
    for index, rise in enumerate(drdy_rises):
        target = rise - DRDY_TO_HOLD * period
        nearest = int(np.argmin(np.abs(holds - target)))
        if abs(holds[nearest] - target) < 0.5 * period:
            owners[index] = nearest
    taken = owners[owners >= 0]
    if np.unique(taken).size != taken.size:
        raise WaveformError("two drdy pulses belong to one hold instant")
    return owners


def figure_line(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"

    # Round before printing so that a residue of 1e-16 reads as 0 and never as a number
    # without its unit's prefix, and add 0.0 to turn -0.0 into 0.0.
    return f"{name} = {round(value, 4) + 0.0:.4f}"
