import math

import pytest

from measure.codes import code_error, conversions, first_result, ideal_code
from measure.top_plate import cycle_window, extremes
from measure.waves import WaveError, read_table
from synthetic import VDD, clock


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def conversion_rows(code, sample=100e-9, load=205e-9, step=0.5e-9, end=260e-9):
    """track_p falls at sample; data changes from all zeros to code on the clock edge at load."""
    rows, time = [], 0.0
    while time <= end + 1e-15:
        track = VDD if time < 20e-9 or 30e-9 <= time < sample else 0.0
        reset = VDD if time >= 10e-9 else 0.0
        bits = [VDD if time >= load and code >> bit & 1 else 0.0 for bit in range(10)]
        rows.append([time, clock(time), reset, track, 0.0, *bits])
        time += step
    return rows


NAMES = ["time", "v(clk)", "v(rst_n)", "v(track_p)", "v(valid)"] + [f"v(data{bit})" for bit in range(10)]


def test_ideal_code_centres():
    assert ideal_code(0.0, 1.0) == 0
    assert ideal_code(3.418e-3, 1.0) == 3
    assert ideal_code(250.488e-3, 1.0) == 256
    assert ideal_code(499.512e-3, 1.0) == 511
    assert ideal_code(500.488e-3, 1.0) == 512
    assert ideal_code(996.582e-3, 1.0) == 1020
    assert ideal_code(1.0, 1.0) == 1023


def test_ideal_code_scales_with_reference():
    assert ideal_code(0.25, 0.5) == 512
    assert ideal_code(0.25, 2.0) == 128


def test_ideal_code_rejects_bad_reference():
    with pytest.raises(ValueError):
        ideal_code(0.5, 0.0)
    with pytest.raises(ValueError):
        ideal_code(math.nan, 1.0)


def test_first_result_reads_bit_order_after_eleven_edges(tmp_path):
    table = read_table(write_table(tmp_path / "t.txt", NAMES, conversion_rows(0b1000000001)))
    code, middle = first_result(table, VDD / 2)
    assert code == 513
    assert middle == pytest.approx(210.5e-9, abs=0.2e-9)


def test_first_result_does_not_read_one_edge_early(tmp_path):
    rows = conversion_rows(0b0000000110, load=215e-9)
    table = read_table(write_table(tmp_path / "t.txt", NAMES, rows))
    code, _ = first_result(table, VDD / 2)
    assert code == 0


def test_first_result_needs_sampling_edge(tmp_path):
    rows = conversion_rows(5, sample=1.0)
    table = read_table(write_table(tmp_path / "t.txt", NAMES, rows))
    with pytest.raises(WaveError):
        first_result(table, VDD / 2)


def test_first_result_needs_the_load_edge(tmp_path):
    rows = conversion_rows(5, end=200e-9)
    table = read_table(write_table(tmp_path / "t.txt", NAMES, rows))
    with pytest.raises(WaveError):
        first_result(table, VDD / 2)


def test_first_result_rejects_midlevel_bit(tmp_path):
    rows = conversion_rows(0)
    for row in rows:
        row[5 + 4] = 0.5
    table = read_table(write_table(tmp_path / "t.txt", NAMES, rows))
    with pytest.raises(WaveError):
        first_result(table, VDD / 2)


def test_code_error_is_worst_magnitude_in_either_order():
    assert code_error([(10, 9), (4, 7)]) == 3
    assert code_error([(4, 7), (10, 9)]) == 3
    assert code_error([(512, 511)]) == 1
    with pytest.raises(ValueError):
        code_error([])


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt")
    (tmp_path / "g.txt").write_text("time v(valid)\n0 0\n1e-9 abc\n2e-9 0\n")
    with pytest.raises(WaveError):
        read_table(tmp_path / "g.txt")
    (tmp_path / "r.txt").write_text("time v(valid)\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(WaveError):
        read_table(tmp_path / "r.txt")


def top_rows(low_value, high_value):
    names = ["time", "v(clk)", "v(rst_n)", "v(track_p)", "v(gate_p)", "v(top_p)", "v(top_n)", "v(vdd)"]
    rows = []
    for index in range(600):
        time = index * 0.5e-9
        track = VDD if time < 20e-9 or 30e-9 <= time < 50e-9 or 170e-9 <= time < 190e-9 else 0.0
        gate = VDD if time < 21e-9 or 31e-9 <= time < 51e-9 or 171e-9 <= time < 191e-9 else 0.0
        reset = VDD if time >= 10e-9 else 0.0
        top_p, top_n = 0.5, 0.5
        if index == 200:
            top_p = low_value
        if index == 250:
            top_n = high_value
        if index in (10, 400):
            top_p = -0.3
            top_n = 1.07
        rows.append([time, clock(time), reset, track, gate, top_p, top_n, VDD])
    return names, rows


def test_extremes_inside_cycle_window_only(tmp_path):
    names, rows = top_rows(0.002, 1.05)
    table = read_table(write_table(tmp_path / "t.txt", names, rows))
    start, end = cycle_window(table, VDD / 2)
    assert start == pytest.approx(9.75e-9, abs=0.1e-9)
    assert end == pytest.approx(189.75e-9, abs=0.1e-9)
    lowest, margin = extremes(table, start, end)
    assert lowest == pytest.approx(0.002)
    assert margin == pytest.approx(VDD - 1.05)


def test_extremes_see_both_plates_in_either_role(tmp_path):
    names, rows = top_rows(0.002, 1.05)
    swapped = [[*r[:5], r[6], r[5], r[7]] for r in rows]
    table = read_table(write_table(tmp_path / "t.txt", names, swapped))
    lowest, margin = extremes(table, *cycle_window(table, VDD / 2))
    assert lowest == pytest.approx(0.002)
    assert margin == pytest.approx(VDD - 1.05)


def test_conversions_list_every_track_end_after_release(tmp_path):
    rows = conversion_rows(0, end=400e-9)
    for row in rows:
        time = row[0]
        if 140e-9 <= time < 170e-9:
            row[3] = VDD
    table = read_table(write_table(tmp_path / "t.txt", NAMES, rows))
    found = conversions(table, VDD / 2)
    assert [sample for sample, _, _ in found] == pytest.approx([100e-9, 170e-9], abs=0.3e-9)
    assert [round(load * 1e9, 2) for _, load, _ in found] == [205.5, 275.5]
    assert [round(following * 1e9, 2) for _, _, following in found] == [215.5, 285.5]


def test_conversions_need_a_release(tmp_path):
    rows = conversion_rows(0)
    for row in rows:
        row[2] = 0.0
    table = read_table(write_table(tmp_path / "t.txt", NAMES, rows))
    with pytest.raises(WaveError):
        conversions(table, VDD / 2)
