#!/usr/bin/env python3
"""Types out circuits/cdac.spice, the dual-sampling capacitor arrays with their switches, and
circuits/cdac_drivers.spice, the bottom-plate drivers beside them."""

import math
from pathlib import Path

HALVES = [128, 64, 32, 16, 8, 4, 2, 1]
LINES = 17
P_SAMPLED = range(12, 17)
# driver widths in um for a 128-unit half, scaled down with the group
PLAIN_PULL_UP = 3.6
PLAIN_PULL_DOWN = 1.6
TRI_PULL_DOWN = 1.3
TRI_DATA = 1.6
# gate lengths in um of the long devices that slow the return at k = 0
SLOW_N = 10.0
SLOW_P = 4.0
UNIT = "cap_cmim w=2.8u l=2.8u"
ROWS, COLUMNS = 32, 32
BALANCE_P = 2
DUMMIES = (ROWS + 2) * (COLUMNS + 2) - ROWS * COLUMNS - BALANCE_P - 1

BOTTOMS = ([f"bp{line}" for line in range(LINES)] + ["bplift", "bpbalance"]
           + [f"bn{line}" for line in range(LINES)] + ["bnlift"])
PORTS = "top_p top_n vin vcm gate_p gate_n gate_bottom " + " ".join(BOTTOMS) + " vss"
DRIVER_PORTS = (" ".join(BOTTOMS) + " "
                + " ".join(f"dp{line}" for line in range(LINES)) + " "
                + " ".join(f"dn{line}" for line in range(LINES))
                + " lift_p lift_n drive_b vref vdd vss")


def units(line):
    return HALVES[line // 2] if line < 16 else 1


def plural(count):
    return f"{count} unit{'s' * (count > 1)}"


def width(value):
    return max(0.15, math.floor(value * 20 + 0.5) / 20)


def mos(name, drain, gate, source, bulk, kind, w, l=0.13):
    # diffusion 0.34 um long on each side
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={w:g}u l={l:g}u ng=1 "
            f"as={w * 0.34:.4g}p ad={w * 0.34:.4g}p ps={2 * (w + 0.34):.4g}u pd={2 * (w + 0.34):.4g}u")


def wire(net, femto, why):
    return [f"* {why}", f"Xw_{net} {net} vss cparasitic c={femto:g}f"]


def array(side, top):
    lines = [f"* {side} array, top plate (cap_cmim PLUS, far from the substrate) on {top}",
             "* units of 2.8 x 2.8 um (12.2 fF): their 0.36 % mismatch keeps the DNL of 30",
             "* samples within 0.25 LSB"]
    for line in range(LINES):
        count = units(line)
        lines.append(f"* line {line}, {plural(count)}")
        lines += [f"Xc{side}{line}_{index} {top} b{side}{line} {UNIT}" for index in range(count)]
    lines.append("* lift unit")
    lines.append(f"Xc{side}lift {top} b{side}lift {UNIT}")
    if side == "p":
        lines += ["* two balance units in the dummy ring, bottom-sampled and grounded in the hold;",
                  "* they trim the measured gain and offset, which the linear transfer of the",
                  "* estimated top-plate capacitance does not predict"]
        lines += [f"Xcpbalance_{index} {top} bpbalance {UNIT}" for index in range(BALANCE_P)]
    else:
        lines += ["* balance unit in the dummy ring, as fixed top-plate capacitance",
                  f"Xcnbalance {top} vss {UNIT}"]
    return lines


def driver_wires(side):
    nets = [f"b{side}{line}" for line in range(LINES)] + [f"b{side}lift"]
    if side == "p":
        nets.append("bpbalance")
    lines = []
    for net in nets:
        lines += wire(net, 3, "route from the driver to its bus end beside the array, estimate")
    return lines


