"""zebsel waveform reading and edges"""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, columns):
    """Header names and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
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
    if len(names) != columns:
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
