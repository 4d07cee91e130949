"""Post-processing of the static and rails benches: code error and top-plate extremes."""

import os
import sys
from pathlib import Path

from .codes import code_error, first_result, ideal_code
from .top_plate import cycle_window, extremes, lowest_of
from .waves import column, read_table, value_at

INPUTS = 8


def main(folder, prefix="static", inputs=INPUTS):
    tables = sorted(Path(folder).glob(f"{prefix}_*.txt"))
    if len(tables) != inputs:
        raise SystemExit(f"{prefix}: {len(tables)} conversion tables in {folder}, expected {inputs}")

    pairs, lows, margins, pins, results = [], [], [], [], []
    for path in tables:
        table = read_table(path)
        vdd = column(table, "vdd")[0]
        vin = column(table, "vin_source")[0]
        vref = column(table, "vref_source")[0]
        code, middle = first_result(table, 0.5 * vdd)
        valid = value_at(table["time"], column(table, "valid"), middle) > 0.5 * vdd
        ideal = ideal_code(vin, vref)
        pairs.append((code, ideal))
        results.append((vin, code))
        window = cycle_window(table, 0.5 * vdd)
        lowest, margin = extremes(table, *window)
        pin = lowest_of(table, "vin", *window)
        lows.append(lowest)
        margins.append(margin)
        pins.append(pin)
        print(f"vin {vin * 1e3:9.3f} mV  code {code:4d}  ideal {ideal:4d}  top low {lowest * 1e3:8.3f} mV  "
              f"vin pin low {pin * 1e3:8.3f} mV  below vdd {margin * 1e3:8.3f} mV  valid {int(valid)}")

    print(f"code_error_lsb = {code_error(pairs)}")
    print(f"top_low_mv = {min(lows) * 1e3:.4f}")
    print(f"top_high_mv = {min(margins) * 1e3:.4f}")
    print(f"vin_low_mv = {min(pins) * 1e3:.4f}")
    return results


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
