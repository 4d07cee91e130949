"""Continuous conversion of 0 V on the whole converter, with vcm carried from one conversion
to the next (design-review case S1).

As a sign-off bench (no argument; signoff sets SIGNOFF_DIR and the corner) it runs three
conversions, prints each with vcm at its sampling instant, and prints the worst code error
(code_error_lsb) and the change of vcm between the last two sampling instants (vcm_step_mv);
about 4 min on one thread. With a folder as its argument (`make continuous`) it runs six
conversions at typical, about a quarter of an hour, for the datasheet.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import PERIOD_NS, ROOT, deck, run
from measure.codes import code_error, conversions, ideal_code, result_of
from measure.waves import column, read_table, value_at

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("cdac", "cdac_drivers", "bootstrap", "comparator", "vcm_ref")
CONVERSIONS = 6
BENCH_CONVERSIONS = 3
INPUT_V = 0.0

HEADER = f"""* typical corner
.lib {KIT}/cornerMOSlv.lib mos_tt
.lib {KIT}/cornerMOShv.lib mos_tt
.lib {KIT}/cornerRES.lib res_typ
.lib {KIT}/cornerCAP.lib cap_typ
.lib {KIT}/cornerHBT.lib hbt_typ
.lib {KIT}/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.08
.param vref=1.0
"""

VECTORS = {name: f"v({name})" for name in ("vin_source", "vref_source", "vdd", "valid", "clk", "rst_n")}
VECTORS.update({f"data{bit}": f"v(data{bit})" for bit in range(10)})
VECTORS.update(track_p="v(xadc.track_p)", vcm="v(xadc.vcm)", top_n="v(xadc.xcore.top_n)")


def convert(folder, count):
    """Run count conversions of INPUT_V after a reset; return the ideal code and the results."""
    # release, two priming cycles, three to the first sampling instant, then the conversions
    stop = 60 + (19 + 14 * (count - 1)) * PERIOD_NS
    run(folder, [("continuous", deck(f"continuous conversion at {INPUT_V} V",
                                     ROOT / "benches/sar_logic_cosim.spice", INPUT_V, stop,
                                     "continuous.txt", VECTORS, reset_edge=True))], jobs=1)
    table = read_table(Path(folder) / "continuous.txt")
    ideal = ideal_code(INPUT_V, column(table, "vref_source")[0])
    print(f"input {INPUT_V * 1e3:.3f} mV, ideal code {ideal}")
    results = print_conversions(table)
    if len(results) != count:
        raise SystemExit(f"{len(results)} conversions found in the table, not {count}")
    return ideal, results


def main(folder):
    """Six conversions at typical, 1.08 V, outside signoff."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(
        "".join(f".include {ROOT / 'circuits' / cell}.spice\n" for cell in CELLS))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_VDD="1.08", SIGNOFF_VREF="1.0")
    convert(folder, CONVERSIONS)


def bench():
    """Three conversions at the corner that signoff sets."""
    ideal, results = convert(Path(os.environ["SIGNOFF_DIR"]), BENCH_CONVERSIONS)
    print(f"code_error_lsb = {code_error((code, ideal) for _, code, _ in results)}")
    print(f"vcm_step_mv = {abs(results[-1][0] - results[-2][0]) * 1e3:.4f}")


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
