"""zebsel ramp linearity"""

from dataclasses import dataclass, field

import numpy as np

BITS = 4
CODES = 2**BITS
RANGE_LOW_V = 0.2
RANGE_HIGH_V = 1.0
LSB_V = (RANGE_HIGH_V - RANGE_LOW_V) / CODES
FIRST_TRANSITION_V = RANGE_LOW_V + LSB_V
LAST_TRANSITION_V = RANGE_LOW_V + (CODES - 1) * LSB_V


@dataclass
class Linearity:
    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    lsb_v: float
    ideal_reference: bool
    codes_seen: int
    missing_codes: list = field(default_factory=list)
    dnl_lsb: float | None = None
    inl_lsb: float | None = None
    offset_signed_lsb: float | None = None
    gain_error_signed_lsb: float | None = None

    @property
    def offset_lsb(self):
        return None if self.offset_signed_lsb is None else abs(self.offset_signed_lsb)

    @property
    def gain_error_lsb(self):
        return None if self.gain_error_signed_lsb is None else abs(self.gain_error_signed_lsb)


def ideal_transitions(bits=BITS):
    """Ideal level of transition k (code k-1 to k) at index k; index 0 is NaN."""
    lsb = (RANGE_HIGH_V - RANGE_LOW_V) / 2**bits
    levels = RANGE_LOW_V + lsb * np.arange(2**bits, dtype=float)
    levels[0] = np.nan
    return levels


def ideal_codes(inputs, bits=BITS):
    lsb = (RANGE_HIGH_V - RANGE_LOW_V) / 2**bits
    codes = np.floor((np.asarray(inputs, dtype=float) - RANGE_LOW_V) / lsb)
    return np.clip(codes, 0, 2**bits - 1).astype(int)


def codes_from_transitions(inputs, transitions):
    """Codes of a converter whose transition k is at transitions[k] (index 0 unused)."""
    levels = np.asarray(transitions, dtype=float)[1:]
    inputs = np.asarray(inputs, dtype=float)
    return np.count_nonzero(inputs[:, None] >= levels[None, :], axis=1)


def _check_record(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise ValueError("inputs and codes must be 1-D and of equal length")
    if inputs.size == 0:
        raise ValueError("the record holds no conversions")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the record holds an input that is not a finite number")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= CODES):
        raise ValueError(f"every code must be an integer from 0 to {CODES - 1}")
    return inputs, codes.astype(int)


def transition_levels(inputs, codes):
    """T(k) by counting: with n conversions coded below k, T(k) is the midpoint of the n-th and
    (n+1)-th smallest inputs, so a flickering code counts as a histogram and a monotonic record
    gives exactly the straddle midpoint. T(k) is NaN when no code or every code is below k."""
    inputs, codes = _check_record(inputs, codes)
    ordered = np.sort(inputs)
    levels = np.full(CODES, np.nan)
    for k in range(1, CODES):
        below = int(np.count_nonzero(codes < k))
        if 0 < below < codes.size:
            levels[k] = 0.5 * (ordered[below - 1] + ordered[below])
    return levels


def largest_magnitude(values):
    """Largest |value| over the finite entries, or None when there is none."""
    values = np.asarray(values, dtype=float)
    finite = values[np.isfinite(values)]
    if finite.size == 0:
        return None
    return float(np.max(np.abs(finite)))


def linearity(inputs, codes):
    inputs, codes = _check_record(inputs, codes)
    levels = transition_levels(inputs, codes)
    seen = set(np.unique(codes).tolist())
    missing = [k for k in range(CODES) if k not in seen]
    first, last = levels[1], levels[CODES - 1]

    # fall back to the ideal end points when either end transition is absent
    ideal_reference = not (np.isfinite(first) and np.isfinite(last))
    if ideal_reference:
        lsb = LSB_V
        origin = FIRST_TRANSITION_V
    else:
        lsb = (last - first) / (CODES - 2)
        origin = first

    # differential error of codes 1 to 14
    dnl = np.full(CODES, np.nan)
    k = np.arange(1, CODES - 1)
    dnl[k] = (levels[k + 1] - levels[k]) / lsb - 1
    for code in missing:
        if 1 <= code <= CODES - 2:
            dnl[code] = -1.0

    # integral error of transitions 1 to 15
    inl = np.full(CODES, np.nan)
    k = np.arange(1, CODES)
    inl[k] = (levels[k] - origin - (k - 1) * lsb) / lsb

    # offset and gain against the ideal levels
    offset = None
    if np.isfinite(first):
        offset = float((first - FIRST_TRANSITION_V) / LSB_V)
    gain = None
    if not ideal_reference:
        gain = float(((last - first) - (LAST_TRANSITION_V - FIRST_TRANSITION_V)) / LSB_V)

    return Linearity(
        transitions=levels,
        dnl=dnl,
        inl=inl,
        lsb_v=float(lsb),
        ideal_reference=bool(ideal_reference),
        codes_seen=len(seen),
        missing_codes=missing,
        dnl_lsb=largest_magnitude(dnl),
        inl_lsb=largest_magnitude(inl),
        offset_signed_lsb=offset,
        gain_error_signed_lsb=gain,
    )
