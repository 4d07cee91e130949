import os
import sys
from pathlib import Path

from .codes import code_error, first_result, ideal_code
from .power import conversion_window, supplied
from .waves import column, read_table

PERIOD = 1 / 14e6

SUPPLIES = {
    "analog": ("vdd_source", "i_vdd"),
    "logic": ("vddd_source", "i_vddd"),
    "reference": ("vref_source", "i_vref"),
}


def main(folder):
    table = read_table(Path(folder) / "whole.txt")
    vdd = column(table, "vdd")[0]
    vin = column(table, "vin_source")[0]
    vref = column(table, "vref_source")[0]
    code, _ = first_result(table, 0.5 * vdd)
    ideal = ideal_code(vin, vref)

    start, end = conversion_window(table, 0.5 * vdd, PERIOD)
    shares = {name: supplied(table, voltage, current, start, end)
              for name, (voltage, current) in SUPPLIES.items()}

    print(f"vin {vin * 1e3:.3f} mV  code {code}  ideal {ideal}")
    print(f"code = {code}")
    print(f"code_error_lsb = {code_error([(code, ideal)])}")
    for name, watts in shares.items():
        print(f"{name}_uw = {watts * 1e6:.3f}")
    print(f"total_uw = {sum(shares.values()) * 1e6:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
