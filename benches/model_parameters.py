"""Parameters of the real-number model from block simulations at the corner of the run.

Each figure comes from ngspice on the blocks that signoff supplies: the cdac (extracted
when the configuration gives its layout), the bootstraps as instantiated in adc_core,
vcm_ref and the comparator. The result is the parameter file that model/adc_model.sv
reads, one "name index value" a line.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.converter import STDCELLS, spiceinit  # noqa: E402

LINES = 17
P_SAMPLED = range(12, 17)
FREQUENCY = 1e6
SOURCE_OHMS = 200.0
# input levels of the switch and comparator sweeps, V
LEVELS = [round(0.1 * step, 3) for step in range(11)]
OVERDRIVES_MV = (1.0, 10.0, 100.0)
JOBS = 2

BOTTOMS = ([f"bp{line}" for line in range(LINES)] + ["bplift", "bpbalance"]
           + [f"bn{line}" for line in range(LINES)] + ["bnlift"])
CDAC_PORTS = ["top_p", "top_n", "vin", "vcm", "gate_p", "gate_n", "gate_bottom"] + BOTTOMS + ["vss"]
SAMPLED = [f"bp{line}" for line in P_SAMPLED] + ["bpbalance"] + [f"bn{line}" for line in range(LINES)]


class ParameterError(Exception):
    pass


def includes(stdcells=False):
    paths = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    if stdcells:
        paths.append(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS)
    return "\n".join(f".include {path}" for path in paths)


SUPPLIES = """
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvref vref_source 0 {vref}
Rvref vref_source vref_wire 5
Lvref vref_wire vref 1n
"""


# cdac
def cdac_deck():
    """Every cdac port on a source of its own; each side's top plate in turn carries the ac
    signal, so each source's current is the capacitance of its port to that plate."""
    mid = "{0.5 * vref}"
    levels = {"top_p": mid, "top_n": mid, "vin": mid, "vcm": mid}
    lines = ["cdac capacitances of each line to its top plate", includes(), ""]
    lines.append("* plates, vin and vcm at mid-scale, switches off, bottoms at ground")
    for port in CDAC_PORTS:
        ac = " ac 1" if port == "top_p" else " ac 0" if port == "top_n" else ""
        lines.append(f"Vport_{port} port_{port} 0 dc {levels.get(port, '0')}{ac}")
    lines.append("Xdut " + " ".join(f"port_{port}" for port in CDAC_PORTS) + " cdac")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12"]
    for side, other in (("p", "n"), ("n", "p")):
        control += [f"alter @vport_top_{side}[acmag] = 1", f"alter @vport_top_{other}[acmag] = 0",
                    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        names = []
        for port in CDAC_PORTS:
            name = f"c_{port}"
            control.append(f"let {name} = abs(imag(i(vport_{port}))) / (2 * pi * {FREQUENCY:g})")
            names.append(name)
        control += [f"wrdata cdac_{side}.txt " + " ".join(names), "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path.name}: no such table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ParameterError(f"{path.name}: no values")
    names = rows[0]
    try:
        values = [[float(field) for field in row] for row in rows[1:]]
    except ValueError as error:
        raise ParameterError(f"{path.name}: {error}") from None
    if any(len(row) != len(names) for row in values):
        raise ParameterError(f"{path.name}: rows of unequal length")
    return {name: [row[index] for row in values] for index, name in enumerate(names)}


def cdac_side(folder, side):
    """Line, lift and balance capacitances of one side and the fixed rest of its plate."""
    table = read_columns(Path(folder) / f"cdac_{side}.txt")
    caps = {port: table[f"c_{port}"][0] for port in CDAC_PORTS}
    total = caps[f"top_{side}"]
    lines = [caps[f"b{side}{line}"] for line in range(LINES)]
    lift = caps[f"b{side}lift"]
    balance = caps["bpbalance"] if side == "p" else 0.0
    fixed = total - sum(lines) - lift - balance
    for value in lines + [lift, total]:
        if not math.isfinite(value) or value <= 0:
            raise ParameterError(f"cdac side {side}: capacitance {value}")
    if side == "p" and balance <= 0:
        raise ParameterError("cdac: the p balance units have no capacitance")
    if fixed <= 0:
        raise ParameterError(f"cdac side {side}: lines add up to more than the plate")
    return lines, lift, balance, fixed


# comparator input
def comparator_input_deck():
    """Capacitance of each comparator input with its switch joined and apart, against the
    plate voltage; the two plates move in opposite directions about vref/2, as in the search."""
    lines = ["comparator input capacitance against voltage", includes(stdcells=True),
             ".param level=0.5 joined=1 ac_p=1 ac_n=1", SUPPLIES,
             "* plates at level and vref - level, driven in opposite directions",
             "Vinp inp_source 0 dc {level} ac {ac_p}",
             "Rinp inp_source inp 200",
             "Vinn inn_source 0 dc {vref - level} ac {ac_n} 180",
             "Rinn inn_source inn 200",
             "* latch in reset, as when the drivers take a new state",
             "Vclk clk_source 0 0", "Rclk clk_source clk_in 50",
             "Xclk_buf clk clk_in vdd 0 sg13g2_buf_1",
             "Vequalize equalize_source 0 0", "Requalize equalize_source equalize 50",
             "Vconnect connect_source 0 {joined * vdd}", "Rconnect connect_source connect 50",
             "Xdut inp inn clk equalize connect outp outn vref vdd 0 comparator",
             "Xbuf_p comp outp vdd 0 sg13g2_buf_1", "Xbuf_n comp_b outn vdd 0 sg13g2_buf_1", ""]
    control = [".control", "set num_threads=1", "option numdgt=12"]
    omega = 2 * math.pi * FREQUENCY
    for joined in (1, 0):
        for index, level in enumerate(LEVELS):
            control += [f"alterparam level = {level:g}", f"alterparam joined = {joined}", "reset",
                        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                        f"let c = imag(-i(vinp) / v(inp)) / {omega:.9g}",
                        f'echo "cin_{joined}_{index} = $&c"', "destroy all"]
    for side in "pn":
        control += ["alterparam level = 0.5", "alterparam joined = 0",
                    f"alterparam ac_p = {int(side == 'p')}", f"alterparam ac_n = {int(side == 'n')}",
                    "reset", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let c = imag(-i(vin{side}) / v(in{side})) / {omega:.9g}",
                    f'echo "cin_apart_{side} = $&c"', "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# sampling switches
WINDOW_NS = 300.0
OPEN_NS = 100.0
TEST_OHMS = 100e3
TEST_VOLTS = 0.01
GATES = ("gate_p", "gate_n", "gate_bottom")
BOTTOM_LATER_NS = 36.0


def bootstraps():
    """The bootstrap instances of adc_core, as they are sized there."""
    text = (ROOT / "circuits/adc_core.spice").read_text()
    found = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower().startswith("xboot_") and "bootstrap" in fields:
            found[fields[0].lower()] = fields
    if set(found) != {"xboot_p", "xboot_n", "xboot_bottom"}:
        raise ParameterError(f"adc_core.spice: bootstrap instances {sorted(found)}")
    return found


def switch_deck():
    """The three bootstraps as sized in adc_core on the cdac's switches, one window a level:
    open for 100 ns, then closed for 200 ns. Each gate's level at the end of the window is
    the one that its switch holds at the sampling instant."""
    boots = bootstraps()
    # each level starts once the bottom switches of the window before have opened
    shift = BOTTOM_LATER_NS + 5
    steps = ["0n 0"]
    for index, level in enumerate(LEVELS):
        start = index * WINDOW_NS + shift
        steps += [f"{start:g}n {level:g}", f"{start + WINDOW_NS - 1:g}n {level:g}"]
    stair = " ".join(steps)
    lines = ["sampling switch gates against the input level", includes(stdcells=True), SUPPLIES,
             "* input and vcm step through the levels while every switch is open",
             f"Vvin vin_source 0 pwl({stair})", f"Rvin vin_source vin {SOURCE_OHMS:g}",
             f"Vvcm vcm 0 pwl({stair})",
             "* bootstrap_n takes its charge from a source of its own, so it can be measured",
             f"Vvcm_boot vcm_boot 0 pwl({stair})",
             "* the bottom switches open half a cycle after the top switches, as in a conversion",
             f"Vsample sample_source 0 pulse(0 {{vdd}} {OPEN_NS:g}n 1n 1n {WINDOW_NS - OPEN_NS - 2:g}n {WINDOW_NS:g}n)",
             "Rsample sample_source sample 50",
             f"Vsample_bottom sample_bottom_source 0 pulse(0 {{vdd}} {OPEN_NS:g}n 1n 1n "
             f"{WINDOW_NS - OPEN_NS - 2 + BOTTOM_LATER_NS:g}n {WINDOW_NS:g}n)",
             "Rsample_bottom sample_bottom_source sample_bottom 50", ""]
    for name, fields in boots.items():
        source = "vcm_boot" if name == "xboot_n" else "vin"
        sample = "sample_bottom" if name == "xboot_bottom" else "sample"
        lines.append(" ".join([fields[0], source, sample, fields[3], "vdd", "0"] + fields[6:]))
    lines += ["Xw_gate_p gate_p 0 cparasitic c=3f", "Xw_gate_n gate_n 0 cparasitic c=3f",
              "Xw_gate_bottom gate_bottom 0 cparasitic c=10f", ""]
    ports = {port: port for port in CDAC_PORTS}
    ports["vss"] = "0"
    lines.append("Xdac " + " ".join(ports[port] for port in CDAC_PORTS) + " cdac")
    lines.append("* driven bottoms at ground, the switched lines and plates bled toward the level")
    for port in BOTTOMS:
        if port in SAMPLED:
            lines.append(f"Rbleed_{port} {port} vin 1g")
        else:
            lines.append(f"Vhold_{port} {port} 0 0")
    lines += ["Rbleed_top_p top_p vin 1g", "Rbleed_top_n top_n vcm 1g"]

    control = [".control", "set num_threads=1", "option numdgt=9",
               f"tran 0.1n {WINDOW_NS * len(LEVELS) + BOTTOM_LATER_NS + 10:g}n 0 1n"]
    for index, level in enumerate(LEVELS):
        end = (index + 1) * WINDOW_NS - 10
        edge = index * WINDOW_NS + OPEN_NS + 0.5
        for gate in GATES:
            control += [f"meas tran level_{gate} find v({gate}) at={end:g}n",
                        f'echo "{gate}_{index} = $&level_{gate}"']
        # each top plate's step as its switch opens, before the bottom switches open
        opening = (index + 1) * WINDOW_NS - 2
        for side in "pn":
            control += [f"meas tran before_{side} find v(top_{side}) at={opening - 1:g}n",
                        f"meas tran after_{side} find v(top_{side}) at={opening + 0.5 * BOTTOM_LATER_NS:g}n",
                        f"let step = after_{side} - before_{side}",
                        f'echo "inject_{side}_{index} = $&step"']
        # the charge that bootstrap_n takes from vcm while its switch closes and tracks, and
        # from its opening to the next closing
        closing = index * WINDOW_NS + OPEN_NS - 1
        opening = (index + 1) * WINDOW_NS - 2
        control += [f"meas tran q_close integ i(vvcm_boot) from={closing:g}n to={opening:g}n",
                    f'echo "boot_n_close_{index} = $&q_close"']
        if index + 1 < len(LEVELS):
            control += [f"meas tran q_open integ i(vvcm_boot) from={opening:g}n to={opening + OPEN_NS:g}n",
                        f'echo "boot_n_open_{index} = $&q_open"']
    control += ["set wr_singlescale", "set wr_vecnames", "wrdata switches_gates.txt v(gate_p) v(gate_n) v(gate_bottom)",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def ron_deck(gates):
    """Each switch of the cdac on its own at the gate level that its bootstrap reached for
    each input level, with a small test current; an operating point a level."""
    lines = ["sampling switch resistance against the input level", includes(), "",
             f"Vvin vin_source 0 0", f"Rvin vin_source vin {SOURCE_OHMS:g}", "Vvcm vcm 0 0"]
    lines += [f"V{gate} {gate} 0 0" for gate in GATES]
    ports = {port: port for port in CDAC_PORTS}
    ports["vss"] = "0"
    lines.append("Xdac " + " ".join(ports[port] for port in CDAC_PORTS) + " cdac")
    for port in BOTTOMS:
        if port not in SAMPLED:
            lines.append(f"Vhold_{port} {port} 0 0")
    for port in ["top_p", "top_n"] + SAMPLED:
        lines += [f"Rtest_{port} {port} test_{port} {TEST_OHMS:g}", f"Vtest_{port} test_{port} 0 0"]

    control = [".control", "set num_threads=1", "option numdgt=12"]
    for index, level in enumerate(LEVELS):
        control += [f"alter vvin dc = {level:g}", f"alter vvcm dc = {level:g}"]
        control += [f"alter v{gate} dc = {gates[gate][index]:.9g}" for gate in GATES]
        control += [f"alter vtest_{port} dc = {level + TEST_VOLTS:g}" for port in ["top_p", "top_n"] + SAMPLED]
        control.append("op")
        for port in ["top_p", "top_n"] + SAMPLED:
            source = "vcm" if port == "top_n" else "vin"
            control += [f"let r = (v({port}) - v({source})) / ((v(test_{port}) - v({port})) / {TEST_OHMS:g})",
                        f'echo "ron_{port}_{index} = $&r"']
        control.append("destroy all")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def rise_time(table, gate, index):
    """Time from the closing edge of one window to 90 % of the level that its gate reaches."""
    times, volts = table.get("time"), table.get(f"v({gate})")
    if times is None or volts is None:
        raise ParameterError(f"switches_gates.txt: no column of {gate}")
    edge = (index * WINDOW_NS + OPEN_NS + 0.5) * 1e-9
    end = (index + 1) * WINDOW_NS * 1e-9 - 10e-9
    window = [(time, volt) for time, volt in zip(times, volts) if edge <= time <= end]
    if len(window) < 10:
        raise ParameterError(f"switches_gates.txt: {len(window)} points of {gate} in the window")
    mark = 0.9 * window[-1][1]
    for (time, volt), (before, below) in zip(window[1:], window):
        if volt >= mark > below:
            return before + (time - before) * (mark - below) / (volt - below) - edge
    raise ParameterError(f"{gate} never reaches 90 % of its level")


# vcm
def vcm_deck():
    """Open-circuit voltage, a second divider loaded with 1 uA for the resistance, and the
    admittance at 1 MHz for the decoupling."""
    return "\n".join([
        "vcm_ref thevenin equivalent", includes(), SUPPLIES,
        "Xvcm vref vcm 0 vcm_ref",
        "Xvcm_loaded vref vcm_loaded 0 vcm_ref",
        "Iload vcm_loaded 0 dc 1u",
        "Iac vcm 0 dc 0 ac 1u",
        ".control", "set num_threads=1", "option numdgt=12",
        "op",
        "let r = (v(vcm) - v(vcm_loaded)) / 1e-6",
        'echo "vcm_thevenin = $&v(vcm)"', 'echo "vcm_resistance = $&r"',
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c = imag(-1e-6 / v(vcm)) / {2 * math.pi * FREQUENCY:.9g}",
        'echo "vcm_cap = $&c"',
        ".endc", ".end"]) + "\n"


# comparator
def comparator_deck(name, title):
    """One of the comparator benches, with signoff's header and cells in front."""
    text = (ROOT / "benches" / name).read_text()
    body = text.split("\n", 1)[1]
    return f"{title}\n{includes(stdcells=True)}\n{body}"


def delay_deck(overdrive_mv):
    text = comparator_deck("comparator_delay.sp", f"comparator decision at {overdrive_mv:g} mV")
    edge = "57n 1m)"
    if text.count(edge) != 1:
        raise ParameterError("comparator_delay.sp: the 1 mV step of its input is not where it was")
    return text.replace(edge, f"57n {overdrive_mv:g}m)")


# runs
def simulate(folder, decks):
    folder = Path(folder)
    spiceinit(folder)

    def one(item):
        name, text = item
        (folder / f"{name}.sp").write_text(text)
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        output = (folder / f"{name}.log").read_text(errors="replace")
        trouble = [line for line in output.splitlines()
                   if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line
                   or "too small" in line or "no convergence" in line.lower()]
        return name, done.returncode, trouble, output

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(one, decks))
    failed = [f"{name} (exit {code}) {trouble[:2]}" for name, code, trouble, _ in results if code or trouble]
    if failed:
        raise ParameterError(f"ngspice failed: {'; '.join(failed)}; logs in {folder}")
    return {name: output for name, _, _, output in results}


def figures(output, deck):
    """Every "name = number" that a deck printed."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$", output, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    for name, value in found.items():
        if not math.isfinite(value):
            raise ParameterError(f"{deck}: {name} is {value}")
    return found


def need(found, name, deck):
    if name not in found:
        raise ParameterError(f"{deck}: {name} is missing")
    return found[name]


# Past about a gigaohm the test current is below the operating point's gmin, and the figure
# is noise of either sign; such a switch is taken as open at that value.
OPEN_OHMS = 1e9


def resistance(value, key):
    if abs(value) >= OPEN_OHMS:
        return OPEN_OHMS
    if value <= 0:
        raise ParameterError(f"{key[0]} {key[1]}: a switch resistance of {value:.4g} ohm")
    return value


def decision_fit(times):
    """Decision time at 1 mV, its growth for each factor e less overdrive (from 1 and
    10 mV), and the floor that a large overdrive reaches."""
    at_1, at_10, at_100 = (times[overdrive] for overdrive in OVERDRIVES_MV)
    slope = (at_1 - at_10) / math.log(10.0)
    if not at_1 > at_10 >= at_100 * 0.9 or slope <= 0:
        raise ParameterError(f"decision times {at_1}, {at_10}, {at_100} ns do not fall with overdrive")
    return at_1 * 1e-9, slope * 1e-9, at_100 * 1e-9


def measure(folder):
    """Run every block deck in folder and return the parameters as {(name, index): value}."""
    folder = Path(folder)
    decks = [("switches", switch_deck()), ("offset", comparator_deck("comparator_offset.sp", "comparator offset")),
             ("cdac", cdac_deck()), ("comparator_input", comparator_input_deck())]
    decks += [(f"decision_{index}", delay_deck(overdrive)) for index, overdrive in enumerate(OVERDRIVES_MV)]
    decks += [("noise", comparator_deck("comparator_noise.sp", "comparator noise")), ("vcm", vcm_deck())]
    outputs = simulate(folder, decks)
    found = {name: figures(output, name) for name, output in outputs.items()}
    gates = {gate: [need(found["switches"], f"{gate}_{index}", "switches") for index in range(len(LEVELS))]
             for gate in GATES}
    found["ron"] = figures(simulate(folder, [("ron", ron_deck(gates))])["ron"], "ron")

    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    values = {("vref", 0): vref, ("temperature", 0): temperature + 273.15,
              ("r_source", 0): SOURCE_OHMS}

    p_lines, p_lift, p_balance, p_fixed = cdac_side(folder, "p")
    n_lines, n_lift, _, n_fixed = cdac_side(folder, "n")
    for line in range(LINES):
        values[("cap_p", line)] = p_lines[line]
        values[("cap_n", line)] = n_lines[line]
    values[("cap_p_lift", 0)] = p_lift
    values[("cap_p_balance", 0)] = p_balance
    values[("cap_n_lift", 0)] = n_lift

    comparator = found["comparator_input"]
    joined = [need(comparator, f"cin_1_{index}", "comparator_input") for index in range(len(LEVELS))]
    apart = [need(comparator, f"cin_0_{index}", "comparator_input") for index in range(len(LEVELS))]
    switched = [on - off for on, off in zip(joined, apart)]
    if min(apart) <= 0 or min(switched) <= 0:
        raise ParameterError(f"comparator input: capacitance joined {joined}, apart {apart}")
    values[("fixed_p", 0)] = p_fixed + need(comparator, "cin_apart_p", "comparator_input")
    values[("fixed_n", 0)] = n_fixed + need(comparator, "cin_apart_n", "comparator_input")
    values[("cg_points", 0)] = len(LEVELS)
    for index, level in enumerate(LEVELS):
        values[("cg_volt", index)] = level
        values[("cg_cap", index)] = switched[index]

    switches = found["ron"]
    values[("ron_points", 0)] = len(LEVELS)
    for index, level in enumerate(LEVELS):
        values[("ron_volt", index)] = level
        values[("ron_top_p", index)] = need(switches, f"ron_top_p_{index}", "ron")
        values[("ron_top_n", index)] = need(switches, f"ron_top_n_{index}", "ron")
        for line in P_SAMPLED:
            values[("ron_bottom_p", line * 16 + index)] = need(switches, f"ron_bp{line}_{index}", "ron")
        values[("ron_bottom_p_balance", index)] = need(switches, f"ron_bpbalance_{index}", "ron")
        for line in range(LINES):
            values[("ron_bottom_n", line * 16 + index)] = need(switches, f"ron_bn{line}_{index}", "ron")
    for key, value in list(values.items()):
        if key[0].startswith(("ron_top", "ron_bottom")):
            values[key] = resistance(value, key)
    # the injected charge of each top switch, on the plate capacitance of the cdac alone
    for side in "pn":
        plate = read_columns(folder / f"cdac_{side}.txt")[f"c_top_{side}"][0]
        for index in range(len(LEVELS)):
            values[(f"inject_{side}", index)] = need(found["switches"], f"inject_{side}_{index}", "switches") * plate
    nearest = min(range(len(LEVELS)), key=lambda index: abs(LEVELS[index] - 0.5 * vref))
    gates = read_columns(folder / "switches_gates.txt")
    for gate, name in (("gate_p", "rise_top_p"), ("gate_n", "rise_top_n"), ("gate_bottom", "rise_bottom")):
        values[(name, 0)] = rise_time(gates, gate, nearest)
    values[("boot_n_close", 0)] = -need(found["switches"], f"boot_n_close_{nearest}", "switches")
    values[("boot_n_open", 0)] = -need(found["switches"], f"boot_n_open_{nearest}", "switches")
    if values[("boot_n_close", 0)] + values[("boot_n_open", 0)] <= 0:
        raise ParameterError("bootstrap_n gives charge to vcm over a cycle")

    vcm = found["vcm"]
    for name in ("vcm_thevenin", "vcm_resistance", "vcm_cap"):
        values[(name, 0)] = need(vcm, name, "vcm")

    values[("offset", 0)] = need(found["offset"], "offset_mv", "offset") * 1e-3
    values[("noise", 0)] = need(found["noise"], "noise_uv", "noise") * 1e-6
    times = {overdrive: need(found[f"decision_{index}"], "decision_ns", f"decision_{index}")
             for index, overdrive in enumerate(OVERDRIVES_MV)}
    values[("decision_1mv", 0)], values[("decision_slope", 0)], values[("decision_floor", 0)] = decision_fit(times)

    for (name, index), value in values.items():
        if not math.isfinite(value):
            raise ParameterError(f"{name} {index} is {value}")
    return values


def write(values, path):
    lines = [f"{name} {index} {value:.9g}" for (name, index), value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def summary(values):
    """A few of the parameters as figures, in the units that a reader checks them in."""
    unit = sum(values[("cap_p", line)] for line in range(LINES)) / 511
    middle = LEVELS.index(0.5)
    return {
        "unit_ff": unit * 1e15,
        "p_fixed_units": values[("fixed_p", 0)] / unit,
        "n_fixed_units": values[("fixed_n", 0)] / unit,
        "cg_low_ff": values[("cg_cap", 0)] * 1e15,
        "cg_high_ff": values[("cg_cap", len(LEVELS) - 1)] * 1e15,
        "ron_p_low_ohm": values[("ron_top_p", 0)],
        "ron_p_high_ohm": values[("ron_top_p", len(LEVELS) - 1)],
        "ron_n_mid_ohm": values[("ron_top_n", middle)],
        "ron_bottom_msb_mid_ohm": values[("ron_bottom_n", middle)],
        "rise_p_ns": values[("rise_top_p", 0)] * 1e9,
        "rise_bottom_ns": values[("rise_bottom", 0)] * 1e9,
        "vcm_thevenin_mv": values[("vcm_thevenin", 0)] * 1e3,
        "vcm_resistance_kohm": values[("vcm_resistance", 0)] * 1e-3,
        "vcm_cap_pf": values[("vcm_cap", 0)] * 1e12,
        "boot_n_close_fc": values[("boot_n_close", 0)] * 1e15,
        "boot_n_open_fc": values[("boot_n_open", 0)] * 1e15,
        "inject_p_low_fc": values[("inject_p", 0)] * 1e15,
        "inject_p_high_fc": values[("inject_p", len(LEVELS) - 1)] * 1e15,
        "inject_n_mid_fc": values[("inject_n", middle)] * 1e15,
        "offset_mv": values[("offset", 0)] * 1e3,
        "noise_uv": values[("noise", 0)] * 1e6,
        "decision_1mv_ns": values[("decision_1mv", 0)] * 1e9,
    }


def main(folder=None, report=True):
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    values = measure(folder)
    write(values, folder / "parameters.txt")
    for name, value in summary(values).items():
        print(f"{name} = {value:.6g}" if report else f"model parameter {name}: {value:.6g}")
    return folder / "parameters.txt"


if __name__ == "__main__":
    try:
        main()
    except ParameterError as error:
        sys.exit(f"model parameters: {error}")
