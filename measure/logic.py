"""Summaries that the Icarus benches of sar_logic print as their last lines."""

import re

BENCH = ("conversions", "resets", "valid_pulses", "zero_codes", "full_codes", "below_inputs",
         "above_inputs", "static_inputs", "changing_inputs", "failures")
RESET = ("resets", "samples", "power_up_unknowns", "unknown_bits", "failures")

# each bench prints the first few failures in full on lines that start with these
REPORTED = {"bench": {"FAIL at": "failures"},
            "reset": {"FAIL at": "failures", "UNKNOWN at": "unknown_bits"}}


class SummaryError(ValueError):
    pass


def summary(text, prefix, names):
    """The counts that lines of "PREFIX NAME = N" give, each name of names exactly once.

    A summary line that is not a whole non-negative number, a repeated or unknown name, a
    missing name, and a printed failure under a count of zero are errors.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        match = re.fullmatch(rf"{prefix} (\w+) = (\d+)", line.strip())
        if not match:
            raise SummaryError(f"garbled summary line {line.strip()!r}")
        name, value = match.groups()
        if name not in names:
            raise SummaryError(f"unknown count {name!r} in the {prefix} summary")
        if name in found:
            raise SummaryError(f"{prefix} {name} is printed twice")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise SummaryError(f"the {prefix} summary lacks {', '.join(missing)}")

    for start, name in REPORTED.get(prefix, {}).items():
        shown = sum(1 for line in text.splitlines() if line.startswith(start))
        if shown and not found[name]:
            raise SummaryError(f"{shown} lines of {start!r} under {prefix} {name} = 0")
    return found


def figures(bench, reset, conversions):
    """Sign-off figures from the two summaries; the bench must have run every conversion."""
    if bench["conversions"] < conversions:
        raise SummaryError(f"{bench['conversions']} conversions checked, not {conversions}")
    return {
        "failures": bench["failures"] + reset["failures"],
        "reset_unknowns": reset["unknown_bits"],
        "bench_failures": bench["failures"],
        "reset_failures": reset["failures"],
        "conversions": bench["conversions"],
        "resets": bench["resets"] + reset["resets"],
    }
