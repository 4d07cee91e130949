"""Synthetic waveforms shared by the measurement tests."""

VDD = 1.08


def clock(time, period=10e-9):
    """Square clock rising at 5 ns + k period with 1 ns edges, so its mid-level crossings
    are at 5.5 ns + k period."""
    phase = (time - 5e-9) % period
    if phase < 1e-9:
        return VDD * phase / 1e-9
    if phase < 0.5 * period:
        return VDD
    if phase < 0.5 * period + 1e-9:
        return VDD * (1 - (phase - 0.5 * period) / 1e-9)
    return 0.0
