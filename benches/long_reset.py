"""Release after a long reset in which the input moved, on the whole converter at typical.

Not a sign-off bench: `make long-reset` runs it, for about half an hour on one thread, and its
printed result is recorded in the datasheet. A reset of a second cannot be simulated, so the
run starts from the state that it leaves: the boost capacitors have leaked until the switch
gates sit at vdd, and the arrays still hold the old input of 0.95 V while vin is already 0.90 V.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import continuous
from benches.converter import ROOT, SAMPLED_BOTTOMS, deck, result_stop_ns, run, typical
from measure.codes import ideal_code
from measure.waves import column, read_table

CONVERSIONS = 9
OLD_V = 0.95
INPUT_V = 0.90
VDD = 1.08


def leaked_state(text):
    """Replace the tracking initial state of the plates by the one that a long reset leaves."""
    kept = [line for line in text.splitlines() if not line.startswith(".ic ")]
    at = kept.index("Xadc vin vref clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid vdd vddd 0 adc")
    state = [f"v(xadc.xcore.top_p)={OLD_V}", "v(xadc.xcore.top_n)=0.5"]
    state += [f"v(xadc.xcore.b{line})={OLD_V}" for line in SAMPLED_BOTTOMS]
    for name in ("p", "n", "bottom"):
        state += [f"v(xadc.xcore.gate_{name})={VDD}", f"v(xadc.xcore.xboot_{name}.top)={VDD}"]
    return "\n".join(kept[:at + 1] + ["", ".ic " + " ".join(state)] + kept[at + 1:]) + "\n"


def main(folder):
    folder = typical(folder, VDD)

    stop = result_stop_ns(CONVERSIONS)
    text = deck(f"release after a long reset, {OLD_V} V held, {INPUT_V} V at the input",
                ROOT / "benches/sar_logic_cosim.spice", INPUT_V, stop, "long_reset.txt",
                continuous.VECTORS, reset_edge=True)
    run(folder, [("long_reset", leaked_state(text))], jobs=1)

    table = read_table(folder / "long_reset.txt")
    ideal = ideal_code(INPUT_V, column(table, "vref_source")[0])
    print(f"input {INPUT_V * 1e3:.3f} mV after {OLD_V * 1e3:.0f} mV, ideal code {ideal}")
    continuous.print_conversions(table)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/long_reset")
