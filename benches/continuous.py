"""Continuous conversion of a constant input on the whole converter at typical.

Not a sign-off bench: it runs for about a quarter of an hour on one thread, so `make continuous`
starts it and its printed result is recorded in the datasheet. It shows whether vcm at
the sampling instant repeats from one conversion to the next, and how far the codes of
the later conversions move from the first.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import PERIOD_NS, ROOT, deck, run
from measure.codes import code_at, conversions, ideal_code
from measure.waves import column, read_table, value_at

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("cdac", "bootstrap", "comparator", "vcm_ref")
CONVERSIONS = 6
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


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(
        "".join(f".include {ROOT / 'circuits' / cell}.spice\n" for cell in CELLS))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_VDD="1.08", SIGNOFF_VREF="1.0")

    # release, two priming cycles, three to the first sampling instant, then the conversions
    stop = 60 + (19 + 14 * (CONVERSIONS - 1)) * PERIOD_NS
    run(folder, [("continuous", deck(f"continuous conversion at {INPUT_V} V", ROOT / "benches/sar_logic_cosim.spice",
                                     INPUT_V, stop, "continuous.txt", VECTORS, reset_edge=True))], jobs=1)

    table = read_table(folder / "continuous.txt")
    ideal = ideal_code(INPUT_V, column(table, "vref_source")[0])
    print(f"input {INPUT_V * 1e3:.3f} mV, ideal code {ideal}")
    print_conversions(table)


def print_conversions(table):
    """Print vcm at each sampling instant, and the code and valid that the conversion loads."""
    threshold = 0.5 * column(table, "vdd")[0]
    print("conversion  vcm at sampling (mV)  code  valid")
    for number, (sample, load, following) in enumerate(conversions(table, threshold), start=1):
        middle = 0.5 * (load + following)
        vcm = value_at(table["time"], column(table, "vcm"), sample)
        valid = value_at(table["time"], column(table, "valid"), middle) > threshold
        print(f"{number:10d}  {vcm * 1e3:20.3f}  {code_at(table, middle, threshold):4d}  {int(valid)}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/continuous")
