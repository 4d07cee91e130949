import re

import pytest

from measure import transfer
from measure.waves import WaveError
from synthetic import VDD, clock

STEP = 0.5e-9
NAMES = (["time", "v(clk)", "v(rst_n)", "v(track_p)", "v(vdd)", "v(vin_source)", "v(vref_source)",
          "v(top_p)", "v(top_n)"] + [f"v(data{bit})" for bit in range(10)])
LSB_V = 1.9e-3


def plate_difference(time, vin, code, error, vref):
    """Plate difference in LSB before the ninth (140.5 ns) and tenth (150.5 ns) falling edges."""
    residue = 1024 * vin / vref + error - (2 * (code >> 1) + 1)
    if time < 140.5e-9:
        # the n lsb unit moves up after a high ninth decision, the p one after a low
        return residue + (1 if code >> 1 & 1 else -1)
    return residue


def write_conversion(path, vin, code, error, vref=1.0, lsb=LSB_V, swap=False):
    """track_p falls at 50 ns after priming, decisions fall at 60.5 to 150.5 ns, code loads at 155.5 ns."""
    lines = [" ".join(NAMES)]
    for index in range(400):
        time = index * STEP
        track = VDD if time < 20e-9 or 30e-9 <= time < 50e-9 else 0.0
        reset = VDD if time >= 10e-9 else 0.0
        half = 0.5 * lsb * plate_difference(time, vin, code, error, vref) if time > 55e-9 else 0.0
        top_p, top_n = 0.5 + half, 0.5 - half
        if swap:
            top_p, top_n = top_n, top_p
        bits = [VDD if time >= 156e-9 and code >> bit & 1 else 0.0 for bit in range(10)]
        row = [time, clock(time), reset, track, VDD, vin, vref, top_p, top_n, *bits]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("error", [+0.3, -0.45])
def test_residue_error_of_one_conversion(tmp_path, error):
    vin = 300.5 / 1024
    code = 300 if error > -0.5 else 299
    write_conversion(tmp_path / "transfer_00.txt", vin, code, error)
    found = transfer.convert_table(tmp_path / "transfer_00.txt")
    assert found[:3] == (pytest.approx(vin), code, 300)
    assert found[3] == pytest.approx(error, abs=1e-3)


def test_lsb_scale_comes_from_the_waveform(tmp_path):
    write_conversion(tmp_path / "transfer_00.txt", 600.5 / 1024, 600, 0.4, lsb=2 * LSB_V)
    assert transfer.convert_table(tmp_path / "transfer_00.txt")[3] == pytest.approx(0.4, abs=1e-3)


def test_swapped_plates_change_the_error(tmp_path):
    write_conversion(tmp_path / "transfer_00.txt", 600.5 / 1024, 600, 0.4, swap=True)
    assert transfer.convert_table(tmp_path / "transfer_00.txt")[3] != pytest.approx(0.4, abs=0.1)


@pytest.mark.parametrize("bumps", [{2: +0.6, 5: -0.2}, {2: -0.2, 5: +0.6}])
def test_summary_of_a_sweep(tmp_path, capsys, bumps):
    codes = [100, 300, 500, 700, 900, 1000]
    for index, code in enumerate(codes):
        error = 0.1 + 0.2 * code / 1024 + bumps.get(index, 0.0)
        write_conversion(tmp_path / f"transfer_{index:02d}.txt", (code + 0.5) / 1024, code + round(error), error)
    transfer.main(tmp_path, len(codes))
    printed = figures(capsys.readouterr().out)
    assert printed["code_error_lsb"] == 1
    worst = max(bumps, key=bumps.get)
    assert printed["residue_error_lsb"] == pytest.approx(0.1 + 0.2 * codes[worst] / 1024 + 0.6, abs=0.005)
    assert 0.3 < printed["inl_lsb"] < 0.6
    assert (tmp_path / "table.txt").read_text().count("\n") == len(codes) + 1


def test_inl_about_the_best_line():
    rows = [(x / 1024, 0, 0, 0.5 + 2.0 * x / 1024) for x in (0, 256, 512, 768, 1023)]
    found = transfer.summary(rows, 1.0)
    assert found["offset_lsb"] == pytest.approx(0.5)
    assert found["gain_error_lsb"] == pytest.approx(2.0)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_missing_table_fails(tmp_path):
    write_conversion(tmp_path / "transfer_00.txt", 100.5 / 1024, 100, 0.0)
    with pytest.raises(SystemExit):
        transfer.main(tmp_path, 2)


def test_garbled_table_fails(tmp_path):
    write_conversion(tmp_path / "transfer_00.txt", 100.5 / 1024, 100, 0.0)
    text = (tmp_path / "transfer_00.txt").read_text().splitlines()
    text[200] = text[200].replace("e", "x", 3)
    (tmp_path / "transfer_00.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(WaveError):
        transfer.convert_table(tmp_path / "transfer_00.txt")


def test_lsb_that_never_moves_fails(tmp_path):
    write_conversion(tmp_path / "transfer_00.txt", 100.5 / 1024, 100, 0.0, lsb=0.0)
    with pytest.raises(WaveError):
        transfer.convert_table(tmp_path / "transfer_00.txt")