def driver(side, line):
    count, out, data = units(line), f"b{side}{line}", f"d{side}{line}"
    inverted, gate = f"{data}_b", f"{data}_g"
    level = [mos(f"Xd{side}{line}_bp", inverted, data, "vref", "vref", "pmos", 0.15),
             mos(f"Xd{side}{line}_bn", inverted, data, "vss", "vss", "nmos", 0.15)]
    if side == "n" or line in P_SAMPLED:
        wn = width(TRI_PULL_DOWN * count / 128)
        wp = width(3.3 * wn)
        return [f"* {data}, {plural(count)}, tri-state",
                *level,
                mos(f"Xd{side}{line}_gp", gate, inverted, "vref", "vref", "pmos", 0.15),
                mos(f"Xd{side}{line}_gn", gate, inverted, "vss", "vss", "nmos", 0.15),
                mos(f"Xd{side}{line}_pe", f"s{side}{line}p", "drive_b", "vref", "vref", "pmos", wp),
                mos(f"Xd{side}{line}_p", out, gate, f"s{side}{line}p", "vref", "pmos", wp),
                mos(f"Xd{side}{line}_n", out, gate, f"s{side}{line}n", "vss", "nmos", width(TRI_DATA * wn)),
                mos(f"Xd{side}{line}_ne", f"s{side}{line}n", "enable", "vss", "vss", "nmos", wn)]

    # the a half returns to vref at k = 0 as its gate falls, the b half to ground as
    # its gate rises; that edge alone comes through a long device
    wp, wn = width(PLAIN_PULL_UP * count / 128), width(PLAIN_PULL_DOWN * count / 128)
    if line % 2 == 0:
        second = [mos(f"Xd{side}{line}_gp", gate, inverted, "vref", "vref", "pmos", 0.15),
                  mos(f"Xd{side}{line}_gn", gate, inverted, "vss", "vss", "nmos", 0.15, SLOW_N)]
    else:
        second = [mos(f"Xd{side}{line}_gp", gate, inverted, "vref", "vref", "pmos", 0.15, SLOW_P),
                  mos(f"Xd{side}{line}_gn", gate, inverted, "vss", "vss", "nmos", 0.15)]
    return [f"* {data}, {plural(count)}" + (": minimum" if wp == wn == 0.15 else ""),
            *level,
            *second,
            mos(f"Xd{side}{line}_p", out, gate, "vref", "vref", "pmos", wp),
            mos(f"Xd{side}{line}_n", out, gate, "vss", "vss", "nmos", wn)]


def bottom_switch(side, line):
    count = units(line)
    w = width(0.5 * count / 128)
    return [f"* b{side}{line}, {plural(count)}" + (": minimum" if w == 0.15 else ""),
            mos(f"Xs{side}{line}", f"b{side}{line}", "gate_bottom", "vin", "vss", "nmos", w)]


# fixed top-sampled capacitance, in units, on the P plate: 4.0 from the extracted cdac
# (benches/cdac_fixed.sp at typical) and 5.4 from the comparator's P input
P_ESTIMATE = 9.4


def transfer():
    """Comment lines with the linear transfer error of the plan at 0, 0.5 and 1.0 of full scale.

    e = (p - 1 - n_s) x + (n_v + 1 - p/2 - B/2) LSB, with n_s the bottom-sampled units of the
    array, n_v those of them that start the search at vref (the a halves of the sampled lines)
    and B the bottom-sampled balance units outside the 512, which add to the plate alone.
    """
    sampled = sum(units(line) for line in P_SAMPLED)
    at_vref = sum(units(line) for line in P_SAMPLED if line < 16 and line % 2 == 0)
    slope = P_ESTIMATE - 1 - sampled
    offset = at_vref + 1 - P_ESTIMATE / 2 - BALANCE_P / 2
    errors = ", ".join(f"{slope * x + offset:+.2f}" for x in (0.0, 0.5, 1.0))
    return [f"* transfer: p = {P_ESTIMATE:g} units, n_s = {sampled}, n_v = {at_vref}, B = {BALANCE_P};",
            f"* linear transfer error at 0, 0.5 and 1.0 of full scale: {errors} LSB"]


