import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import RESET_SOURCES, simulate
from measure.logic import BENCH, RESET, SummaryError, figures, summary

RESET_TEXT = """\
reset resets = 9
reset samples = 1500
reset power_up_unknowns = 9
reset unknown_bits = 0
reset failures = 0
logic_reset.sv:184: $finish called at 133088348 (1ps)
"""


def bench_text(**counts):
    values = dict.fromkeys(BENCH, 1)
    values.update(counts)
    return "".join(f"bench {name} = {values[name]}\n" for name in BENCH)


def test_summary_reads_every_count():
    found = summary(bench_text(conversions=5036, failures=3), "bench", BENCH)
    assert found["conversions"] == 5036
    assert found["failures"] == 3
    assert summary(RESET_TEXT, "reset", RESET)["samples"] == 1500


def test_summary_ignores_other_prefixes():
    text = bench_text() + RESET_TEXT
    assert summary(text, "reset", RESET)["resets"] == 9
    assert summary(text, "bench", BENCH)["resets"] == 1


@pytest.mark.parametrize("line", ["reset failures = 3x", "reset failures = -1",
                                  "reset failures =", "reset failures = 1.5"])
def test_summary_rejects_garbled_count(line):
    text = RESET_TEXT.replace("reset failures = 0", line)
    with pytest.raises(SummaryError):
        summary(text, "reset", RESET)


def test_summary_rejects_missing_count():
    with pytest.raises(SummaryError):
        summary(RESET_TEXT.replace("reset unknown_bits = 0\n", ""), "reset", RESET)
    with pytest.raises(SummaryError):
        summary("", "bench", BENCH)


def test_summary_rejects_repeated_and_unknown_counts():
    with pytest.raises(SummaryError):
        summary(RESET_TEXT + "reset failures = 0\n", "reset", RESET)
    with pytest.raises(SummaryError):
        summary(RESET_TEXT + "reset failure = 0\n", "reset", RESET)


def test_summary_rejects_printed_failure_under_zero():
    with pytest.raises(SummaryError):
        summary("FAIL at 10.0 ns: data 0000000001\n" + bench_text(failures=0), "bench", BENCH)
    with pytest.raises(SummaryError):
        summary("UNKNOWN at 10.0 ns (change): 1 bits\n" + RESET_TEXT, "reset", RESET)
    assert summary("FAIL at 10.0 ns\n" + bench_text(failures=1), "bench", BENCH)["failures"] == 1


def test_figures_add_failures_and_keep_unknowns_apart():
    reset = summary(RESET_TEXT.replace("unknown_bits = 0", "unknown_bits = 7")
                    .replace("failures = 0", "failures = 5"), "reset", RESET)
    found = figures(summary(bench_text(conversions=5000, failures=3), "bench", BENCH), reset, 5000)
    assert found["failures"] == 8
    assert found["reset_unknowns"] == 7
    assert (found["bench_failures"], found["reset_failures"]) == (3, 5)


def test_figures_reject_short_run():
    reset = summary(RESET_TEXT, "reset", RESET)
    with pytest.raises(SummaryError):
        figures(summary(bench_text(conversions=4999), "bench", BENCH), reset, 5000)


def test_reset_test_of_the_logic_has_no_unknowns(tmp_path):
    text, _ = simulate(tmp_path, "logic_reset", RESET_SOURCES, ["+points=8"])
    found = summary(text, "reset", RESET)
    assert found["resets"] == 9
    assert found["unknown_bits"] == 0
    assert found["failures"] == 0


def test_reset_test_finds_unreset_data(tmp_path):
    source = (ROOT / "rtl/sar_logic.sv").read_text()
    assert source.count("data <= '0;") == 1
    broken = tmp_path / "sar_logic.sv"
    broken.write_text(source.replace("data <= '0;", "data <= data;"))
    text, _ = simulate(tmp_path, "logic_reset", (broken, "benches/logic_reset.sv"), ["+points=8"])
    found = summary(text, "reset", RESET)
    assert found["unknown_bits"] > 0
    assert found["failures"] > 0


def test_failed_compile_stops(tmp_path):
    broken = tmp_path / "sar_logic.sv"
    broken.write_text("module sar_logic (input logic clk;\n")
    with pytest.raises(SystemExit):
        simulate(tmp_path, "logic_reset", (broken, "benches/logic_reset.sv"), [])


def run_bench(folder, logic):
    sources = (logic, "model/adc_model.sv", "benches/logic_bench.sv")
    text, _ = simulate(folder, "logic_bench", sources, ["+seed=20261225", "+conversions=200"])
    return summary(text, "bench", BENCH)


def test_bench_passes_the_logic(tmp_path):
    found = run_bench(tmp_path, "rtl/sar_logic.sv")
    assert found["conversions"] >= 200
    assert found["zero_codes"] > 0 and found["full_codes"] > 0
    assert found["failures"] == 0


def test_bench_catches_the_planted_fault(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/sar_logic.sv").write_text((ROOT / "rtl/sar_logic.sv").read_text())
    with open(ROOT / "tests/faults/dac_n_wrong_half.patch") as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=patch, check=True)
    found = run_bench(tmp_path, tmp_path / "rtl/sar_logic.sv")
    assert found["failures"] > 0
