import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))

import gen_cdac  # noqa: E402


def test_drawn_balance_units_match_the_netlist():
    script = (ROOT / "layout" / "cdac.tcl").read_text()
    drawn = re.search(r"(?m)^set balance_p (\d+)$", script)
    assert drawn, "layout/cdac.tcl sets no balance_p"
    assert int(drawn.group(1)) == gen_cdac.BALANCE_P
