"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

The runs go through `signoff sim` on crossings/adc.toml, two at a time, and each one's
output is kept in build/crossings/. The rows that each run judged are printed at the end.
Names of benches as arguments run those alone.
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/adc.toml"

BENCHES = ("comparator_delay", "comparator_noise", "cdac_dnl", "bootstrap", "rails")
CROSSINGS = (
    ("slow, -20 C, 1.08 V", "slow", []),
    ("fast, 85 C, 1.08 V", "fast", []),
    ("fast, -20 C, 1.32 V", "fast", ["--at", "temp=-20.0", "--at", "vdd=1.32"]),
    ("ff with res and cap wcs, 27 C", "fast_transistors_slow_passives", []),
    ("ss with res and cap bcs, 27 C", "slow_transistors_fast_passives", []),
)


def one(job):
    bench, (label, corner, extra) = job
    # runs of one bench at two crossings at once need folders of their own
    name = f"{bench}.{corner}{'.cold' if extra else ''}"
    log = ROOT / "build/crossings" / f"{name}.log"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, *extra,
                           "--out", str(ROOT / "build/crossings" / name)],
                          cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    rows = [line for line in done.stdout.splitlines() if line.startswith(("row ", f"{bench} "))]
    return bench, label, done.returncode, rows


def main():
    (ROOT / "build/crossings").mkdir(parents=True, exist_ok=True)
    chosen = sys.argv[1:] or BENCHES
    unknown = set(chosen) - set(BENCHES)
    if unknown:
        sys.exit(f"no crossing bench {sorted(unknown)}; they are {', '.join(BENCHES)}")
    jobs = [(bench, crossing) for crossing in CROSSINGS for bench in chosen]
    failed = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        for bench, label, code, rows in pool.map(one, jobs):
            print(f"== {bench} at {label} (exit {code})")
            print("\n".join(rows) if rows else "no row was judged; see its log")
            failed += code != 0 or not rows
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
