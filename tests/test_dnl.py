import math
import subprocess
import sys
from pathlib import Path

import pytest

from benches import cdac_dnl
from benches.cdac_dnl import read_ratios, sides, source, spread
from measure.dnl import LINES, Side, Transfer, WeightError, dnl, largest_dnl, worst

NOMINAL = [128, 128, 64, 64, 32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1]
# fixed top-plate capacitance of 8 units, which the 7 bottom-sampled p units balance
FIXED = 8.0
TOTAL = sum(NOMINAL) + 1 + FIXED


def side(heavier=None):
    """Nominal side; heavier maps a line to extra units, taken from the fixed part so the total stays."""
    lines, fixed = [float(size) for size in NOMINAL], FIXED
    for line, extra in (heavier or {}).items():
        lines[line] += extra
        fixed -= extra
    return Side(tuple(lines), 1.0, fixed)


def endpoint_dnl(widths, first, last):
    """DNL of a code whose threshold spacing is widths, with transitions 1 and 1023 at first and last."""
    return widths * 1022 / (last - first) - 1


# transfer and DNL

def test_nominal_weights_give_floor_transfer():
    transfer = Transfer(side(), side())
    edges = transfer.transitions()
    assert all(edges[code] == pytest.approx(code / 1024, abs=1e-12) for code in range(1, 1024))
    for code in (0, 3, 256, 511, 512, 767, 1020, 1023):
        assert transfer.convert((code + 0.5) / 1024) == code


def test_nominal_weights_give_zero_dnl():
    values = dnl(Transfer(side(), side()).transitions())
    assert len(values) == 1022
    assert max(abs(value) for value in values) < 1e-9


def test_heavier_msb_line_widens_code_512():
    # one more unit on the n half that rises after a high MSB moves every later threshold up by one unit
    expected = endpoint_dnl(2, 1, 1024)
    code, value = largest_dnl(side(), side({1: 1.0}))
    assert code == 512
    assert value == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(0.998045, abs=1e-6)

    values = dnl(Transfer(side(), side({1: 1.0})).transitions())
    others = [v for index, v in enumerate(values) if index + 1 != 512]
    assert all(v == pytest.approx(endpoint_dnl(1, 1, 1024), abs=1e-9) for v in others)


def test_heavier_p_line_acts_like_heavier_n_line():
    code, value = largest_dnl(side({0: 1.0}), side())
    assert (code, value) == (512, pytest.approx(endpoint_dnl(2, 1, 1024), abs=1e-9))


def test_lighter_msb_line_gives_missing_code():
    code, value = largest_dnl(side(), side({1: -1.0}))
    assert code == 512
    assert value == pytest.approx(-1.0, abs=1e-9)


def test_worst_of_several_codes_by_magnitude():
    # p line 3 (b half of step 2) widens codes 255 and 767 and narrows 512 by its extra units,
    # n line 1 widens 512 by its own
    first, last = 1 - 0.2, 1023 + 0.5
    code, value = largest_dnl(side({3: 0.2}), side({1: 0.5}))
    assert code == 512
    assert value == pytest.approx(endpoint_dnl(1.3, first, last), abs=1e-9)
    values = dnl(Transfer(side({3: 0.2}), side({1: 0.5})).transitions())
    assert values[255 - 1] == pytest.approx(endpoint_dnl(1.2, first, last), abs=1e-9)
    assert values[767 - 1] == pytest.approx(endpoint_dnl(1.2, first, last), abs=1e-9)

    # a lighter n line 1 makes code 512 the narrowest, and its sign must stay
    code, value = largest_dnl(side({3: 0.2}), side({1: -0.5}))
    assert code == 512
    assert value == pytest.approx(endpoint_dnl(0.3, 1 - 0.2, 1023 - 0.5), abs=1e-9)
    assert value < -0.69


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.4, 0.3], (1, -0.4)),
    ([0.3, -0.4, 0.1], (1, -0.4)),
    ([-0.2, 0.5], (1, 0.5)),
    ([0.5, -0.2], (0, 0.5)),
    ([0.2, -0.5], (1, -0.5)),
    ([-0.5, 0.2], (0, -0.5)),
    ([0.3, -0.3], (0, 0.3)),
])
def test_worst_picks_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(WeightError):
        worst([])


