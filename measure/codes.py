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


# data loads on the eleventh rising clock edge after the sampling instant
LOAD_EDGE = 11


def sampling_instants(table, threshold):
    """Falls of track_p that end a track after the release of rst_n.

    The switches track through reset and open for two priming cycles after its release, so
    the fall that starts the priming is not a sampling instant.
    """
    times = table["time"]
    releases = crossings(times, column(table, "rst_n"), threshold, rising=True)
    if not releases:
        raise WaveError("rst_n is never released")
    track = column(table, "track_p")
    rises = [t for t in crossings(times, track, threshold, rising=True) if t > releases[0]]
    falls = crossings(times, track, threshold, rising=False)
    instants = []
    for rise in rises:
        after = [t for t in falls if t > rise]
        if after and after[0] not in instants:
            instants.append(after[0])
    if not instants:
        raise WaveError("track_p never ends a track after the release of rst_n")
    return instants


def conversions(table, threshold):
    """(sampling instant, load edge, next edge) of every conversion whose result loads in the table.

    A result loads on the eleventh rising clock edge after its sampling instant.
    """
    samples = sampling_instants(table, threshold)
    rises = crossings(table["time"], column(table, "clk"), threshold, rising=True)
    found = []
    for sample in samples:
        after = [t for t in rises if t > sample]
        if len(after) < LOAD_EDGE + 1:
            break
        found.append((sample, after[LOAD_EDGE - 1], after[LOAD_EDGE]))
    if not found:
        raise WaveError(f"no result loads after the sampling instant at {samples[0]:.4g} s")
    return found


def load_edges(table, threshold):
    """Sampling instant, load edge and next edge of the first conversion."""
    return conversions(table, threshold)[0]


def code_at(table, when, threshold):
    """Code on data9..data0 at one time; a bit between the levels fails."""
    times = table["time"]
    code = 0
    for bit in range(BITS):
        level = value_at(times, column(table, f"data{bit}"), when)
        if abs(level - threshold) < 0.25 * threshold:
            raise WaveError(f"data{bit} is {level:.3f} V at {when:.4g} s, neither 0 nor 1")
        code |= (level > threshold) << bit
    return code


def result_of(table, conversion, threshold):
    """Code in the middle of the cycle after a conversion's result loads, and that time.

    conversion is one (sampling instant, load edge, next edge) of conversions(). valid is
    not used, since it stays low for the first results after reset.
    """
    _, load, following = conversion
    middle = 0.5 * (load + following)
    return code_at(table, middle, threshold), middle


def first_result(table, threshold):
    """Code and reading time of the first result; see result_of."""
    return result_of(table, load_edges(table, threshold), threshold)


def code_error(codes_and_ideals):
    """Largest code error magnitude in LSB over (code, ideal) pairs."""
    pairs = list(codes_and_ideals)
    if not pairs:
        raise ValueError("no conversions")
    return max(abs(code - ideal) for code, ideal in pairs)


def model_error(transistor_codes, model_codes):
    """Largest code difference in LSB between the model and the transistors on the same inputs."""
    transistor_codes, model_codes = list(transistor_codes), list(model_codes)
    if not transistor_codes or len(transistor_codes) != len(model_codes):
        raise ValueError(f"{len(transistor_codes)} transistor codes against {len(model_codes)} of the model")
    for code in transistor_codes + model_codes:
        if not isinstance(code, int) or not 0 <= code < FULL:
            raise ValueError(f"code {code!r} is not a {BITS}-bit code")
    return max(abs(model - transistor) for transistor, model in zip(transistor_codes, model_codes))
