"""Both ends of the input range at the supply that the row sets (1.32 V), with the top
plates over the whole cycle from the release of rst_n."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import PERIOD_NS, ROOT, deck, run
from benches.static import VECTORS
from measure import static

INPUTS_MV = (0.0, 1000.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    logic = ROOT / "benches/sar_logic_cosim.spice"
    stop = 60 + 19 * PERIOD_NS
    decks = [(f"rails_{index}",
              deck(f"conversion at {millivolts} mV", logic, millivolts * 1e-3, stop,
                   f"rails_{index}.txt", VECTORS, reset_edge=True))
             for index, millivolts in enumerate(INPUTS_MV)]
    run(folder, decks)
    static.main(folder, "rails", len(INPUTS_MV))


if __name__ == "__main__":
    main()
