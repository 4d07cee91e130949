import pytest

from measure.top_plate import cycle_window, extremes, lowest_of
from measure.waves import WaveError
from synthetic import VDD, clock

STEP = 0.5e-9
NAMES = ("time", "clk", "rst_n", "track_p", "top_p", "top_n", "vin", "vdd")
SAMPLES = (50e-9, 190e-9, 330e-9)
TRACK = 20e-9


def tracking(time, samples):
    """Reset until 10 ns, priming from 20 to 30 ns, then a 20 ns track before each sampling instant."""
    if time < 20e-9:
        return VDD
    return VDD if any(sample - TRACK <= time < sample for sample in samples) else 0.0


def rows(count=800, samples=SAMPLES):
    """Sampling instants (falls of track_p) at 49.75, 189.75 and 329.75 ns; the first result
    loads on the clock edge at 155.5 ns and the second at 295.5 ns."""
    made = []
    for index in range(count):
        time = index * STEP
        made.append({"time": time, "clk": clock(time), "rst_n": VDD if time >= 10e-9 else 0.0,
                     "track_p": tracking(time, samples), "top_p": 0.5, "top_n": 0.5, "vin": 0.2,
                     "vdd": VDD})
    return made


def at(made, time):
    return made[round(time / STEP)]


def table(made, names=NAMES):
    return {name: [row[name] for row in made] for name in names}


def window(made, conversions=1):
    data = table(made)
    return data, cycle_window(data, VDD / 2, conversions)


def test_window_runs_from_release_to_second_sampling_instant():
    _, (start, end) = window(rows())
    assert start == pytest.approx(9.75e-9, abs=1e-12)
    assert end == pytest.approx(189.75e-9, abs=1e-12)


def test_window_reaches_the_instant_after_the_last_result():
    _, (_, end) = window(rows(), conversions=2)
    assert end == pytest.approx(329.75e-9, abs=1e-12)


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


def test_return_at_the_load_edge_and_the_next_track_are_inside():
    made = rows()
    at(made, 157e-9)["top_p"] = -0.02
    at(made, 175e-9)["top_n"] = 1.2
    data, (start, end) = window(made)
    lowest, margin = extremes(data, start, end)
    assert lowest == pytest.approx(-0.02)
    assert margin == pytest.approx(VDD - 1.2)


def test_end_just_inside_and_just_outside():
    made = rows()
    at(made, 189.5e-9).update(top_p=0.003, top_n=1.02)
    at(made, 190e-9).update(top_p=0.001, top_n=1.07)
    data, (start, end) = window(made)
    lowest, margin = extremes(data, start, end)
    assert lowest == pytest.approx(0.003)
    assert margin == pytest.approx(VDD - 1.02)


def test_start_just_inside_and_just_outside():
    made = rows()
    at(made, 9.5e-9).update(top_p=0.001, top_n=1.07)
    at(made, 10e-9).update(top_p=0.003, top_n=1.02)
    data, (start, end) = window(made)
    lowest, margin = extremes(data, start, end)
    assert lowest == pytest.approx(0.003)
    assert margin == pytest.approx(VDD - 1.02)


def test_further_conversions_widen_the_window():
    made = rows()
    at(made, 250e-9)["top_p"] = 0.006
    at(made, 329.5e-9)["top_n"] = 1.04
    at(made, 330e-9).update(top_p=0.002, top_n=1.07)
    data, (start, end) = window(made)
    assert extremes(data, start, end) == pytest.approx((0.5, VDD - 0.5))
    data, (start, end) = window(made, conversions=2)
    lowest, margin = extremes(data, start, end)
    assert lowest == pytest.approx(0.006)
    assert margin == pytest.approx(VDD - 1.04)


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


@pytest.mark.parametrize("low, high", [("top_p", "top_n"), ("top_n", "top_p")])
def test_one_plate_alone(low, high):
    made = rows()
    at(made, 60e-9).update({low: 0.012, high: 0.03})
    at(made, 100e-9).update({high: 1.01, low: 0.98})
    data, (start, end) = window(made)
    assert extremes(data, start, end, (low,)) == pytest.approx((0.012, VDD - 0.98))
    assert extremes(data, start, end, (high,)) == pytest.approx((0.03, VDD - 1.01))


def test_no_plate_fails():
    with pytest.raises(WaveError):
        extremes(table(rows()), 50e-9, 150e-9, ())


def test_margin_uses_vdd_at_the_same_instant():
    made = rows()
    at(made, 90e-9).update(top_n=1.0, vdd=1.03)
    at(made, 95e-9).update(top_p=1.02)
    data, (start, end) = window(made)
    assert extremes(data, start, end)[1] == pytest.approx(0.03)


def test_priming_and_tracking_are_inside_the_window():
    made = rows()
    at(made, 25e-9)["top_p"] = -0.05
    at(made, 40e-9)["top_n"] = 1.5
    data, (start, end) = window(made)
    lowest, margin = extremes(data, start, end)
    assert lowest == pytest.approx(-0.05)
    assert margin == pytest.approx(VDD - 1.5)


@pytest.mark.parametrize("first, second", [(-0.0004, -0.0003), (-0.0003, -0.0004)])
def test_lowest_of_one_column(first, second):
    made = rows()
    at(made, 100e-9)["vin"] = first
    at(made, 180e-9)["vin"] = second
    at(made, 5e-9)["vin"] = -0.01
    at(made, 200e-9)["vin"] = -0.02
    at(made, 120e-9)["top_p"] = -0.05
    data, (start, end) = window(made)
    assert lowest_of(data, "vin", start, end) == pytest.approx(-0.0004)


def test_lowest_of_a_missing_column_fails():
    data = table(rows(), [name for name in NAMES if name != "vin"])
    with pytest.raises(WaveError):
        lowest_of(data, "vin", 10e-9, 180e-9)


def test_lowest_of_an_empty_window_fails():
    with pytest.raises(WaveError):
        lowest_of(table(rows()), "vin", 50.1e-9, 50.4e-9)


@pytest.mark.parametrize("missing", ["track_p", "rst_n"])
def test_missing_edge_column_fails(missing):
    with pytest.raises(WaveError):
        cycle_window(table(rows(), [name for name in NAMES if name != missing]), VDD / 2)


@pytest.mark.parametrize("missing", ["top_p", "top_n", "vdd"])
def test_missing_plate_or_supply_column_fails(missing):
    with pytest.raises(WaveError):
        extremes(table(rows(), [name for name in NAMES if name != missing]), 50e-9, 150e-9)


def test_no_release_fails():
    made = rows()
    for row in made:
        row["rst_n"] = 0.0
    with pytest.raises(WaveError):
        cycle_window(table(made), VDD / 2)


def test_no_sampling_edge_fails():
    with pytest.raises(WaveError):
        cycle_window(table(rows(samples=())), VDD / 2)


def test_table_ending_before_the_second_sampling_instant_fails():
    with pytest.raises(WaveError):
        cycle_window(table(rows(count=370)), VDD / 2)


def test_table_ending_before_the_instant_after_the_last_result_fails():
    made = rows(count=600)
    assert cycle_window(table(made), VDD / 2)[1] == pytest.approx(189.75e-9, abs=1e-12)
    with pytest.raises(WaveError):
        cycle_window(table(made), VDD / 2, conversions=2)


def test_window_without_samples_fails():
    with pytest.raises(WaveError):
        extremes(table(rows()), 50.1e-9, 50.4e-9)
