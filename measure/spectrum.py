"""SNDR and SFDR of a coherently sampled sine."""

import math
from pathlib import Path

import numpy as np

# a coherent tone leaves its neighbouring bins at the noise floor; leakage of a tone off
# its bin by even a tenth of a bin puts them within 30 dB of it
LEAKAGE_DB = -40.0
SHORTEST = 64


class SpectrumError(Exception):
    pass


def read_record(path, points, bits=10):
    """Rows (code, valid, further numbers) of the "result INDEX CODE VALID ..." lines of a
    model run, and its other "name value" lines as a dict."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such record")
    codes, extras = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "result" and len(fields) >= 4:
                code, valid = int(fields[2]), int(fields[3])
                if not 0 <= code < 1 << bits:
                    raise SpectrumError(f"{path}:{number}: code {code} outside {bits} bits")
                codes.append((code, valid, *(float(field) for field in fields[4:])))
            elif len(fields) == 2:
                extras[fields[0]] = float(fields[1])
            else:
                raise SpectrumError(f"{path}:{number}: unreadable line {line!r}")
        except ValueError:
            raise SpectrumError(f"{path}:{number}: unreadable line {line!r}") from None
    if len(codes) != points:
        raise SpectrumError(f"{path}: {len(codes)} results, expected {points}")
    return codes, extras


def analyse(samples, cycles):
    """SNDR and SFDR in dB of a record holding exactly `cycles` periods of one sine.

    Powers are taken over the two-sided spectrum: each bin below Nyquist counts twice, the
    Nyquist bin once. The record must be coherent: cycles and the length share no factor,
    the tone is the largest bin and its neighbours are at the floor.
    """
    values = np.asarray(samples, dtype=float)
    points = len(values)
    if values.ndim != 1 or points < SHORTEST or points % 2:
        raise SpectrumError(f"a record of {points} samples; at least {SHORTEST}, an even number")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not a number")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise SpectrumError(f"{cycles} cycles in {points} samples is not a coherent record")

    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:points // 2] *= 2
    power[0] = 0.0
    if int(np.argmax(power)) != cycles:
        raise SpectrumError(f"the largest bin is {int(np.argmax(power))}, not the tone's {cycles}")
    signal = power[cycles]
    for neighbour in (cycles - 1, cycles + 1):
        if 0 < neighbour <= points // 2 and 10 * math.log10(power[neighbour] / signal + 1e-30) > LEAKAGE_DB:
            raise SpectrumError(f"bin {neighbour} is within {-LEAKAGE_DB:g} dB of the tone: not coherent")

    rest = power.copy()
    rest[cycles] = 0.0
    noise = rest.sum()
    spur = rest.max()
    if noise <= 0 or spur <= 0:
        raise SpectrumError("the record holds the tone alone, with no noise or spur to measure")
    return {"sndr_db": 10 * math.log10(signal / noise),
            "sfdr_db": 10 * math.log10(signal / spur),
            "spur_bin": int(np.argmax(rest))}
