import math

import pytest

from benches import model_parameters as parameters
from benches.model_parameters import (CDAC_PORTS, LINES, OPEN_NS, WINDOW_NS, ParameterError, cdac_side,
                                      decision_fit, figures, resistance, rise_time)

UNIT = 12e-15
NOMINAL = [128, 128, 64, 64, 32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1]


def write_cdac(folder, side, fixed_units=9.0, heavier=None):
    """A cdac table of one side with each line's capacitance to the plate; the plate's total
    adds the lift, the p balance units and fixed_units."""
    heavier = heavier or {}
    caps = {port: 0.0 for port in CDAC_PORTS}
    for line in range(LINES):
        caps[f"b{side}{line}"] = (NOMINAL[line] + heavier.get(line, 0)) * UNIT
    caps[f"b{side}lift"] = UNIT
    balance = 2 * UNIT if side == "p" else 0.0
    caps["bpbalance"] = balance
    caps[f"top_{side}"] = sum(caps[f"b{side}{line}"] for line in range(LINES)) + UNIT + balance + fixed_units * UNIT
    names = ["frequency"] + [f"c_{port}" for port in CDAC_PORTS]
    values = [1e6] + [caps[port] for port in CDAC_PORTS]
    (folder / f"cdac_{side}.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.9e}" for v in values) + "\n")


# cdac

def test_cdac_side_gives_lines_and_fixed(tmp_path):
    write_cdac(tmp_path, "p", fixed_units=9.0, heavier={3: 0.5})
    lines, lift, balance, fixed = cdac_side(tmp_path, "p")
    assert [line / UNIT for line in lines] == pytest.approx([size + (0.5 if index == 3 else 0)
                                                             for index, size in enumerate(NOMINAL)])
    assert lift == pytest.approx(UNIT)
    assert balance == pytest.approx(2 * UNIT)
    assert fixed / UNIT == pytest.approx(9.0)


def test_cdac_n_side_has_no_balance(tmp_path):
    write_cdac(tmp_path, "n", fixed_units=4.5)
    _, _, balance, fixed = cdac_side(tmp_path, "n")
    assert balance == 0
    assert fixed / UNIT == pytest.approx(4.5)


def test_cdac_lines_beyond_the_plate_fail(tmp_path):
    write_cdac(tmp_path, "p", fixed_units=-1.0)
    with pytest.raises(ParameterError, match="more than the plate"):
        cdac_side(tmp_path, "p")


def test_cdac_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such table"):
        cdac_side(tmp_path, "p")
    (tmp_path / "cdac_p.txt").write_text("frequency c_top_p\n1e6 x\n")
    with pytest.raises(ParameterError):
        cdac_side(tmp_path, "p")


# comparator decision

def test_decision_fit_recovers_log_law():
    at_1mv, slope = 2.5, 0.4
    times = {overdrive: at_1mv - slope * math.log(overdrive) for overdrive in (1.0, 10.0)}
    times[100.0] = 1.2
    fitted = decision_fit(times)
    assert fitted[0] == pytest.approx(at_1mv * 1e-9)
    assert fitted[1] == pytest.approx(slope * 1e-9)
    assert fitted[2] == pytest.approx(1.2e-9)


def test_decision_that_grows_with_overdrive_fails():
    with pytest.raises(ParameterError, match="do not fall"):
        decision_fit({1.0: 2.0, 10.0: 2.5, 100.0: 1.0})


# switches

def test_open_switch_is_clamped_and_a_small_negative_fails():
    assert resistance(1234.5, ("ron_top_p", 0)) == 1234.5
    assert resistance(-7e10, ("ron_top_p", 9)) == parameters.OPEN_OHMS
    assert resistance(3e12, ("ron_top_p", 9)) == parameters.OPEN_OHMS
    with pytest.raises(ParameterError, match="ron_top_p 2"):
        resistance(-500.0, ("ron_top_p", 2))


def gate_table(rise_ns, level=2.0, index=5):
    edge = (index * WINDOW_NS + OPEN_NS + 0.5) * 1e-9
    times = [edge - 5e-9 + step * 0.5e-9 for step in range(500)]
    volts = [0.0 if time < edge else level * min(1.0, (time - edge) / (rise_ns * 1e-9 / 0.9)) for time in times]
    return {"time": times, "v(gate_p)": volts}


@pytest.mark.parametrize("rise_ns", [8.0, 16.0])
def test_rise_time_of_a_ramp(rise_ns):
    assert rise_time(gate_table(rise_ns), "gate_p", 5) == pytest.approx(rise_ns * 1e-9, rel=1e-3)


def test_gate_that_never_rises_fails():
    table = gate_table(16.0, level=0.0)
    with pytest.raises(ParameterError, match="90 %"):
        rise_time(table, "gate_p", 5)
    with pytest.raises(ParameterError, match="no column"):
        rise_time(table, "gate_n", 5)


def test_bootstraps_are_read_from_the_converter():
    found = parameters.bootstraps()
    assert set(found) == {"xboot_p", "xboot_n", "xboot_bottom"}
    assert found["xboot_n"][1] == "vcm"
    for fields in found.values():
        assert any(field.startswith("boost_size=") for field in fields)
        assert any(field.startswith("gate_length=") for field in fields)


# deck output

def test_figures_parsed_and_garbled_fail():
    found = figures("offset_mv = 0.0183\nnoise_uv = 174.7\nnot a figure\n", "deck")
    assert found == {"offset_mv": 0.0183, "noise_uv": 174.7}
    with pytest.raises(ParameterError, match="nan"):
        figures("offset_mv = nan\n", "deck")
    with pytest.raises(ParameterError, match="missing"):
        parameters.need(found, "decision_ns", "deck")
