import pytest

from measure.top_plate import cycle_window, extremes
from measure.waves import WaveError
from synthetic import VDD, clock

STEP = 0.5e-9
NAMES = ("time", "clk", "rst_n", "track_p", "gate_p", "top_p", "top_n", "vdd")


def tracking(time, sample, delay=0.0):
    """Reset until 10 ns, priming from 20 to 30 ns, then a track that ends at sample."""
    time -= delay
    return VDD if time < 20e-9 or 30e-9 <= time < sample else 0.0


def rows(count=500, sample=50e-9):
    """track_p falls between 49.5 and 50 ns and gate_p 1 ns later, between 50.5 and 51 ns;
    the result loads on the clock edge at 155.5 ns."""
    made = []
    for index in range(count):
        time = index * STEP
        made.append({"time": time, "clk": clock(time), "rst_n": VDD if time >= 10e-9 else 0.0,
                     "track_p": tracking(time, sample), "gate_p": tracking(time, sample, 1e-9),
                     "top_p": 0.5, "top_n": 0.5, "vdd": VDD})
    return made


def at(made, time):
    return made[round(time / STEP)]


def table(made, names=NAMES):
    return {name: [row[name] for row in made] for name in names}


def window(made):
    data = table(made)
    return data, cycle_window(data, VDD / 2)


def test_window_runs_from_release_to_load_edge():
    _, (start, end) = window(rows())
    assert start == pytest.approx(9.75e-9, abs=1e-12)
    assert end == pytest.approx(155.5e-9, abs=1e-12)


def test_known_extremes_inside_window_only():
    made = rows()
    at(made, 5e-9).update(top_p=-0.2, top_n=1.2)
    at(made, 200e-9).update(top_p=-0.1, top_n=1.1)
    at(made, 80e-9).update(top_p=0.004)
    at(made, 120e-9).update(top_n=1.03)
    data, (start, end) = window(made)
    lowest, margin = extremes(data, start, end)
    assert lowest == pytest.approx(0.004)
    assert margin == pytest.approx(VDD - 1.03)


@pytest.mark.parametrize("low, high", [("top_p", "top_n"), ("top_n", "top_p")])
def test_either_plate_sets_either_extreme(low, high):
    made = rows()
    at(made, 60e-9).update({low: 0.012, high: 0.9})
    at(made, 70e-9).update({low: 0.02, high: 0.95})
    at(made, 100e-9).update({high: 1.01, low: 0.6})
    at(made, 110e-9).update({high: 0.98, low: 0.03})
    data, (start, end) = window(made)
    lowest, margin = extremes(data, start, end)
    assert lowest == pytest.approx(0.012)
    assert margin == pytest.approx(VDD - 1.01)


def test_margin_uses_vdd_at_the_same_instant():
    made = rows()
    at(made, 90e-9).update(top_n=1.0, vdd=1.03)
    at(made, 95e-9).update(top_p=1.02)
    data, (start, end) = window(made)
    assert extremes(data, start, end)[1] == pytest.approx(0.03)


def test_window_ends_on_the_eleventh_edge():
    made = rows()
    at(made, 150e-9)["top_p"] = 0.007
    at(made, 160e-9)["top_p"] = 0.001
    data, (start, end) = window(made)
    assert extremes(data, start, end)[0] == pytest.approx(0.007)


def test_priming_and_tracking_are_inside_the_window():
    made = rows()
    at(made, 25e-9)["top_p"] = -0.05
    at(made, 40e-9)["top_n"] = 1.5
    data, (start, end) = window(made)
    lowest, margin = extremes(data, start, end)
    assert lowest == pytest.approx(-0.05)
    assert margin == pytest.approx(VDD - 1.5)


def test_plate_before_the_release_is_not_counted():
    made = rows()
    at(made, 9.5e-9)["top_p"] = -0.01
    data, (start, end) = window(made)
    assert extremes(data, start, end)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("missing", ["track_p", "clk", "rst_n"])
def test_missing_edge_column_fails(missing):
    with pytest.raises(WaveError):
        cycle_window(table(rows(), [name for name in NAMES if name != missing]), VDD / 2)


@pytest.mark.parametrize("missing", ["top_p", "top_n", "vdd"])
def test_missing_plate_or_supply_column_fails(missing):
    with pytest.raises(WaveError):
        extremes(table(rows(), [name for name in NAMES if name != missing]), 50e-9, 150e-9)


def test_no_sampling_edge_fails():
    with pytest.raises(WaveError):
        cycle_window(table(rows(sample=1.0)), VDD / 2)


def test_table_ending_before_the_load_edge_fails():
    with pytest.raises(WaveError):
        cycle_window(table(rows(count=300)), VDD / 2)


def test_window_without_samples_fails():
    with pytest.raises(WaveError):
        extremes(table(rows()), 50.1e-9, 50.4e-9)
