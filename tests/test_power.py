import pytest

from measure.power import conversion_window, supplied
from measure.waves import WaveError

PERIOD = 1 / 14e6


def table(current, volts=1.2, points=101, end=2e-6):
    times = [end * index / (points - 1) for index in range(points)]
    return {
        "time": times,
        "v(vdd)": [volts] * points,
        "i(vvdd)": [current(t) for t in times],
    }


def test_constant_draw():
    power = supplied(table(lambda t: -10e-6), "vdd", "i(vvdd)", 0.5e-6, 1.5e-6)
    assert power == pytest.approx(12e-6, rel=1e-9)


def test_sign_follows_current_direction():
    power = supplied(table(lambda t: 10e-6), "vdd", "i(vvdd)", 0.5e-6, 1.5e-6)
    assert power == pytest.approx(-12e-6, rel=1e-9)


def test_window_average_of_a_ramp():
    ramp = table(lambda t: -20e-6 * t / 2e-6)
    assert supplied(ramp, "vdd", "i(vvdd)", 0.0, 1e-6) == pytest.approx(6e-6, rel=1e-6)
    assert supplied(ramp, "vdd", "i(vvdd)", 1e-6, 2e-6) == pytest.approx(18e-6, rel=1e-6)


def test_window_outside_table_fails():
    with pytest.raises(WaveError):
        supplied(table(lambda t: -1e-6), "vdd", "i(vvdd)", 1e-6, 3e-6)


def test_missing_current_fails():
    with pytest.raises(WaveError):
        supplied(table(lambda t: -1e-6), "vdd", "i(vvddd)", 0.0, 1e-6)


def test_conversion_window_ends_at_first_valid():
    times = [index * 1e-9 for index in range(1501)]
    valid = [1.08 if 1200e-9 <= t < 1270e-9 or t >= 1400e-9 else 0.0 for t in times]
    start, end = conversion_window({"time": times, "v(valid)": valid}, 0.54, PERIOD)
    assert end == pytest.approx(1200e-9, abs=1.1e-9)
    assert end - start == pytest.approx(14 * PERIOD)


def test_conversion_window_without_valid_fails():
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(WaveError):
        conversion_window({"time": times, "v(valid)": [0.0] * 100}, 0.54, PERIOD)
