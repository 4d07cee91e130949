#!/usr/bin/env python3
"""Writes the GDS cases of tests/test_rules.py into the folder given (default: beside this file)."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, layout, x, y, contact=True):
    box(cell, layout, ACTIV, x, y, x + 0.5, y + 0.5)
    box(cell, layout, PSD, x - 0.1, y - 0.1, x + 0.6, y + 0.6)
    if contact:
        box(cell, layout, CONT, x + 0.17, y + 0.17, x + 0.33, y + 0.33)


def nplus(cell, layout, x1, x2):
    box(cell, layout, ACTIV, x1, 0, x2, 0.5)


def clean(cell, layout):
    # N+ reaching 19.8 um from a tie; N+ in an NWell far away
    tie(cell, layout, -19.5, 0)
    nplus(cell, layout, 0, 0.8)
    box(cell, layout, NWELL, 100, -5, 110, 5)
    nplus(cell, layout, 104, 106)
    # Metal1: 0.23 beside a wide line, 0.19 between narrow lines
    box(cell, layout, METAL1, 0, 10, 0.32, 20)
    box(cell, layout, METAL1, 0.55, 10, 0.71, 20)
    box(cell, layout, METAL1, 2, 10, 2.28, 20)
    box(cell, layout, METAL1, 2.47, 10, 2.63, 20)
    # Metal2 to 5: 0.22 beside a wide line over a run of 0.8, 0.25 over a long run,
    # 0.5 between 12 um lines over a run of 9
    for index, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        y = 30 + 40 * index
        box(cell, layout, layer, 0, y, 0.4, y + 5)
        box(cell, layout, layer, 0.62, y + 4.2, 0.82, y + 8)
        box(cell, layout, layer, 2, y, 2.4, y + 5)
        box(cell, layout, layer, 2.65, y, 2.85, y + 5)
        box(cell, layout, layer, 5, y, 17, y + 9)
        box(cell, layout, layer, 17.5, y, 29.5, y + 30)
    # TopMetal2: 4 um beside 6 um lines over a run of 40, 5 um over a run of 60
    box(cell, layout, TOPMETAL2, 0, 200, 6, 240)
    box(cell, layout, TOPMETAL2, 10, 200, 16, 300)
    box(cell, layout, TOPMETAL2, 30, 200, 36, 260)
    box(cell, layout, TOPMETAL2, 41, 200, 47, 260)


def lu_b(cell, layout):
    # N+ reaching 21 um from a tie, and N+ beside a tie with no contact
    tie(cell, layout, -19.5, 0)
    nplus(cell, layout, 0, 2)
    tie(cell, layout, 50, 0, contact=False)
    nplus(cell, layout, 52, 53)


def metal1(cell, layout):
    box(cell, layout, METAL1, 0, 0, 0.32, 10)
    box(cell, layout, METAL1, 0.53, 5, 0.69, 5.5)


def metal(layer):
    def draw(cell, layout):
        box(cell, layout, layer, 0, 0, 0.4, 5)
        box(cell, layout, layer, 0.63, 3.8, 0.83, 8)
    return draw


def metal_10um(cell, layout):
    box(cell, layout, METAL4, 0, 0, 12, 11)
    box(cell, layout, METAL4, 12.5, 0, 24.5, 30)


def topmetal2(cell, layout):
    box(cell, layout, TOPMETAL2, 0, 0, 6, 60)
    box(cell, layout, TOPMETAL2, 10.9, 0, 16.9, 60)


def empty(cell, layout):
    pass


CASES = {"clean": clean, "lu_b": lu_b, "metal1_wide": metal1, "metal2_wide": metal(METAL2),
         "metal3_wide": metal(METAL3), "metal4_wide": metal(METAL4), "metal5_wide": metal(METAL5),
         "metal4_10um": metal_10um, "topmetal2_wide": topmetal2, "empty": empty}


def write(folder):
    folder = Path(folder)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("top")
        draw(cell, layout)
        layout.write(str(folder / f"{name}.gds"))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
