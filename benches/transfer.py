"""Transfer sweep at typical, 1.08 V: 32 code centres other than the static inputs, each its
own conversion as in the static bench, outside sign-off (`make transfer`)."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import ROOT, deck, result_stop_ns, run, typical
from benches.static import VECTORS
from measure import transfer

# code centres 16, 48, ... 1008: every 32nd code, none of them a static input
CODES = range(16, 1024, 32)
VREF = 1.0
JOBS = 2


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("transfer_*"):
        stale.unlink()
    (folder / "table.txt").unlink(missing_ok=True)
    typical(folder)

    logic = ROOT / "benches/sar_logic_cosim.spice"
    stop = result_stop_ns()
    decks = [(f"transfer_{index:02d}",
              deck(f"transfer conversion of code centre {code}", logic, (code + 0.5) / 1024 * VREF, stop,
                   f"transfer_{index:02d}.txt", VECTORS, reset_edge=True))
             for index, code in enumerate(CODES)]
    start = time.monotonic()
    run(folder, decks, jobs=JOBS)
    print(f"{len(decks)} conversions on {JOBS} processes in {(time.monotonic() - start) / 60:.1f} min")
    transfer.main(folder, len(decks))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: transfer.py FOLDER")
    main(sys.argv[1])
