"""Full-scale input steps on the whole converter: design-review cases R2 (conversions to
within 1 LSB after the step), R4 (the largest terminal-pair voltage of every switch,
bootstrap device and comparator input device) and R19 (both top plates and the vin pin over
every conversion cycle, from the release of rst_n to the sampling instant after the last
result).

A command bench of the crossings configuration: `make steps` runs it at typical, and
`make overstress` at fast, -20 C, 1.32 V and 1.08 V. STEPS_AFTER sets how many conversions
follow the step (default 8). STEPS_CASES=beyond runs inputs beyond both ends of the range
instead, each followed by a step back to the nearest code centre inside it (`make beyond`).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import FIRST_SAMPLE_EDGE, PERIOD_NS, ROOT, deck, edge_ns, run, window_stop_ns
from measure.codes import conversions, ideal_code, result_of, sampling_instants
from measure.stress import connections, mapped, subcircuit, worst
from measure.top_plate import cycle_window, extremes, lowest_of
from measure.waves import column, read_table, value_at

CASES = {"full": {"up": (0.0, 1.0), "down": (1.0, 0.0)},
         "beyond": {"below": (-0.1, 0.003418), "above": (1.1, 0.996582)}}
CIRCUITS = ROOT / "circuits"

VECTORS = {name: f"v({name})" for name in ("vin_source", "vin", "vref_source", "vdd", "valid", "clk", "rst_n")}
VECTORS.update({f"data{bit}": f"v(data{bit})" for bit in range(10)})
VECTORS.update(track_p="v(xadc.track_p)", top_p="v(xadc.xcore.top_p)", top_n="v(xadc.xcore.top_n)",
               vcm="v(xadc.vcm)")


def core_net(net):
    """Vector name of an adc_core net in the bench, through adc and the bench's Xadc."""
    core_ports = subcircuit(CIRCUITS / "adc_core.spice", "adc_core")[0]
    adc_ports = subcircuit(CIRCUITS / "adc.spice", "adc")[0]
    if net not in core_ports:
        return f"xadc.xcore.{net}"
    outer = dict(zip(core_ports, connections(CIRCUITS / "adc.spice", "adc", "xcore")))[net]
    if outer not in adc_ports:
        return f"xadc.{outer}"
    bench = ["vin", "vref", "clk", "rst_n"] + [f"data{bit}" for bit in range(10)] + ["valid", "vdd", "vddd", "0"]
    return dict(zip(adc_ports, bench))[outer]


def devices():
    """Every sampling switch, bootstrap device and comparator input device, with vector names."""
    found = []
    for instance, cell, keep in (("xdac", "cdac", None), ("xboot_p", "bootstrap", None),
                                 ("xboot_n", "bootstrap", None), ("xboot_bottom", "bootstrap", None),
                                 ("xcomp", "comparator", ("xm1", "xm2"))):
        ports, mos = subcircuit(CIRCUITS / f"{cell}.spice", cell)
        nets = [core_net(net) for net in connections(CIRCUITS / "adc_core.spice", "adc_core", instance)]
        mos = [device for device in mos if keep is None or device[0] in keep]
        found += mapped(ports, mos, f"xadc.xcore.{instance}", nets)
    return found


def column_name(net):
    return "n_" + net.replace(".", "_")


def cycles(table, threshold, count):
    """(label, start, end) of the release of rst_n to the first sampling instant, then of each
    of count conversions from its sampling instant to the next; neighbours share their ends."""
    start, end = cycle_window(table, threshold, count)
    bounds = [start] + sampling_instants(table, threshold)[:count + 1]
    labels = ["release"] + [str(number) for number in range(1, count + 1)]
    return list(zip(labels, bounds, bounds[1:]))


