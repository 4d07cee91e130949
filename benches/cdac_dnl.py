"""DNL of the converter from the simulated capacitor weights of the cdac cell."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.dnl import LINES, Side, WeightError, largest_dnl  # noqa: E402

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FREQUENCY = 1e6
RUNS = ["ground"] + [f"line{line}" for line in range(LINES)] + ["lift"]
# share of a run with every bottom at ground, above which the table is taken as garbled
BASELINE = 0.01
NOMINAL = [128, 128, 64, 64, 32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1]
BOTTOMS = ([f"bp{line}" for line in range(LINES)] + ["bplift", "bpbalance"]
           + [f"bn{line}" for line in range(LINES)] + ["bnlift"])
ARRAY_PORTS = "top_p top_n vin vcm gate_p gate_n gate_bottom " + " ".join(BOTTOMS) + " 0"
DRIVER_PORTS = (" ".join(BOTTOMS) + " " + " ".join(f"dp{line}" for line in range(LINES)) + " "
                + " ".join(f"dn{line}" for line in range(LINES)) + " lift_p lift_n drive_b vref vdd 0")

BOARD = """
* board
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvref vref_source 0 dc {vref} ac 1
Rvref vref_source vref_wire 5
Lvref vref_wire vref 1n
Vvin vin_source 0 {mid}
Rvin vin_source vin 200
* thevenin equivalent of the vcm divider
Vvcm vcm_source 0 {mid}
Rvcm vcm_source vcm 50k

