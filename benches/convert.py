"""One conversion on the whole converter with the logic co-simulated, at typical on the
schematic: `make sim`, or `python3 benches/convert.py FOLDER VOLTS`."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import ROOT, deck, result_stop_ns, run, typical
from benches.static import VECTORS
from measure.codes import first_result, ideal_code
from measure.waves import column, read_table


def main(folder, vin):
    folder = typical(folder)
    stop = result_stop_ns()
    run(folder, [("convert", deck(f"conversion at {vin} V", ROOT / "benches/sar_logic_cosim.spice",
                                  vin, stop, "convert.txt", VECTORS, reset_edge=True))], jobs=1)
    table = read_table(folder / "convert.txt")
    code, _ = first_result(table, 0.5 * column(table, "vdd")[0])
    print(f"input {vin * 1e3:.3f} mV: code {code}, ideal {ideal_code(vin, column(table, 'vref_source')[0])}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: convert.py FOLDER VOLTS")
    main(sys.argv[1], float(sys.argv[2]))
