"""Kahlift output capacitor layout"""

import os
import sys

# Layers and helpers shared with the other blocks
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import MET3, MET4, PSDM, VIA3  # noqa: E402

# Plates
# Each plate is its own capm rectangle, so LVS sees the schematic's 100 devices. The
# plates share one met3 sheet, which lets them stand at the capm-to-capm minimum
# (capm.2a) where separate bottom plates would need 1.2 um (capm.2b).
PLATE = 100.0
SPACING = 0.84
COLUMNS = ROWS = 10
INSET = 0.2
PITCH = PLATE + SPACING

# Straps and bridges
STRAP = 5.0
STRAP_GAP = 2.0
BRIDGE = 50.0
STRAP_VIA_PITCH = 1.0

# Edges
SHEET_MARGIN = 0.5
SHEET_PAST_CAPM = 1.2
RING_OUT = 0.6
RING_TIE_PITCH = 10.0


def build(columns=COLUMNS, rows=ROWS):
    drawing = parts.Drawing("cout")
    box = drawing.box

    # Place the plates
    x0 = STRAP + STRAP_GAP - INSET
    y0 = STRAP + STRAP_GAP - INSET
    x_east = x0 + columns * PLATE + (columns - 1) * SPACING
    y_north = y0 + rows * PLATE + (rows - 1) * SPACING
    width = x_east + SHEET_PAST_CAPM + SHEET_MARGIN
    height = y_north + SHEET_PAST_CAPM + SHEET_MARGIN
    print(f"drawing {columns} x {rows} plates of {PLATE:g} um, block {width:.2f} x {height:.2f} um")
    for column in range(columns):
        for row in range(rows):
            drawing.mim(x0 + column * PITCH, y0 + row * PITCH, PLATE, PLATE)

    # Join the bottom plates with one met3 sheet
    box(MET3, SHEET_MARGIN, SHEET_MARGIN, x_east + SHEET_PAST_CAPM, y_north + SHEET_PAST_CAPM)

    # Bridge each top plate to its east and north neighbours on met4
    # Met5 stays free for the macro's routes over the array.
    half = BRIDGE / 2
    for column in range(columns):
        for row in range(rows):
            left, bottom = x0 + column * PITCH, y0 + row * PITCH
            centre_x, centre_y = left + PLATE / 2, bottom + PLATE / 2
            if column + 1 < columns:
                box(MET4, left + PLATE - 1.0, centre_y - half, left + PITCH + 1.0, centre_y + half)
            if row + 1 < rows:
                box(MET4, centre_x - half, bottom + PLATE - 1.0, centre_x + half, bottom + PITCH + 1.0)

    # VOUT strap along the west edge, which faces the pump
    drawing.pin(MET4, "VOUT", 0.0, 0.0, STRAP, height)
    for row in range(rows):
        bottom = y0 + row * PITCH
        box(MET4, STRAP - 1.0, bottom + INSET, x0 + INSET + 1.0, bottom + PLATE - INSET)

    # VSS strap along the south edge, on the sheet through two rows of via3
    strap_left = STRAP + STRAP_GAP
    drawing.pin(MET4, "VSS", strap_left, 0.0, width, STRAP)
    for y in (SHEET_MARGIN + 1.0, STRAP - 1.5):
        drawing.cut_line(VIA3, 0.2, STRAP_VIA_PITCH, strap_left + 0.5, x_east + SHEET_PAST_CAPM - 0.5, y)

    # Substrate ring on VSS, tied up to the sheet
    # Without a tap the extraction's substrate node floats.
    ring = (1.0, 1.0, x_east + RING_OUT + 0.29, y_north + RING_OUT + 0.29)
    drawing.ring(*ring, PSDM)
    for x in (ring[0] + 0.145, ring[2] - 0.145):
        along = ring[1] + RING_TIE_PITCH / 2
        while along < ring[3] - 1.0:
            drawing.via_stack(x, along, 1, 3)
            along += RING_TIE_PITCH
    for y in (ring[1] + 0.145, ring[3] - 0.145):
        along = ring[0] + RING_TIE_PITCH / 2
        while along < ring[2] - 1.0:
            drawing.via_stack(along, y, 1, 3)
            along += RING_TIE_PITCH

    drawing.boundary()
    return drawing


if __name__ == "__main__":
    build().write(sys.argv[1], "kahlift_cout")
