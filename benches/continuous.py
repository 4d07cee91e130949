"""Continuous conversion on the whole converter, with vcm carried from one conversion to the
next (design-review cases S1 and R15), at 0 V, at 749.512 mV, where lines start at 0 V in
every conversion, and at 1.0 V, where the return at k = 0 pushes top_p toward vdd (R19).

As a sign-off bench (no argument; signoff sets SIGNOFF_DIR and the corner) it runs three
conversions of each input, prints each with vcm at its sampling instant, and prints the worst
code error (code_error_lsb), the largest change of vcm between the last two sampling instants
of an input (vcm_step_mv), and the top-plate extremes and the vin pin's lowest voltage over
every cycle from the release of rst_n to the sampling instant after the last result
(top_low_mv, top_high_mv, vin_low_mv). With a folder as its argument (`make continuous`) it
runs six conversions of each at typical, for the datasheet.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import ROOT, deck, run, typical, window_stop_ns
from measure.codes import code_error, conversions, ideal_code, result_of
from measure.top_plate import cycle_window, extremes, lowest_of
from measure.waves import column, read_table, value_at

CONVERSIONS = 6
BENCH_CONVERSIONS = 3
INPUTS_V = (0.0, 0.749512, 1.0)

VECTORS = {name: f"v({name})" for name in ("vin_source", "vin", "vref_source", "vdd", "valid", "clk", "rst_n")}
VECTORS.update({f"data{bit}": f"v(data{bit})" for bit in range(10)})
VECTORS.update(track_p="v(xadc.track_p)", vcm="v(xadc.vcm)", top_p="v(xadc.xcore.top_p)",
               top_n="v(xadc.xcore.top_n)")


def convert(folder, count):
    """Run count conversions of each input after a reset.

    Return (input, ideal, results, (top low, margin below vdd, vin pin low)) for each input.
    """
    stop = window_stop_ns(count)
    logic = ROOT / "benches/sar_logic_cosim.spice"
    decks = [(f"continuous_{index}",
              deck(f"continuous conversion at {vin * 1e3:.3f} mV", logic, vin, stop,
                   f"continuous_{index}.txt", VECTORS, reset_edge=True))
             for index, vin in enumerate(INPUTS_V)]
    run(folder, decks, jobs=len(decks))

    found = []
    for index, vin in enumerate(INPUTS_V):
        table = read_table(Path(folder) / f"continuous_{index}.txt")
        ideal = ideal_code(vin, column(table, "vref_source")[0])
        print(f"input {vin * 1e3:.3f} mV, ideal code {ideal}")
        results = print_conversions(table)
        if len(results) != count:
            raise SystemExit(f"{len(results)} conversions of {vin} V in the table, not {count}")
        window = cycle_window(table, 0.5 * column(table, "vdd")[0], count)
        lowest, margin = extremes(table, *window)
        pin = lowest_of(table, "vin", *window)
        print(f"top low {lowest * 1e3:.3f} mV  below vdd {margin * 1e3:.3f} mV  vin pin low {pin * 1e3:.3f} mV "
              f"from {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns")
        found.append((vin, ideal, results, (lowest, margin, pin)))
    return found


def main(folder):
    """Six conversions of each input at typical, 1.08 V, outside signoff."""
    convert(typical(folder), CONVERSIONS)


def bench():
    """Three conversions of each input at the corner that signoff sets."""
    found = convert(Path(os.environ["SIGNOFF_DIR"]), BENCH_CONVERSIONS)
    error = code_error((code, ideal) for _, ideal, results, _ in found for _, code, _ in results)
    step = max(abs(results[-1][0] - results[-2][0]) for _, _, results, _ in found)
    lows, margins, pins = zip(*(plates for *_, plates in found))
    print(f"code_error_lsb = {error}")
    print(f"vcm_step_mv = {step * 1e3:.4f}")
    print(f"top_low_mv = {min(lows) * 1e3:.4f}")
    print(f"top_high_mv = {min(margins) * 1e3:.4f}")
    print(f"vin_low_mv = {min(pins) * 1e3:.4f}")


def print_conversions(table):
    """Print vcm at each sampling instant, and the code and valid that the conversion loads;
    return them as (vcm, code, valid) tuples."""
    threshold = 0.5 * column(table, "vdd")[0]
    results = []
    print("conversion  vcm at sampling (mV)  code  valid")
    for number, conversion in enumerate(conversions(table, threshold), start=1):
        code, middle = result_of(table, conversion, threshold)
        vcm = value_at(table["time"], column(table, "vcm"), conversion[0])
        valid = value_at(table["time"], column(table, "valid"), middle) > threshold
        print(f"{number:10d}  {vcm * 1e3:20.3f}  {code:4d}  {int(valid)}")
        results.append((vcm, code, valid))
    return results


if __name__ == "__main__":
    if len(sys.argv) > 1:
        main(sys.argv[1])
    else:
        bench()
