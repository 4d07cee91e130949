"""Post-processing of the whole-converter bench: code error of its conversion."""

import os
import sys
from pathlib import Path

from .codes import code_error, first_result, ideal_code
from .waves import column, read_table


def main(folder):
    path = Path(folder) / "whole.txt"
    table = read_table(path)
    vdd = column(table, "vdd")[0]
    vin = column(table, "vin_source")[0]
    vref = column(table, "vref_source")[0]
    code, _ = first_result(table, 0.5 * vdd)
    ideal = ideal_code(vin, vref)
    print(f"vin {vin * 1e3:.3f} mV  code {code}  ideal {ideal}")
    print(f"code = {code}")
    print(f"code_error_lsb = {code_error([(code, ideal)])}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
