"""Both ends of the input range at the supply that the row sets (1.32 V), with the top
plates over the whole cycle from the release of rst_n."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.static import convert

INPUTS_MV = (0.0, 1000.0)

if __name__ == "__main__":
    convert(INPUTS_MV, "rails")
