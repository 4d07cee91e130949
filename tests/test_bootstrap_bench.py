import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = re.compile(r"^(Xboot_\w+) .*? bootstrap (gate_length=\S+) (boost_size=\S+)", re.M)


def sizes(path):
    return {name: (length, size) for name, length, size in INSTANCE.findall(path.read_text())}


def test_bench_bootstraps_are_those_of_the_converter():
    core = sizes(ROOT / "circuits/adc_core.spice")
    bench = sizes(ROOT / "benches/bootstrap.sp")
    assert sorted(core) == ["Xboot_bottom", "Xboot_n", "Xboot_p"]
    assert bench == core


def test_drag_bench_bootstraps_are_those_of_the_converter():
    assert sizes(ROOT / "benches/drag.sp") == sizes(ROOT / "circuits/adc_core.spice")


def test_a_changed_size_is_seen(tmp_path):
    text = (ROOT / "benches/bootstrap.sp").read_text().replace("gate_length=50u", "gate_length=120u")
    changed = tmp_path / "bootstrap.sp"
    changed.write_text(text)
    assert sizes(changed) != sizes(ROOT / "circuits/adc_core.spice")
