"""Transient decks of the whole converter, written and run for the command benches."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 1e3 / 14

# rst_n is held low for RESET_CYCLES clock periods with the clock running, the reset that
# the datasheet asks for, and released in the low phase of the clock
RESET_CYCLES = 4
CLOCK_START_NS = 2.0
RELEASE_NS = CLOCK_START_NS + (RESET_CYCLES + 0.75) * PERIOD_NS
# rising clock edges after the release: the first sampling instant is edge 7, the first
# result loads on edge 18, and each further conversion adds 14
FIRST_SAMPLE_EDGE = 7
FIRST_LOAD_EDGE = 18
CONVERSION_EDGES = 14
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

DATA = " ".join(f"data{bit}" for bit in range(10))
CELLS = ("cdac", "cdac_drivers", "bootstrap", "comparator", "vcm_ref")
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SAMPLED_BOTTOMS = [f"n{line}" for line in range(17)] + [f"p{line}" for line in range(12, 17)] + ["pbalance"]

SOURCES = """
.param logic_supply = {vdd}

* board
Vvin vin_source 0 {vin}
Rvin vin_source vin 200
Vvref vref_source 0 {vref}
Rvref vref_source vref_wire 5
Lvref vref_wire vref 1n
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvddd vddd_source 0 {vdd}
Rvddd vddd_source vddd 1

* clock, running through reset, and reset
Vclk clk_source 0 pulse(0 {vdd} {clock_delay}n 1n 1n {clock_high}n {period}n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl({reset})
Rrst rst_source rst_n 50

Xadc vin vref clk rst_n {data} valid vdd vddd 0 adc

* The logic's outputs are all low at the operating point and reach their reset state
* a few ns into the run. The plates that float until then start at their tracking
* values, so that reset moves no charge onto vcm.
.ic v(xadc.xcore.top_p)={vin} v(xadc.xcore.top_n)={mid}
.ic {bottoms}

* loads of the outputs: a kit buffer on each, as the input of the next block
Xload_valid valid_out valid vddd 0 sg13g2_buf_1
{data_loads}
"""

CONTROL = """
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {saves}
tran 0.1n {stop}n 0 {max_step}n
{lets}
wrdata {table} {vectors}
.endc
.end
"""


# the typical corner as signoff writes it, for runs outside sign-off
TYPICAL = f"""* typical corner
.lib {KIT_MODELS}/cornerMOSlv.lib mos_tt
.lib {KIT_MODELS}/cornerMOShv.lib mos_tt
.lib {KIT_MODELS}/cornerRES.lib res_typ
.lib {KIT_MODELS}/cornerCAP.lib cap_typ
.lib {KIT_MODELS}/cornerHBT.lib hbt_typ
.lib {KIT_MODELS}/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd={{vdd}}
.param vref=1.0
"""


EXTRACTED = ROOT / "build/extracted/cdac.spice"


def typical(folder, vdd=1.08):
    """Set up folder and the environment that signoff gives a command bench, at typical.

    The cdac is the extraction that `signoff extract signoff/cdac.toml cdac` writes, and the
    other cells are the schematics, as in sign-off.
    """
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} is missing: run signoff extract signoff/cdac.toml cdac")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(TYPICAL.format(vdd=vdd))
    cells = [EXTRACTED] + [ROOT / "circuits" / f"{cell}.spice" for cell in CELLS if cell != "cdac"]
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in cells))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_VREF="1.0")
    return folder


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def edge_ns(number):
    """Start of the number-th rising clock edge after the release of rst_n."""
    return RELEASE_NS + (number - 0.75) * PERIOD_NS


def result_stop_ns(conversions=1):
    """End of a run that reads the result of its last conversion, half a cycle after it loads."""
    return edge_ns(FIRST_LOAD_EDGE + CONVERSION_EDGES * (conversions - 1) + 1) + 0.5 * PERIOD_NS


def window_stop_ns(conversions=1):
    """End of a run whose top-plate window reaches the sampling instant after its last result."""
    return edge_ns(FIRST_SAMPLE_EDGE + CONVERSION_EDGES * conversions) + 10.0


def deck(title, logic, vin, stop_ns, table, vectors, reset_edge=False, max_step_ns=1.0):
    """Deck text: signoff's header and cells, the converter, the board and the run.

    vectors maps each table column to what ngspice saves for it. The co-simulated logic
    is reset by an edge of rst_n, not by its level, so with reset_edge rst_n starts high
    and is asserted 1 ns into the run, as at power-on. Past max_step_ns the time step is
    left to the truncation error; the co-simulated converter runs with half the time points
    at 1 ns. The gate-level one stops with a time step too small at 1 ns and at 0.5 ns,
    so it takes 0.25 ns, which gives the edges of a 0.1 ns run within 3 ps and its supply
    power within 0.1 %.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stdcells,
                ROOT / "circuits/adc_core.spice", ROOT / "circuits/adc.spice", logic]
    text = [title]
    text += [f".include {path}" for path in includes]
    text.append(SOURCES.format(
        vin=f"{vin:.9g}", vref=f"{vref:.9g}", vdd=f"{vdd:.9g}", data=DATA, mid=f"{0.5 * vref:.9g}",
        bottoms=" ".join(f"v(xadc.xcore.b{line})={vin:.9g}" for line in SAMPLED_BOTTOMS),
        clock_delay=f"{CLOCK_START_NS:.4f}", clock_high=f"{0.5 * PERIOD_NS - 1:.4f}",
        period=f"{PERIOD_NS:.4f}", reset=reset_pwl(vdd, RELEASE_NS, reset_edge),
        data_loads="\n".join(f"Xload_data{bit} data{bit}_out data{bit} vddd 0 sg13g2_buf_1"
                             for bit in range(10))))
    lets = "\n".join(f"let {name} = {saved}" for name, saved in vectors.items() if name != saved)
    text.append(CONTROL.format(saves=" ".join(vectors.values()), stop=f"{stop_ns:.1f}",
                               max_step=f"{max_step_ns:g}", lets=lets, table=table,
                               vectors=" ".join(vectors)))
    return "\n".join(text)


def reset_pwl(vdd, release_ns, edge):
    points = [(0.0, vdd), (1.0, vdd), (1.1, 0.0)] if edge else [(0.0, 0.0)]
    points += [(release_ns, 0.0), (release_ns + 1, vdd)]
    return " ".join(f"{time:.4f}n {level:.9g}" for time, level in points)


def link_cosim(folder):
    """Link the compiled logic into folder; ngspice lowers the case of the model path."""
    compiled = ROOT / "build/cosim/sar_logic_cosim.so"
    if not compiled.is_file():
        raise SystemExit(f"{compiled} is missing: run make cosim")
    link = Path(folder) / "sar_logic_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)


def run(folder, decks, jobs=2):
    """Run each (name, text) deck in folder with ngspice; fail on any error."""
    folder = Path(folder)
    spiceinit(folder)
    link_cosim(folder)

    def one(item):
        name, text = item
        path = folder / f"{name}.sp"
        path.write_text(text)
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        return name, done.returncode

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, decks))

    failed = [name for name, code in results if code != 0]
    for name, _ in results:
        log = (folder / f"{name}.log").read_text(errors="replace")
        trouble = [line for line in log.splitlines()
                   if line.lower().startswith("error") or "aborted" in line or "too small" in line]
        if trouble:
            print(f"{name}: {trouble[:3]}", file=sys.stderr)
            failed.append(name)
    if failed:
        raise SystemExit(f"ngspice failed on {sorted(set(failed))}; logs in {folder}")