def print_cycles(table, threshold, count):
    """Both top plates and the vin pin over each row of cycles(), in mV."""
    print("cycle    from (ns)  to (ns)  top_p low  top_p below vdd  top_n low  top_n below vdd  vin low")
    for label, start, end in cycles(table, threshold, count):
        low_p, margin_p = extremes(table, start, end, ("top_p",))
        low_n, margin_n = extremes(table, start, end, ("top_n",))
        pin = lowest_of(table, "vin", start, end)
        print(f"{label:7s}  {start * 1e9:9.1f}  {end * 1e9:7.1f}  {low_p * 1e3:9.3f}  {margin_p * 1e3:15.3f}  "
              f"{low_n * 1e3:9.3f}  {margin_n * 1e3:15.3f}  {pin * 1e3:7.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    after = int(os.environ.get("STEPS_AFTER", "8"))
    directions = CASES[os.environ.get("STEPS_CASES", "full")]
    vdd = float(os.environ["SIGNOFF_VDD"])
    parts = devices()
    nets = sorted({net for _, *terminals in parts for net in terminals} - {"0", "vss"})
    vectors = dict(VECTORS)
    vectors.update({column_name(net): f"v({net})" for net in nets if column_name(net) not in vectors})
    renamed = [(name, *[net if net in ("0", "vss") else column_name(net) for net in terminals])
               for name, *terminals in parts]

    # the step comes a cycle after the first sampling instant, so conversion 1 is of the old input
    step_ns = edge_ns(FIRST_SAMPLE_EDGE) + PERIOD_NS
    stop = window_stop_ns(after + 1)
    decks = []
    for direction, (start, end) in directions.items():
        text = deck(f"{direction} step, {start} V to {end} V", ROOT / "benches/sar_logic_cosim.spice",
                    start, stop, f"steps_{direction}.txt", vectors, reset_edge=True)
        text = text.replace(f"Vvin vin_source 0 {start:.9g}",
                            f"Vvin vin_source 0 pwl(0 {start:.9g} {step_ns:.3f}n {start:.9g} "
                            f"{step_ns + 1:.3f}n {end:.9g})")
        decks.append((f"steps_{direction}", text))
    run(folder, decks, jobs=2)

    lowest, margin, pins, stress = [], [], [], []
    for direction in directions:
        table = read_table(folder / f"steps_{direction}.txt")
        threshold = 0.5 * vdd
        vref = column(table, "vref_source")[0]
        print(f"{direction} step")
        print("conversion  input (mV)  code  ideal  error")
        found = conversions(table, threshold)
        settled = None
        for number, conversion in enumerate(found, start=1):
            code, _ = result_of(table, conversion, threshold)
            vin = value_at(table["time"], column(table, "vin_source"), conversion[0])
            ideal = ideal_code(vin, vref)
            print(f"{number:10d}  {vin * 1e3:10.3f}  {code:4d}  {ideal:5d}  {code - ideal:+5d}")
            if number > 1 and settled is None and abs(code - ideal) <= 1:
                settled = number - 1
        print(f"{direction}: first conversion within 1 LSB after the step: "
              f"{settled if settled is not None else 'none'}")

        print(f"{direction}: top plates and vin pin over each cycle (mV)")
        print_cycles(table, threshold, len(found))
        window = cycle_window(table, threshold, len(found))
        low, high = extremes(table, *window)
        pin = lowest_of(table, "vin", *window)
        lowest.append(low)
        margin.append(high)
        pins.append(pin)
        print(f"{direction}: top plates lowest {low * 1e3:.3f} mV, least margin below vdd {high * 1e3:.3f} mV, "
              f"vin pin lowest {pin * 1e3:.3f} mV")
        stress.append(worst(table, renamed))

    print("device  stress (V)  gate-bulk (V)  junction (V)")
    merged = {}
    for found in stress:
        for name, value, gate_bulk, junction in found:
            old = merged.get(name, (0.0, 0.0, 0.0))
            merged[name] = (max(old[0], value), max(old[1], gate_bulk), max(old[2], junction))
    for name, (value, gate_bulk, junction) in sorted(merged.items(), key=lambda item: -item[1][0]):
        print(f"{name}  {value:.3f}  {gate_bulk:.3f}  {junction:.3f}")
    print(f"top_low_mv = {min(lowest) * 1e3:.4f}")
    print(f"top_high_mv = {min(margin) * 1e3:.4f}")
    print(f"vin_low_mv = {min(pins) * 1e3:.4f}")
    print(f"stress_v = {max(value for value, _, _ in merged.values()):.4f}")
    print(f"gate_bulk_v = {max(value for _, value, _ in merged.values()):.4f}")


if __name__ == "__main__":
    main()