def netlist():
    out = [f"* cdac: generated by circuits/gen_cdac.py, do not edit"] + transfer()
    out += [f".subckt cdac {PORTS}", ""]

    out += array("p", "top_p") + [""] + array("n", "top_n") + [""]
    out += [f"* dummy ring around the {ROWS} x {COLUMNS} core of both arrays, less the balance units"]
    out += [f"Xdummy{index} vss vss {UNIT}" for index in range(DUMMIES)] + [""]

    out += ["* top switches: 1 um keeps full-scale tracking within 0.25 LSB at slow,",
            "* and the off leakage near 1 nA at fast and 85 C droops the hold by 0.1 LSB",
            mos("Xtop_p", "top_p", "gate_p", "vin", "vss", "nmos", 1.0),
            mos("Xtop_n", "top_n", "gate_n", "vcm", "vss", "nmos", 1.0), ""]

    out += ["* bottom switches: width in proportion to the group, near 4 ns at slow"]
    for line in P_SAMPLED:
        out += bottom_switch("p", line)
    for line in range(LINES):
        out += bottom_switch("n", line)
    out += ["* balance bottoms, 2 units: sampled with the p lines through a minimum switch, as",
            "* the 2-unit lines are",
            mos("Xspbalance", "bpbalance", "gate_bottom", "vin", "vss", "nmos", 0.15)]
    out += [".ends cdac"]
    return "\n".join(out) + "\n"


def drivers():
    out = [f"* cdac_drivers: generated by circuits/gen_cdac.py, do not edit"]
    out += [f".subckt cdac_drivers {DRIVER_PORTS}", ""]

    # At k = 4 the tri-stated halves leave vin together, and at the ends of the range one
    # group moves top_n toward a rail while the other holds. Both groups share the plate, so
    # a held line that gives way drags the plate past its final level. Every data gate swings
    # to vref, so neither path gains drive with vdd (the pull-downs took top_n to -16 mV at
    # slow, 1.32 V with data at vddd), and the data device is wider than its enable, so the
    # pull-down matches its old strength at 1.08 V. The low end is then approached from above
    # and the high end keeps 28 mV or more below vdd (drag bench, fast, 1.08 V).
    out += ["* pull-down enable follows drive_b, as the pull-ups do, at vref level",
            mos("Xenable_p", "enable", "drive_b", "vref", "vref", "pmos", 1.0),
            mos("Xenable_n", "enable", "drive_b", "vss", "vss", "nmos", 0.5), ""]

    out += ["* balance bottoms: grounded by a minimum device while the drivers are on",
            mos("Xdpbalance", "bpbalance", "enable", "vss", "vss", "nmos", 0.15), ""]

    # At the return of k = 0 the moving lines drag the held ones through the floating top_p.
    # A held line stays put only if the moving edge is slow against its own holding device,
    # and the same two devices move at one end of the range and hold at the other, so no
    # width ratio serves both (top_p went 57 mV over vdd at 1.0 V input and 54 mV under
    # ground at 0 V input). The return edge alone is slowed at the driver's gate, which
    # limits the moving current while the held gates stay fully on.
    out += ["* drivers from vref with their gates levelled to vref; smaller groups scale down",
            "* to minimum width"]
    for side in "pn":
        for line in range(LINES):
            out += driver(side, line)
        # A falling lift edge of 0.2 ns reached the top plate before the drivers of the
        # other lines could hold their bottoms, and pulled it four times its 2 mV share
        # below ground at 0 V input. The rising edge stays fast, since it must overlap the
        # charge that the opening top switch leaves on the plate, and the lift line sees
        # minimum gates, since a long gate there delayed that edge too.
        out += [f"* lift driver, minimum; an always-on long device slows the return",
                mos(f"Xd{side}lift_p", f"b{side}lift", f"lift_{side}", "vref", "vref", "pmos", 0.15),
                mos(f"Xd{side}lift_n", f"b{side}lift", f"lift_{side}", f"s{side}lift", "vss", "nmos", 0.15),
                mos(f"Xd{side}lift_r", f"s{side}lift", "vdd", "vss", "vss", "nmos", 0.15, 3.0)]
    out.append("")
    for side in "pn":
        out += driver_wires(side)
    out += [".ends cdac_drivers"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("cdac.spice").write_text(netlist())
    Path(__file__).with_name("cdac_drivers.spice").write_text(drivers())
