"""Draws the routed sar_logic from the flow's GDS with the kit's layer colours (needs the klayout module).

usage: python3 doc/plots/logic_layout.py build/flow/results/ihp-sg13g2/sar_logic/base/6_final.gds doc/plots/logic_layout.png
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import layout  # noqa: E402

# cuts, implants and wells only grey the picture at this scale
HIDDEN = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", "pSD", "nSD", "NWell",
          "Activ", "GatPoly", "Substrate", "EdgeSeal", "PR_boundary", "Metal1.pin", "Metal2.pin"}


if __name__ == "__main__":
    layout.main(*sys.argv[1:3], width=800, height=800, hidden=HIDDEN)
