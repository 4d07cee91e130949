"""Output codes of the converter from its simulated data lines."""

import math

from .waves import WaveError, column, crossings, value_at

BITS = 10
FULL = 1 << BITS


def ideal_code(vin, vref):
    """Floor transfer, clipped to the code range."""
    if vref <= 0 or not math.isfinite(vin) or not math.isfinite(vref):
        raise ValueError(f"bad input {vin} or reference {vref}")
    return min(FULL - 1, max(0, math.floor(FULL * vin / vref)))


def first_result(table, threshold):
    """Code on data9..data0 in the middle of the first valid pulse."""
    times = table["time"]
    valid = column(table, "valid")
    rises = crossings(times, valid, threshold, rising=True)
    if not rises:
        raise WaveError("valid never rises")
    falls = [t for t in crossings(times, valid, threshold, rising=False) if t > rises[0]]
    if not falls:
        raise WaveError("valid never falls after rising")
    middle = 0.5 * (rises[0] + falls[0])

    code = 0
    for bit in range(BITS):
        level = value_at(times, column(table, f"data{bit}"), middle)
        if abs(level - threshold) < 0.25 * threshold:
            raise WaveError(f"data{bit} is {level:.3f} V, neither 0 nor 1")
        code |= (level > threshold) << bit
    return code, middle


def code_error(codes_and_ideals):
    """Largest code error magnitude in LSB over (code, ideal) pairs."""
    pairs = list(codes_and_ideals)
    if not pairs:
        raise ValueError("no conversions")
    return max(abs(code - ideal) for code, ideal in pairs)
