import json

import pytest

from flow.figures import ReportError, borrow_margins, figures, route_violations

BORROW = """Time Borrowing Information
--------------------------------------------
max time borrow                       285.46
--------------------------------------------
actual time borrow                    249.92
--------------------------------------------
"""

POWER = """vcd            81
unannotated  1106
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.38e-05   6.96e-06   3.29e-08   8.08e-05  56.0%
----------------------------------------------------------------
Total                  1.02e-04   4.19e-05   7.28e-08   1.44e-04 100.0%
"""


def corner_log(setup="3.2500", hold="0.1200", holes="", paths=BORROW, power=False):
    lines = [
        "== check_setup", holes, "== end check_setup",
        "== paths", paths, "== end paths",
        f"setup_slack = {setup}",
        f"hold_slack = {hold}",
        "slew_violations = 0",
        "capacitance_violations = 0",
        "fanout_violations = 0",
    ]
    if power:
        lines += ["== power", POWER, "== end power",
                  "Design area 5902 um^2 31% utilization.", "die_area = 18820.5"]
    return "\n".join(lines) + "\n"


def work_tree(tmp_path, slow=None, fast=None, typical=None, route='{"detailedroute__route__drc_errors": 0}'):
    (tmp_path / "sta").mkdir()
    logs = tmp_path / "logs/ihp-sg13g2/sar_logic/base"
    logs.mkdir(parents=True)
    (tmp_path / "sta/slow.log").write_text(slow if slow is not None else corner_log())
    (tmp_path / "sta/fast.log").write_text(fast if fast is not None else corner_log("4.1000", "0.1300"))
    (tmp_path / "sta/typ.log").write_text(typical if typical is not None else corner_log(power=True))
    if route is not None:
        (logs / "5_2_route.json").write_text(route)
    return tmp_path


def test_worst_over_both_corners(tmp_path):
    result = figures(work_tree(tmp_path, fast=corner_log("4.1000", "0.0800")))
    assert result["setup_slack_ns"] == pytest.approx(3.25)
    assert result["hold_slack_ns"] == pytest.approx(0.08)
    assert result["route_violations"] == 0
    assert result["area_um2"] == pytest.approx(5902)
    assert result["power_uw"] == pytest.approx(144)


def test_latch_borrow_margin_binds_when_smaller(tmp_path):
    tight = BORROW.replace("249.92", "284.96")
    result = figures(work_tree(tmp_path, slow=corner_log(paths=tight)))
    assert result["setup_slack_ns"] == pytest.approx(0.5)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(ReportError):
        figures(work_tree(tmp_path, route=None))


@pytest.mark.parametrize("text", ["{", "{}", '{"detailedroute__route__drc_errors": "x"}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text, "5_2_route.json")


def test_route_count_is_read():
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 3}), "json") == 3


def test_constraint_holes_fail(tmp_path):
    holes = "Warning: There are 2 unconstrained endpoints.\n  track_bottom"
    with pytest.raises(ReportError, match="check_setup"):
        figures(work_tree(tmp_path, slow=corner_log(holes=holes)))


def test_truncated_timing_log_fails(tmp_path):
    cut = corner_log().split("setup_slack")[0]
    with pytest.raises(ReportError):
        figures(work_tree(tmp_path, fast=cut))


def test_missing_power_fails(tmp_path):
    with pytest.raises(ReportError):
        figures(work_tree(tmp_path, typical=corner_log()))


def test_power_without_simulated_activity_fails(tmp_path):
    typical = corner_log(power=True).replace("vcd            81", "vcd             0")
    with pytest.raises(ReportError, match="activity"):
        figures(work_tree(tmp_path, typical=typical))


def test_half_a_borrow_block_fails():
    with pytest.raises(ReportError):
        borrow_margins(BORROW.split("actual")[0])
