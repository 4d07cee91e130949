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


def edges(track_fall, clock_first, points=3001, step=1e-9):
    times = [index * step for index in range(points)]
    half = 0.5 * PERIOD

    def clock(t):
        if t < clock_first:
            return 0.0
        return 1.08 if (t - clock_first) % PERIOD < half else 0.0

    return {"time": times, "v(clk)": [clock(t) for t in times],
            "v(rst_n)": [1.08 if t >= 50e-9 else 0.0 for t in times],
            "v(track_p)": [1.08 if t < 200e-9 or 300e-9 <= t < track_fall else 0.0 for t in times]}


def test_conversion_window_ends_at_the_load_edge():
    table = edges(track_fall=500.5e-9, clock_first=100.5e-9)
    start, end = conversion_window(table, 0.54, PERIOD)
    # rises at 100.5 ns + k period; the first after 500.5 ns is k = 6, the load edge k = 16
    assert end == pytest.approx(100.5e-9 + 16 * PERIOD, abs=1.1e-9)
    assert end - start == pytest.approx(14 * PERIOD)


def test_conversion_window_without_sampling_edge_fails():
    with pytest.raises(WaveError):
        conversion_window(edges(track_fall=1.0, clock_first=100e-9), 0.54, PERIOD)
