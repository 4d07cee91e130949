import pytest

from measure.stress import mapped, subcircuit, worst
from measure.waves import WaveError

NETLIST = """* two devices
.subckt cell a b vss
Xn a g vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp g b a a sg13_lv_pmos w=1u l=0.13u ng=1 $ comment
Xc a b cap_cmim w=2u l=2u
.ends cell
"""


def test_subcircuit_lists_ports_and_mos_only(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    ports, devices = subcircuit(path, "cell")
    assert ports == ["a", "b", "vss"]
    assert devices == [("xn", "a", "g", "vss", "vss"), ("xp", "g", "b", "a", "a")]
    with pytest.raises(WaveError):
        subcircuit(path, "other")


def test_mapped_names_ports_and_inner_nets():
    devices = mapped(["a", "b", "vss"], [("xn", "a", "g", "vss", "vss")], "x1", ["top", "bot", "0"])
    assert devices == [("x1.xn", "top", "x1.g", "0", "0")]
    with pytest.raises(WaveError):
        mapped(["a"], [], "x1", ["top", "bot"])


def test_worst_picks_each_pair_and_keeps_bulk_apart():
    table = {"time": [0, 1, 2], "d": [0.0, 1.2, 0.1], "g": [2.3, 0.5, 0.0], "s": [0.0, 0.0, 1.7]}
    (name, stress, gate_bulk, junction), = worst(table, [("m", "d", "g", "s", "0")])
    assert stress == pytest.approx(2.3)
    assert gate_bulk == pytest.approx(2.3)
    assert junction == pytest.approx(1.7)
    table["g"] = [0.4, 0.5, 0.0]
    assert worst(table, [("m", "d", "g", "s", "0")])[0][1] == pytest.approx(1.7)
    table["d"], table["s"] = [0.0, 0.0, 1.7], [0.0, 1.2, 0.1]
    assert worst(table, [("m", "d", "g", "s", "0")])[0][1] == pytest.approx(1.7)


def test_worst_fails_on_a_missing_column():
    with pytest.raises(WaveError):
        worst({"time": [0, 1], "d": [0, 1]}, [("m", "d", "g", "0", "0")])
