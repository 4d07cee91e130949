"""Draws the cdac layout from its GDS with the kit's layer colours (needs the klayout module).

usage: python3 doc/plots/layout.py build/layout/cdac.gds doc/plots/layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# the via and implant layers only grey the picture at this scale
HIDDEN = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", "Vmim", "pSD", "nSD",
          "GatPoly", "Substrate", "EdgeSeal", "PR_boundary"}


def main(source, target, width=900, height=1000, hidden=HIDDEN):
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if colours.is_file():
        view.load_layer_props(str(colours))
    for layer in view.each_layer():
        if layer.source_name in hidden or layer.name.split(".")[0] in hidden:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