@pytest.mark.parametrize("make", [
    lambda: Side(tuple(NOMINAL[:-1]), 1.0, FIXED),
    lambda: Side(tuple(NOMINAL) + (1,), 1.0, FIXED),
    lambda: Side(tuple(NOMINAL[:-1]) + (math.nan,), 1.0, FIXED),
    lambda: Side(tuple(NOMINAL[:-1]) + (math.inf,), 1.0, FIXED),
    lambda: Side(tuple(NOMINAL[:-1]) + (0.0,), 1.0, FIXED),
    lambda: Side(tuple(NOMINAL[:-1]) + (-1.0,), 1.0, FIXED),
    lambda: Side(tuple(NOMINAL[:-1]) + ("1",), 1.0, FIXED),
    lambda: Side(tuple(NOMINAL[:-1]) + (None,), 1.0, FIXED),
    lambda: Side(tuple(NOMINAL), 0.0, FIXED),
    lambda: Side(tuple(NOMINAL), 1.0, -0.5),
    lambda: Side(tuple(NOMINAL), 1.0, math.nan),
])
def test_missing_or_garbled_weights_fail(make):
    with pytest.raises(WeightError):
        make()


def test_transitions_missing_or_flat_fail():
    edges = Transfer(side(), side()).transitions()
    with pytest.raises(WeightError):
        dnl(edges[:-1])
    with pytest.raises(WeightError):
        dnl(edges[:500] + [math.nan] + edges[501:])
    with pytest.raises(WeightError):
        dnl([0.0] * 1024)


# weight tables of the bench

def write_run(folder, name, ratio_p, ratio_n, frequency=1e6):
    path = folder / f"{name}.txt"
    path.write_text(" frequency           ratio_p             ratio_n            \n"
                    f" {frequency:.12e}  {ratio_p:.12e}  {ratio_n:.12e} \n")
    return path


def write_runs(folder, p_units, n_units, ground=(3e-5, 6e-5)):
    """Tables as the bench writes them, each share offset by the ground run."""
    write_run(folder, "ground", *ground)
    for line in range(LINES):
        write_run(folder, f"line{line}", p_units[line] / TOTAL + ground[0], n_units[line] / TOTAL + ground[1])
    write_run(folder, "lift", 1 / TOTAL + ground[0], 1 / TOTAL + ground[1])


def test_read_ratios_known_table(tmp_path):
    path = write_run(tmp_path, "line3", 0.123456789, 0.0625)
    assert read_ratios(path) == (pytest.approx(0.123456789, rel=1e-11), pytest.approx(0.0625, rel=1e-11))
    ground = write_run(tmp_path, "ground", -2e-6, 4e-5)
    assert read_ratios(ground, baseline=True) == (pytest.approx(-2e-6), pytest.approx(4e-5))


def test_sides_take_off_the_ground_run(tmp_path):
    write_runs(tmp_path, NOMINAL, NOMINAL)
    p, n = sides(tmp_path)
    for built in (p, n):
        assert built.lines == pytest.approx([size / TOTAL for size in NOMINAL], abs=1e-12)
        assert built.lift == pytest.approx(1 / TOTAL, abs=1e-12)
        assert built.fixed == pytest.approx(FIXED / TOTAL, abs=1e-11)
    code, value = largest_dnl(p, n)
    assert abs(value) < 1e-8
    assert spread(p) < 1e-8 and spread(n) < 1e-8


