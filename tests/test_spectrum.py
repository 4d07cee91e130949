import math

import numpy as np
import pytest

from measure.spectrum import SpectrumError, analyse, read_record

POINTS = 4096
CYCLES = 59


def tone(amplitude=0.5, harmonic=0.0, noise=0.0, cycles=CYCLES, points=POINTS, seed=3):
    index = np.arange(points)
    phase = 2 * math.pi * cycles * index / points
    random = np.random.default_rng(seed).normal(0.0, noise, points) if noise else np.zeros(points)
    return 0.5 + amplitude * np.sin(phase) + harmonic * np.sin(3 * phase + 0.4) + random, random


def write(path, codes, valid=1, extra=""):
    lines = [f"result {index + 1} {code} {valid} 0.5" for index, code in enumerate(codes)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# known answers

def test_sine_with_harmonic_and_noise():
    amplitude, harmonic, noise = 0.5, 2e-3, 1e-3
    samples, random = tone(amplitude, harmonic, noise)
    result = analyse(samples, CYCLES)
    noise_power = np.var(random)
    expected_sndr = 10 * math.log10((amplitude ** 2 / 2) / (harmonic ** 2 / 2 + noise_power))
    assert result["sndr_db"] == pytest.approx(expected_sndr, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(amplitude / harmonic), abs=0.1)
    assert result["spur_bin"] == 3 * CYCLES


def test_factor_of_two_in_the_harmonic_shows():
    small = analyse(tone(harmonic=2e-3, noise=1e-4)[0], CYCLES)
    large = analyse(tone(harmonic=4e-3, noise=1e-4)[0], CYCLES)
    assert small["sfdr_db"] - large["sfdr_db"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_quantised_sine_near_ideal():
    cycles = 2039
    samples, _ = tone(amplitude=0.5 * 10 ** (-0.5 / 20), cycles=cycles)
    codes = np.floor(samples * 1024).clip(0, 1023)
    result = analyse(codes, cycles)
    # 6.02 N + 1.76 dB less the 0.5 dB back-off, within the scatter of one record
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.5)


def test_aliased_harmonic_found():
    cycles = 2039
    samples, _ = tone(harmonic=1e-3, noise=1e-5, cycles=cycles)
    result = analyse(samples, cycles)
    assert result["spur_bin"] == 3 * cycles - POINTS
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.1)


# records that must fail

def test_non_coherent_tone_fails():
    index = np.arange(POINTS)
    samples = 0.5 + 0.5 * np.sin(2 * math.pi * 59.3 * index / POINTS)
    with pytest.raises(SpectrumError, match="not coherent"):
        analyse(samples, CYCLES)


def test_cycles_sharing_a_factor_fail():
    with pytest.raises(SpectrumError, match="coherent"):
        analyse(tone(cycles=64)[0], 64)


def test_wrong_tone_fails():
    with pytest.raises(SpectrumError, match="largest bin"):
        analyse(tone(cycles=61, noise=1e-4)[0], CYCLES)


def test_short_and_garbled_samples_fail():
    with pytest.raises(SpectrumError):
        analyse(tone()[0][:32], CYCLES)
    samples = tone()[0]
    samples[100] = float("nan")
    with pytest.raises(SpectrumError, match="not a number"):
        analyse(samples, CYCLES)


def test_record_read_back(tmp_path):
    codes = np.floor(tone()[0] * 1023).astype(int)
    path = write(tmp_path / "record.txt", codes, extra="top_low 0.0123\ntop_high 0.98\n")
    read, extras = read_record(path, POINTS)
    assert [row[0] for row in read] == list(codes)
    assert all(row[1] == 1 and row[2] == 0.5 for row in read)
    assert extras == {"top_low": 0.0123, "top_high": 0.98}


def test_short_garbled_or_missing_record_fails(tmp_path):
    codes = np.floor(tone()[0] * 1023).astype(int)
    with pytest.raises(SpectrumError, match="results"):
        read_record(write(tmp_path / "short.txt", codes[:4000]), POINTS)
    garbled = write(tmp_path / "garbled.txt", codes)
    garbled.write_text(garbled.read_text().replace("result 7 ", "result 7 x", 1))
    with pytest.raises(SpectrumError, match="unreadable"):
        read_record(garbled, POINTS)
    with pytest.raises(SpectrumError, match="outside"):
        read_record(write(tmp_path / "wide.txt", list(codes[:-1]) + [1024]), POINTS)
    with pytest.raises(SpectrumError, match="no such record"):
        read_record(tmp_path / "missing.txt", POINTS)