* sampling switches open, tri-state drivers enabled
Vgate gate_source 0 0
Rgate_p gate_source gate_p 50
Rgate_n gate_source gate_n 50
Rgate_bottom gate_source gate_bottom 50
Vdrive_b drive_b_source 0 0
Rdrive_b drive_b_source drive_b 50
"""


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(header, netlist, vdd, vref):
    """Each run drives one line of both sides (or the lifts) from vref and the rest to ground.

    The top plates float on their open switches, as in the hold, so v(top)/v(vref) less that
    of the ground run is the line's share of the whole top-plate capacitance.
    """
    text = ["cdac line weights under mismatch",
            f".include {header}", f".include {netlist}",
            BOARD.format(vdd=f"{vdd:.6g}", vref=f"{vref:.6g}", mid=f"{0.5 * vref:.6g}")]

    text.append("* data lines, every bottom at ground")
    for name in [f"d{side}{line}" for side in "pn" for line in range(LINES)] + ["lift_p", "lift_n"]:
        text += [f"V{name} {name}_source 0 {vdd:.6g}", f"R{name} {name}_source {name} 50"]
    text += ["", f"Xdut {ARRAY_PORTS} cdac", f"Xdrivers {DRIVER_PORTS} cdac_drivers", ""]

    text += ["* The plates hang on off switches alone, and the operating point fails its gmin and source",
             "* stepping without these bleeds. They hold the plates near vref/2 as in a conversion, and",
             "* at 1 MHz their 10 GOhm moves every share alike by less than 1e-9.",
             "Rbleed_p top_p vin 10g", "Rbleed_n top_n vcm 10g", ""]

    # each run destroys its plot, so an ac that fails leaves no earlier run's vectors to be written
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12"]
    previous = []
    for run in RUNS:
        sources = {"ground": [], "lift": ["vlift_p", "vlift_n"]}.get(run, [f"vdp{run[4:]}", f"vdn{run[4:]}"])
        control += [f"alter {source} dc={vdd:.6g}" for source in previous]
        control += [f"alter {source} dc=0" for source in sources]
        control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    "let ratio_p = real(v(top_p) / v(vref))",
                    "let ratio_n = real(v(top_n) / v(vref))",
                    f"wrdata {run}.txt ratio_p ratio_n",
                    "destroy all"]
        previous = sources
    control += [".endc", ".end"]
    return "\n".join(text + control) + "\n"


def simulate(folder, text):
    folder = Path(folder)
    spiceinit(folder)
    (folder / "cdac_dnl.sp").write_text(text)
    for run in RUNS:
        (folder / f"{run}.txt").unlink(missing_ok=True)
    with open(folder / "cdac_dnl.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "cdac_dnl.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    output = (folder / "cdac_dnl.log").read_text(errors="replace")
    trouble = [line for line in output.splitlines()
               if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line
               or "singular" in line.lower() or "no convergence" in line.lower()]
    if done.returncode != 0 or trouble:
        raise SystemExit(f"cdac_dnl: ngspice failed (exit {done.returncode}) {trouble[:3]}; "
                         f"log in {folder / 'cdac_dnl.log'}")


def read_ratios(path, baseline=False):
    """(p, n) share of one run from its wrdata table; a baseline may be near zero of either sign."""
    path = Path(path)
    if not path.is_file():
        raise WeightError(f"{path}: no such table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2 or [name.lower() for name in rows[0]] != ["frequency", "ratio_p", "ratio_n"]:
        raise WeightError(f"{path}: not a table of one frequency with ratio_p and ratio_n")
    if len(rows[1]) != 3:
        raise WeightError(f"{path}: {len(rows[1])} fields, expected 3")
    try:
        frequency, ratio_p, ratio_n = (float(field) for field in rows[1])
    except ValueError as error:
        raise WeightError(f"{path}: {error}") from None
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-6):
        raise WeightError(f"{path}: run at {frequency} Hz, expected {FREQUENCY}")
    for ratio in (ratio_p, ratio_n):
        if not math.isfinite(ratio):
            raise WeightError(f"{path}: share {ratio} is not a number")
        if baseline and not abs(ratio) < BASELINE:
            raise WeightError(f"{path}: share {ratio} with every bottom at ground")
        if not baseline and not 0 < ratio < 1:
            raise WeightError(f"{path}: share {ratio} is not between 0 and 1")
    return ratio_p, ratio_n


def sides(folder):
    """Both sides with weights in units of their own total top-plate capacitance.

    Off pull-ups leak vref onto the bottoms held at ground, which adds the same share to every
    run (3 % of a unit on the n side at fast and 85 C), so the ground run is taken off each.
    """
    ground = read_ratios(Path(folder) / "ground.txt", baseline=True)
    shares = {run: read_ratios(Path(folder) / f"{run}.txt") for run in RUNS[1:]}
    built = []
    for index in (0, 1):
        lines = tuple(shares[f"line{line}"][index] - ground[index] for line in range(LINES))
        lift = shares["lift"][index] - ground[index]
        fixed = 1.0 - sum(lines) - lift
        if fixed < 0:
            raise WeightError(f"line shares add up to {1 - fixed:.6f} of the top plate")
        built.append(Side(lines, lift, fixed))
    return tuple(built)


def spread(side):
    """Largest departure of a line from its nominal size, in units of the mean unit."""
    unit = sum(side.lines) / sum(NOMINAL)
    return max(abs(weight / unit - size) for weight, size in zip(side.lines, NOMINAL))


def report(p, n, ground):
    unit_p, unit_n = sum(p.lines) / sum(NOMINAL), sum(n.lines) / sum(NOMINAL)
    print("line  p units    n units")
    for line in range(LINES):
        print(f"{line:4d}  {p.lines[line] / unit_p:9.4f}  {n.lines[line] / unit_n:9.4f}")
    print(f"lift  {p.lift / unit_p:9.4f}  {n.lift / unit_n:9.4f}")
    print(f"fixed {p.fixed / unit_p:9.4f}  {n.fixed / unit_n:9.4f}")
    print(f"ground run, taken off each line: {ground[0] / unit_p:.4f} and {ground[1] / unit_n:.4f} units")


def source(netlist):
    """Which cdac netlist the run reads.

    The drawn cell's schematic holds no capacitor element of its own (the units are cap_cmim
    subcircuits, and its wire loads went when it was drawn), while Magic's extraction always
    adds wiring capacitors. Only the cdac subcircuit is read, since the driver leaf beside it
    keeps estimated loads either way.
    """
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+cdac\s(.*?)^\.ends\b", text)
    if not body:
        raise WeightError(f"{netlist}: no cdac subcircuit")
    if not re.search(r"(?im)^x\S*\s.*\bcap_cmim\b", body.group(1)):
        raise WeightError(f"{netlist}: the cdac subcircuit holds no cap_cmim unit")
    if re.search(r"(?im)^c\S*\s+\S+\s+\S+\s+\S", body.group(1)):
        return "extracted layout"
    return "schematic, no wiring capacitance (the layout key is missing in the configuration)"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    netlist = os.environ["SIGNOFF_NETLIST"]
    print(f"cdac netlist: {source(netlist)}")
    simulate(folder, deck(os.environ["SIGNOFF_HEADER"], netlist, vdd, vref))

    p, n = sides(folder)
    report(p, n, read_ratios(folder / "ground.txt", baseline=True))
    # a sample whose units all come out nominal has run without the kit's mismatch
    if os.environ.get("SIGNOFF_SEED") and max(spread(p), spread(n)) < 1e-4:
        raise WeightError("mismatch sample with nominal weights: cap_cmim mismatch is not applied")
    code, value = largest_dnl(p, n)
    print(f"largest at code {code}: {value:+.4f} LSB")
    print(f"dnl_lsb = {abs(value):.4f}")


if __name__ == "__main__":
    try:
        main()
    except WeightError as error:
        sys.exit(f"cdac_dnl: {error}")
