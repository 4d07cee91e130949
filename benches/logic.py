"""Self-checking testbench of sar_logic around the model, and its reset test, in Icarus.

Without an argument it works in $SIGNOFF_DIR; `make logic` gives it build/logic.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic import BENCH, RESET, SummaryError, figures, summary

CONVERSIONS = 5000
BENCH_SEED = 20261225
RESET_POINTS = 48
RESET_SEED = 1225

BENCH_SOURCES = ("rtl/sar_logic.sv", "model/adc_model.sv", "benches/logic_bench.sv")
RESET_SOURCES = ("rtl/sar_logic.sv", "benches/logic_reset.sv")


def simulate(folder, top, sources, arguments):
    """Compile and run one bench; return its output and the run time in seconds."""
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(ROOT / name) for name in sources],
        capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(compiled.stdout + compiled.stderr)
    # icarus skips a construct that it cannot handle with a "sorry" and still builds
    if compiled.returncode or "sorry" in compiled.stderr.lower() or not image.exists():
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise SystemExit(f"{top}: compile failed")

    start = time.monotonic()
    ran = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True,
                         cwd=folder)
    seconds = time.monotonic() - start
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        sys.stdout.write(ran.stdout[-4000:] + ran.stderr[-4000:])
        raise SystemExit(f"{top}: run failed with exit code {ran.returncode}")
    return ran.stdout, seconds


def shown(text):
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    bench_text, bench_seconds = simulate(
        folder, "logic_bench", BENCH_SOURCES,
        [f"+seed={BENCH_SEED}", f"+conversions={CONVERSIONS}"])
    reset_text, reset_seconds = simulate(
        folder, "logic_reset", RESET_SOURCES, [f"+seed={RESET_SEED}", f"+points={RESET_POINTS}"])
    shown(bench_text)
    shown(reset_text)

    try:
        bench = summary(bench_text, "bench", BENCH)
        reset = summary(reset_text, "reset", RESET)
        found = figures(bench, reset, CONVERSIONS)
    except SummaryError as error:
        raise SystemExit(f"logic: {error}")

    for name in BENCH:
        print(f"bench {name}: {bench[name]}")
    for name in RESET:
        print(f"reset test {name}: {reset[name]}")
    for name, value in found.items():
        print(f"{name} = {value}")
    print(f"bench_seconds = {bench_seconds:.1f}")
    print(f"reset_seconds = {reset_seconds:.1f}")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        main(Path(sys.argv[1]).resolve())
    else:
        main(Path(os.environ["SIGNOFF_DIR"]))
