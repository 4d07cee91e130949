"""Figures of the routed sar_logic from the flow's metrics and the timing logs."""

import json
import re
import sys
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def value(text, name, source):
    found = re.findall(rf"^{re.escape(name)} = {NUMBER}\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{source}: expected one '{name} = N', found {len(found)}")
    return float(found[0])


def block(text, name, source):
    match = re.search(rf"^== {name}\n(.*?)^== end {name}$", text, re.M | re.S)
    if not match:
        raise ReportError(f"{source}: no '{name}' section")
    return match.group(1)


def borrow_margins(paths):
    """Borrow limit minus the borrow taken, for each latch path that borrows."""
    limits = [float(v) for v in re.findall(rf"^max time borrow\s+{NUMBER}\s*$", paths, re.M)]
    taken = [float(v) for v in re.findall(rf"^actual time borrow\s+{NUMBER}\s*$", paths, re.M)]
    if len(limits) != len(taken):
        raise ReportError("time borrowing blocks are incomplete")
    return [limit - used for limit, used in zip(limits, taken)]


def timing(text, source):
    """Setup and hold slack in ns of one corner's log from sta.tcl."""
    holes = block(text, "check_setup", source).strip()
    if holes:
        raise ReportError(f"{source}: check_setup reports\n{holes}")
    setup = value(text, "setup_slack", source)
    margins = borrow_margins(block(text, "paths", source))
    electrical = sum(value(text, f"{kind}_violations", source)
                     for kind in ("slew", "capacitance", "fanout"))
    return {
        "setup": min([setup] + margins),
        "hold": value(text, "hold_slack", source),
        "latch_margin": min(margins) if margins else None,
        "electrical": electrical,
    }


def power_uw(text, source):
    section = block(text, "power", source)
    annotated = re.search(r"^vcd\s+(\d+)\s*$", section, re.M)
    if not annotated or int(annotated.group(1)) == 0:
        raise ReportError(f"{source}: no activity was taken from the simulation")
    match = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", section, re.M)
    if not match:
        raise ReportError(f"{source}: no total power")
    return float(match.group(4)) * 1e6


def area_um2(text, source):
    match = re.search(rf"^Design area {NUMBER} um\^2", text, re.M)
    if not match:
        raise ReportError(f"{source}: no design area")
    return float(match.group(1))


def route_violations(metrics, source):
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{source}: no detailed route violation count ({error})")
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{source}: violation count {count!r}")
    return count


def figures(work):
    work = Path(work)
    logs = work / "logs/ihp-sg13g2/sar_logic/base"
    result = {}
    corners = {}
    for corner in ("slow", "fast"):
        path = work / "sta" / f"{corner}.log"
        corners[corner] = timing(read(path), path)
    result["setup_slack_ns"] = min(c["setup"] for c in corners.values())
    result["hold_slack_ns"] = min(c["hold"] for c in corners.values())
    path = logs / "5_2_route.json"
    result["route_violations"] = route_violations(read(path), path)
    for corner, figures in corners.items():
        result[f"setup_slack_{corner}_ns"] = figures["setup"]
        result[f"hold_slack_{corner}_ns"] = figures["hold"]
        if figures["latch_margin"] is not None:
            result[f"latch_borrow_margin_{corner}_ns"] = figures["latch_margin"]
    result["electrical_violations"] = sum(c["electrical"] for c in corners.values())
    path = work / "sta" / "typ.log"
    typical = read(path)
    result["area_um2"] = area_um2(typical, path)
    result["die_area_um2"] = value(typical, "die_area", path)
    result["power_uw"] = power_uw(typical, path)
    return result


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(str(error))


def main():
    try:
        result = figures(sys.argv[1])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        text = str(number) if isinstance(number, int) else f"{number:.4g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
