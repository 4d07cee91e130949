import re

import pytest

from measure import static
from measure.codes import ideal_code
from measure.waves import WaveError
from synthetic import VDD, clock

STEP = 0.5e-9
INPUTS_MV = (0.0, 3.418, 250.488, 499.512, 500.488, 749.512, 996.582, 1000.0)
NAMES = (["time", "v(clk)", "v(rst_n)", "v(track_p)", "v(gate_p)", "v(valid)", "v(vdd)", "v(vin_source)", "v(vin)",
          "v(vref_source)", "v(top_p)", "v(top_n)"] + [f"v(data{bit})" for bit in range(10)])


def write_conversion(path, vin, code, vref=1.0, low=0.25, high=0.8, pin=None, late_pin=None):
    """rst_n rises at 10 ns, track_p falls at 50 ns after priming, code loads at 155.5 ns and
    the next track ends at 190 ns. top_p dips to low at 80 ns, top_n peaks at high at 120 ns,
    and the vin pin, otherwise at vin, dips to pin at 175 ns and to late_pin at 195 ns, after
    the window."""
    lines = [" ".join(NAMES)]
    for index in range(400):
        time = index * STEP
        track = VDD if time < 20e-9 or 30e-9 <= time < 50e-9 or 170e-9 <= time < 190e-9 else 0.0
        gate = VDD if time < 21e-9 or 31e-9 <= time < 51e-9 or 171e-9 <= time < 191e-9 else 0.0
        reset = VDD if time >= 10e-9 else 0.0
        top_p = low if index == 160 else 0.5
        top_n = high if index == 240 else 0.5
        vin_pin = vin
        if index == 350 and pin is not None:
            vin_pin = pin
        if index == 390 and late_pin is not None:
            vin_pin = late_pin
        bits = [VDD if time >= 156e-9 and code >> bit & 1 else 0.0 for bit in range(10)]
        row = [time, clock(time), reset, track, gate, 0.0, VDD, vin, vin_pin, vref, top_p, top_n, *bits]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def run(folder, capsys):
    static.main(folder)
    return figures(capsys.readouterr().out)


def ideal(millivolts, vref=1.0):
    return ideal_code(millivolts * 1e-3, vref)


def test_ideal_codes_give_no_error(tmp_path, capsys):
    for index, millivolts in enumerate(INPUTS_MV):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 1e-3, ideal(millivolts))
    printed = run(tmp_path, capsys)
    assert printed["code_error_lsb"] == 0
    assert [ideal(millivolts) for millivolts in INPUTS_MV] == [0, 3, 256, 511, 512, 767, 1020, 1023]


@pytest.mark.parametrize("errors", [{2: +2, 5: -3}, {2: -3, 5: +2}, {0: +1, 7: -1}])
def test_code_error_is_largest_magnitude(tmp_path, capsys, errors):
    for index, millivolts in enumerate(INPUTS_MV):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 1e-3,
                         ideal(millivolts) + errors.get(index, 0))
    printed = run(tmp_path, capsys)
    assert printed["code_error_lsb"] == max(abs(error) for error in errors.values())


def test_ideal_follows_the_reference_in_the_table(tmp_path, capsys):
    for index, millivolts in enumerate(INPUTS_MV):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 0.5e-3, ideal(millivolts), vref=0.5)
    assert run(tmp_path, capsys)["code_error_lsb"] == 0


def test_top_plate_figures_over_all_inputs(tmp_path, capsys):
    lows = [0.3, 0.0021, 0.2, 0.25, 0.25, 0.1, 0.004, 0.25]
    highs = [0.8, 0.9, 1.0, 0.8, 1.06, 0.7, 0.8, 0.95]
    for index, millivolts in enumerate(INPUTS_MV):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 1e-3, ideal(millivolts),
                         low=lows[index], high=highs[index])
    printed = run(tmp_path, capsys)
    assert printed["top_low_mv"] == pytest.approx(2.1)
    assert printed["top_high_mv"] == pytest.approx((VDD - 1.06) * 1e3)


def test_missing_table_fails(tmp_path):
    for index, millivolts in enumerate(INPUTS_MV[:-1]):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 1e-3, ideal(millivolts))
    with pytest.raises(SystemExit):
        static.main(tmp_path)


def test_garbled_table_fails(tmp_path):
    for index, millivolts in enumerate(INPUTS_MV):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 1e-3, ideal(millivolts))
    path = tmp_path / "static_3.txt"
    path.write_text(path.read_text().replace("1.080000000e+00", "garbled", 1))
    with pytest.raises(WaveError):
        static.main(tmp_path)


def test_missing_column_fails(tmp_path):
    for index, millivolts in enumerate(INPUTS_MV):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 1e-3, ideal(millivolts))
    path = tmp_path / "static_6.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:5] + line.split()[6:]) for line in lines) + "\n")
    with pytest.raises(WaveError):
        static.main(tmp_path)


@pytest.mark.parametrize("pins", [{2: -0.4e-3, 5: -0.3e-3}, {2: -0.3e-3, 5: -0.4e-3}])
def test_vin_pin_low_over_all_inputs(tmp_path, capsys, pins):
    for index, millivolts in enumerate(INPUTS_MV):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 1e-3, ideal(millivolts),
                         low=0.002 + 0.001 * index, pin=pins.get(index), late_pin=-5e-3 if index == 3 else None)
    static.main(tmp_path)
    text = capsys.readouterr().out
    assert figures(text)["vin_low_mv"] == pytest.approx(-0.4)
    assert figures(text)["top_low_mv"] == pytest.approx(2.0)
    lines = [line for line in text.splitlines() if line.startswith("vin ")]
    pin_lows = [float(re.search(r"vin pin low +(\S+) mV", line).group(1)) for line in lines]
    expected = [pins.get(index, millivolts * 1e-3) * 1e3 for index, millivolts in enumerate(INPUTS_MV)]
    assert pin_lows == pytest.approx(expected, abs=1e-3)


def test_missing_vin_pin_column_fails(tmp_path):
    for index, millivolts in enumerate(INPUTS_MV):
        write_conversion(tmp_path / f"static_{index}.txt", millivolts * 1e-3, ideal(millivolts))
    path = tmp_path / "static_4.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    drop = lines[0].index("v(vin)")
    path.write_text("\n".join(" ".join(line[:drop] + line[drop + 1:]) for line in lines) + "\n")
    with pytest.raises(WaveError):
        static.main(tmp_path)
