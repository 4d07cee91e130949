"""Draws the routed sar_logic from the flow's GDS with the kit's layer colours (needs the klayout module).

usage: python3 doc/plots/logic_layout.py build/flow/results/ihp-sg13g2/sar_logic/base/6_final.gds doc/plots/logic_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# cuts, implants and wells only grey the picture at this scale
HIDDEN = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", "pSD", "nSD", "NWell",
          "Activ", "GatPoly", "Substrate", "EdgeSeal", "PR_boundary", "Metal1.pin", "Metal2.pin"}


def main(source, target, size=800):
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if colours.is_file():
        view.load_layer_props(str(colours))
    for layer in view.each_layer():
        if layer.source_name in HIDDEN or layer.name.split(".")[0] in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), size, size)


if __name__ == "__main__":
    main(*sys.argv[1:3])
