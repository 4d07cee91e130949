import math

import pytest

from measure.codes import code_error, first_result, ideal_code
from measure.top_plate import extremes, hold_window
from measure.waves import WaveError, read_table

VDD = 1.08


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def conversion_rows(code, valid_from=100e-9, valid_to=170e-9, step=10e-9, end=250e-9):
    rows, time = [], 0.0
    while time <= end + 1e-15:
        valid = VDD if valid_from <= time < valid_to else 0.0
        bits = [VDD if code >> bit & 1 else 0.0 for bit in range(10)]
        rows.append([time, valid, *bits])
        time += step
    return rows


NAMES = ["time", "v(valid)"] + [f"v(data{bit})" for bit in range(10)]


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


def test_first_result_reads_bit_order(tmp_path):
    table = read_table(write_table(tmp_path / "t.txt", NAMES, conversion_rows(0b1000000001)))
    code, middle = first_result(table, VDD / 2)
    assert code == 513
    assert 100e-9 < middle < 170e-9


def test_first_result_needs_valid(tmp_path):
    rows = conversion_rows(5, valid_from=1.0, valid_to=2.0)
    table = read_table(write_table(tmp_path / "t.txt", NAMES, rows))
    with pytest.raises(WaveError):
        first_result(table, VDD / 2)


def test_first_result_rejects_midlevel_bit(tmp_path):
    rows = conversion_rows(0)
    for row in rows:
        row[2 + 4] = 0.5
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
    names = ["time", "v(track_p)", "v(valid)", "v(top_p)", "v(top_n)", "v(vdd)"]
    rows = []
    for index in range(40):
        time = index * 10e-9
        track = VDD if time < 50e-9 else 0.0
        valid = VDD if time >= 300e-9 else 0.0
        top_p, top_n = 0.5, 0.5
        if index == 20:
            top_p = low_value
        if index == 25:
            top_n = high_value
        if index == 2:
            top_p = -0.3
        rows.append([time, track, valid, top_p, top_n, VDD])
    return names, rows


def test_extremes_inside_hold_window_only(tmp_path):
    names, rows = top_rows(0.002, 1.05)
    table = read_table(write_table(tmp_path / "t.txt", names, rows))
    start, end = hold_window(table, VDD / 2)
    assert start == pytest.approx(45e-9)
    assert end == pytest.approx(295e-9)
    lowest, margin = extremes(table, start, end)
    assert lowest == pytest.approx(0.002)
    assert margin == pytest.approx(VDD - 1.05)


def test_extremes_see_both_plates_in_either_role(tmp_path):
    names, rows = top_rows(0.002, 1.05)
    swapped = [[r[0], r[1], r[2], r[4], r[3], r[5]] for r in rows]
    table = read_table(write_table(tmp_path / "t.txt", names, swapped))
    lowest, margin = extremes(table, *hold_window(table, VDD / 2))
    assert lowest == pytest.approx(0.002)
    assert margin == pytest.approx(VDD - 1.05)