def test_sides_known_dnl_from_tables(tmp_path):
    heavier = list(NOMINAL)
    heavier[1] += 1
    write_runs(tmp_path, NOMINAL, heavier)
    p, n = sides(tmp_path)
    assert n.fixed == pytest.approx((FIXED - 1) / TOTAL, abs=1e-11)
    code, value = largest_dnl(p, n)
    assert code == 512
    assert value == pytest.approx(endpoint_dnl(2, 1, 1024), abs=1e-8)
    assert spread(n) == pytest.approx(129 * 511 / 512 - 128, abs=1e-8)


@pytest.mark.parametrize("text", [
    "",
    " frequency ratio_p ratio_n\n",
    " frequency ratio_p\n 1e6 0.25\n",
    " frequency ratio_n ratio_p\n 1e6 0.25 0.25\n",
    " frequency ratio_p ratio_n\n 1e6 0.25\n",
    " frequency ratio_p ratio_n\n 1e6 0.25 0.25 0.25\n",
    " frequency ratio_p ratio_n\n 1e6 0.25 abc\n",
    " frequency ratio_p ratio_n\n 1e6 0.25 nan\n",
    " frequency ratio_p ratio_n\n 1e6 0.25 0.25\n 2e6 0.25 0.25\n",
    " frequency ratio_p ratio_n\n 1e5 0.25 0.25\n",
    " frequency ratio_p ratio_n\n 1e6 1.25 0.25\n",
    " frequency ratio_p ratio_n\n 1e6 0.25 -0.01\n",
    " frequency ratio_p ratio_n\n 1e6 0.25 0\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "line0.txt"
    path.write_text(text)
    with pytest.raises(WeightError):
        read_ratios(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WeightError):
        read_ratios(tmp_path / "line0.txt")
    write_runs(tmp_path, NOMINAL, NOMINAL)
    (tmp_path / "line9.txt").unlink()
    with pytest.raises(WeightError):
        sides(tmp_path)


def test_missing_or_large_ground_run_fails(tmp_path):
    write_runs(tmp_path, NOMINAL, NOMINAL)
    (tmp_path / "ground.txt").unlink()
    with pytest.raises(WeightError):
        sides(tmp_path)
    write_run(tmp_path, "ground", 0.02, 1e-5)
    with pytest.raises(WeightError):
        sides(tmp_path)


def test_shares_over_the_whole_plate_fail(tmp_path):
    write_runs(tmp_path, [2 * size for size in NOMINAL], NOMINAL)
    with pytest.raises(WeightError):
        sides(tmp_path)


def test_line_below_ground_run_fails(tmp_path):
    write_runs(tmp_path, NOMINAL, NOMINAL, ground=(0.0, 0.0))
    write_run(tmp_path, "ground", 5e-3, 6e-5)
    with pytest.raises(WeightError):
        sides(tmp_path)


# netlist and simulation

EXTRACTED = (".subckt cdac top_p bp0 vss\nX1 top_p bp0 cap_cmim w=2.8u l=2.8u\n"
             "Cw0 bp0 top_p 1e-15\n.ends\n")
DRIVERS = (".subckt cdac_drivers bp0 dp0 vref vss\nXdp0_p bp0 dp0 vref vref sg13_lv_pmos w=2u l=0.13u\n"
           "Xw_bp0 bp0 vss cparasitic c=3f\n.ends cdac_drivers\n")


@pytest.mark.parametrize("drivers_first", [True, False])
def test_source_tells_schematic_from_extracted(tmp_path, drivers_first):
    # the driver leaf keeps its estimated loads beside either cdac, before or after it
    def netlist(name, cdac):
        path = tmp_path / name
        path.write_text(DRIVERS + cdac if drivers_first else cdac + DRIVERS)
        return path

    schematic = netlist("schematic.spice", ".subckt cdac top_p bp0 vss\n"
                        "Xc top_p bp0 cap_cmim w=2.8u l=2.8u\n.ends cdac\n")
    extracted = netlist("extracted.spice", "* cdac, extracted by Magic\n.subckt cdac top_p bp0 vss\n"
                        "X1 top_p bp0 cap_cmim w=2.8u l=2.8u\nCw0 bp0 top_p 6.96e-14\n.ends\n")
    assert source(schematic).startswith("schematic")
    assert source(extracted) == "extracted layout"


@pytest.mark.parametrize("text", [
    ".subckt comparator inp inn\n.ends comparator\n",
    ".subckt cdac_drivers bp0 vss\nC1 bp0 vss 3f\n.ends\n",
    ".subckt cdac top_p vss\nC1 top_p vss 34f\n.ends cdac\n",
    ".subckt cdac top_p bp0 vss\nXc top_p bp0 cap_cmim w=2.8u l=2.8u\n",
])
def test_source_without_a_cdac_array_fails(tmp_path, text):
    path = tmp_path / "other.spice"
    path.write_text(text)
    with pytest.raises(WeightError):
        source(path)


def test_source_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        source(tmp_path / "missing.spice")


@pytest.mark.parametrize("script", [
    "exit 1",
    "echo 'Error: no such vector ratio_p'",
    "echo 'ac simulation(s) aborted'",
    "echo 'Warning: singular matrix:  check nodes top_p and top_p'",
])
def test_failed_simulation_exits(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(SystemExit) as stop:
        cdac_dnl.simulate(run, "title\n.end\n")
    assert stop.value.code


def test_bench_prints_figure_and_rejects_nominal_sample(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    heavier = list(NOMINAL)
    heavier[1] += 1
    monkeypatch.setattr(cdac_dnl, "simulate", lambda folder, text: write_runs(folder, NOMINAL, heavier))
    for name, value in (("DIR", tmp_path), ("VDD", "1.08"), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", netlist), ("SEED", "3")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    cdac_dnl.main()
    printed = capsys.readouterr().out
    assert "cdac netlist: extracted layout" in printed
    assert "largest at code 512: +0.9980 LSB" in printed
    assert printed.rstrip().endswith("dnl_lsb = 0.9980")

    # a mismatch sample that comes out nominal has run without the kit's mismatch
    monkeypatch.setattr(cdac_dnl, "simulate", lambda folder, text: write_runs(folder, NOMINAL, NOMINAL))
    with pytest.raises(WeightError):
        cdac_dnl.main()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    cdac_dnl.main()
    assert capsys.readouterr().out.rstrip().endswith("dnl_lsb = 0.0000")


def run_module(tmp_path, monkeypatch):
    """The bench as signoff starts it, with a stand-in ngspice that copies the prepared tables."""
    tools, tables, run = tmp_path / "bin", tmp_path / "tables", tmp_path / "run"
    for folder in (tools, run):
        folder.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncp {tables}/*.txt .\n")
    fake.chmod(0o755)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "1.08",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_SEED": "1", "PYTHONPATH": str(Path(__file__).resolve().parent.parent)}
    return subprocess.run([sys.executable, str(Path(__file__).resolve().parent.parent / "benches/cdac_dnl.py")], env=environment,
                          capture_output=True, text=True)


def test_module_prints_figure(tmp_path, monkeypatch):
    heavier = list(NOMINAL)
    heavier[1] += 1
    (tmp_path / "tables").mkdir()
    write_runs(tmp_path / "tables", NOMINAL, heavier)
    done = run_module(tmp_path, monkeypatch)
    assert done.returncode == 0, done.stderr
    assert done.stdout.rstrip().endswith("dnl_lsb = 0.9980")


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_module_exits_nonzero_on_a_bad_table(tmp_path, monkeypatch, damage):
    heavier = list(NOMINAL)
    heavier[1] += 1
    (tmp_path / "tables").mkdir()
    write_runs(tmp_path / "tables", NOMINAL, heavier)
    table = tmp_path / "tables/line4.txt"
    if damage == "missing":
        table.unlink()
    else:
        table.write_text(" frequency ratio_p ratio_n\n 1e6 0.06 garbled\n")
    done = run_module(tmp_path, monkeypatch)
    assert done.returncode != 0
    assert "line4.txt" in done.stderr
    assert "dnl_lsb" not in done.stdout
