"""Kahlift charge pump layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import (BOT_PIN_WIDTH, BOT_PIN_Y, DNWELL, HVI, HVNTM, MET1, MET2, MET3, MET4, NSDM,  # noqa: E402
                   NWELL, PSDM, VIA1, VIA2, Device)

# Branch A is drawn above the VOUT axis at y = 0 and mirrored into branch B below it.
# Inside a half the nets are named from the branch: TOP is its own top plate, OTHER the
# other branch's, WELL its output switch's n-well and BOT its bottom plate.
BRANCH_NETS = {
    1: {"TOP": "TOPA", "OTHER": "TOPB", "WELL": "WELLA", "BOT": "BOTA"},
    -1: {"TOP": "TOPB", "OTHER": "TOPA", "WELL": "WELLB", "BOT": "BOTB"},
}

# Switch fingers, each on its own diffusion
LENGTH = 0.5
FINGER_GAP = 0.6
FINGER_PITCH = LENGTH + 0.58 + FINGER_GAP

# Ring inner edge beyond the gate contacts (room for the gate track), beyond the far
# end of the diffusion, and beside the outer fingers
RING_GATE = 1.2
RING_FAR = 0.67
RING_SIDE = 0.67
TAP = 0.29

# Flying plates: five a branch in one row, the bottom plates on one met3 sheet and
# the top plates on one met4 sheet. The sheet holds the BOT pin at the west edge.
PLATE = 50.0
PLATE_GAP = 1.0
PLATES = 5
PLATE_Y = 14.0

# Deep n-well: its edge to the n+ ring, to the p-well holes, and each hole's margin
# around its p+ ring
DNW_TAP_INSET = 0.5
DNW_HOLE_INSET = 1.5
HOLE_MARGIN = 0.5
HOLE_STRIP = 1.0

# Base of the first finger of each row in a half
PRECHARGE_BASE = 1.0
CHARGE_BASE = 2.6

# Wide routing
TOP_BUS_WIDTH = 4.0
FEED_WIDTH = 1.0
AXIS_HALF_WIDTH = 3.0
VOUT_BUS_WIDTH = 4.0
VIN_STRAP_WIDTH = 6.0
VSS_STRAP_WIDTH = 3.0
VIN_PLANE_LOW = 3.5

# The block's edge is the thick-oxide marker's. The outer VSS ring stands this far inside it,
# past the kit's least enclosure of a tap by the marker, 0.18 um (hvdifftap.22).
RING_INSET = 0.2

drawing = parts.Drawing("pump")


class Half(parts.Drawing):
    """The drawing seen from one branch: y is mirrored for branch B and nets renamed."""

    def __init__(self, sign):
        self.cell = drawing.cell
        self.sign = sign
        self.nets = BRANCH_NETS[sign]

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, x0, self.sign * y0, x1, self.sign * y1)

    def label(self, layer, text, x, y):
        super().label(layer, self.nets.get(text, text), x, self.sign * y)


def strip_span(w):
    """Return the y span, from the diffusion edge, of a finger's source or drain met1."""
    count = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    first = w / 2 - ((count - 1) * 0.34 + 0.17) / 2
    last = first + (count - 1) * 0.34 + 0.17
    mcon_count = max(1, int((last - first - 0.01) / 0.36 + 1e-6) + 1)
    mcon_first = (first + last) / 2 - ((mcon_count - 1) * 0.36 + 0.17) / 2
    return mcon_first - 0.06, mcon_first + (mcon_count - 1) * 0.36 + 0.17 + 0.06


class Row:
    """Fingers side by side on one base, gate contacts below, with tracks over them."""

    def __init__(self, devices, x0, base, gaps=None):
        self.devices = devices
        self.base = base
        x = x0
        for index, device in enumerate(devices):
            device.x = x
            x += device.width + (gaps[index] if gaps else FINGER_GAP)
        self.left = x0
        self.right = devices[-1].x + devices[-1].width
        self.tallest = max(device.w for device in devices)

    def draw(self, half, kind):
        for device in self.devices:
            device.draw(half, self.base, False)
        far = self.base + self.tallest
        if kind == "n":
            half.box(NSDM, self.left - 0.125, self.base - 0.125, self.right + 0.125, far + 0.125)
            half.box(HVNTM, self.left - 0.185, self.base - 0.185, self.right + 0.185, far + 0.185)
        else:
            half.box(PSDM, self.left - 0.125, self.base - 0.125, self.right + 0.125, far + 0.125)

    def ring(self):
        """The guard ring's outer corners around the row."""
        return (self.left - RING_SIDE - TAP, self.base - RING_GATE - TAP,
                self.right + RING_SIDE + TAP, self.base + self.tallest + RING_FAR + TAP)

    def strips(self):
        """Every source and drain met1 as (x0, x1, y0, y1, net)."""
        found = []
        for device in self.devices:
            low, high = strip_span(device.w)
            for offset, net in ((0.0, device.left), (device.l + 0.29, device.right)):
                found.append((device.x + offset + 0.015, device.x + offset + 0.275,
                              self.base + low, self.base + high, net))
        return found

    def track(self, half, net, low, high, x0, x1):
        """A met2 track from low to high above the base, with via1 on every strip of its net."""
        y0, y1 = self.base + low, self.base + high
        half.box(MET2, x0, y0, x1, y1)
        for sx0, sx1, sy0, sy1, strip_net in self.strips():
            if strip_net != net or sx1 < x0 or sx0 > x1:
                continue
            bottom, top = max(y0, sy0) + 0.085, min(y1, sy1) - 0.085
            count = int((top - bottom - 0.15) / 0.32 + 1e-6) + 1
            start = (bottom + top) / 2 - ((count - 1) * 0.32 + 0.15) / 2
            centre = (sx0 + sx1) / 2
            for index in range(count):
                y = start + index * 0.32
                half.box(VIA1, centre - 0.075, y, centre + 0.075, y + 0.15)
        return y0, y1

    def gate_track(self, half, net, x0, x1):
        """A met2 track under the gate contacts, with via1 on every gate of its net."""
        b = self.base
        half.box(MET2, x0, b - 0.8, x1, b - 0.48)
        for device in self.devices:
            if device.gate != net or device.tie == "gate":
                continue
            centre = device.gate_x()
            half.box(MET1, centre - 0.13, b - 0.8, centre + 0.13, b - 0.175)
            half.box(VIA1, centre - 0.075, b - 0.715, centre + 0.075, b - 0.565)
        return b - 0.8, b - 0.48


def jumper_to_left(half, row, index):
    """Join the gate of finger index to the drain of the finger on its left, in met1."""
    device, left = row.devices[index], row.devices[index - 1]
    b = row.base
    x = left.x + left.l + 0.32
    half.box(MET1, x, b - 0.465, device.gate_x() + 0.13, b - 0.175)
    half.box(MET1, x, b - 0.465, left.x + left.l + 0.565, b + strip_span(left.w)[0] + 0.1)


def via_column(half, x0, y0, x1, y1, low, high):
    """Stack vias from metal low to metal high over a rectangle, drawing the middle metals."""
    for level in range(low + 1, high):
        half.box({2: MET2, 3: MET3}[level], x0, y0, x1, y1)
    half.via_array(x0, y0, x1, y1, low, high)


def draw_half(half, layout):
    """Draw one branch: its plates, its charge switch, its output switch and selectors,
    and its half of the precharge device, from the positions in layout."""
    top_bus = layout["top_bus"]
    gate_feed = layout["feeds"][half.nets["OTHER"]]

    # flying plates
    for index in range(PLATES):
        half.mim(0.2 + index * (PLATE + PLATE_GAP), PLATE_Y, PLATE, PLATE)
    bank_right = 0.2 + PLATES * PLATE + (PLATES - 1) * PLATE_GAP
    half.box(MET3, 0.0, PLATE_Y - 0.2, bank_right + 0.2, PLATE_Y + PLATE + 0.2)

    # Bridge the top plates' met4 frames across each gap and out to the plate bus
    frame = 0.2 + parts.MIM_FRAME
    for index in range(PLATES):
        left = 0.2 + index * (PLATE + PLATE_GAP)
        east = left + PLATE + PLATE_GAP + frame if index < PLATES - 1 else top_bus[1]
        half.box(MET4, left + PLATE - frame, PLATE_Y + 0.2, east, PLATE_Y + PLATE - 0.2)
    half.label(MET4, "TOP", bank_right - PLATE_GAP / 2 - PLATE - 0.2, PLATE_Y + PLATE / 2)
    half.pin(MET3, "BOT", 0.0, BOT_PIN_Y - BOT_PIN_WIDTH / 2, 2.0, BOT_PIN_Y + BOT_PIN_WIDTH / 2)

    # charge switch in its own p-well, sources on VIN
    charge = Row([Device("VIN", "OTHER", "TOP", 10, LENGTH) for _ in range(4)], layout["charge_x"], CHARGE_BASE)
    charge.draw(half, "n")
    ring = charge.ring()
    half.tap_ring(*ring, PSDM)
    top_tracks = [charge.track(half, "TOP", 0.4, 2.4, top_bus[0], charge.right + 0.3),
                  charge.track(half, "TOP", 5.4, 7.4, top_bus[0], charge.right + 0.3)]
    vin_tracks = [charge.track(half, "VIN", 2.9, 4.9, charge.left - 0.3, charge.right + 0.3),
                  charge.track(half, "VIN", 7.9, 9.6, charge.left - 0.3, charge.right + 0.3)]
    gate_tracks = [charge.gate_track(half, "OTHER", gate_feed[0], charge.right + 0.3)]
    for y0, y1 in vin_tracks:
        half.via_array(charge.left - 0.3, y0, charge.right + 0.3, y1, 2, 3)
    for x in (ring[0] + 1.5, (ring[0] + ring[2]) / 2, ring[2] - 1.5):
        half.via_stack(x, ring[3] - 0.145, 2, 3)
    layout["charge_ring"] = ring

    # precharge fingers, gate tied to the drain on VIN, source on VOUT
    precharge = Row([Device("VOUT", "VIN", "VIN", 20, LENGTH, tie="gate") for _ in range(10)],
                    layout["precharge_x"], PRECHARGE_BASE)
    precharge.draw(half, "n")
    y0, y1 = precharge.track(half, "VOUT", 0.3, 1.6, precharge.left - 0.3, precharge.right + 0.3)
    via_column(half, precharge.left - 0.3, y0, precharge.right + 0.3, y1, 2, 4)
    y0, y1 = precharge.track(half, "VIN", 17.5, 19.6, precharge.left - 0.3, precharge.right + 0.3)
    half.via_array(precharge.left - 0.3, y0, precharge.right + 0.3, y1, 2, 3)
    layout["precharge_row"] = precharge

    # VIN plane over the deep n-well half, out to the VIN strap
    half.box(MET3, layout["dnw"][0], VIN_PLANE_LOW, layout["vin_strap"][0], layout["dnw"][3])
    half.label(MET3, "VIN", layout["dnw"][0] + 1.0, VIN_PLANE_LOW + 1.0)

    # output switch fingers, then the two selectors, in the branch's n-well
    output = [Device("VOUT", "OTHER", "TOP", 20, LENGTH) for _ in range(6)]
    selectors = [Device("WELL", "TOP", "VOUT", 4, LENGTH), Device("WELL", "VOUT", "TOP", 4, LENGTH)]
    switch = Row(output + selectors, layout["switch_x"], layout["switch_base"])
    switch.draw(half, "p")
    jumper_to_left(half, switch, 6)
    jumper_to_left(half, switch, 7)
    ring = switch.ring()
    half.tap_ring(*ring, NSDM)
    half.box(NWELL, ring[0] - 0.33, ring[1] - 0.33, ring[2] + 0.33, ring[3] + 0.33)
    half.label(MET1, "WELL", ring[2] - 0.145, (ring[1] + ring[3]) / 2)
    last_output = output[-1].x + output[-1].width
    first = switch.left - 0.3
    vout_bus = layout["vout_bus"]

    # tracks over the switch row: the plate net leaves west, VOUT east
    top_tracks.append(switch.track(half, "TOP", 0.3, 1.1, top_bus[0], switch.right + 0.3))
    y0, y1 = switch.track(half, "WELL", 1.4, 2.2, selectors[0].x - 0.3, ring[2])
    for y in (y0 + 0.1, y0 + 0.42):
        half.box(VIA1, ring[2] - 0.22, y, ring[2] - 0.07, y + 0.15)
    vout_tracks = [switch.track(half, "VOUT", 2.5, 3.3, first, vout_bus[1])]
    for low in (4.0, 10.0, 16.0):
        top_tracks.append(switch.track(half, "TOP", low, low + 2.4, top_bus[0], last_output + 0.3))
    for low in (7.0, 13.0):
        vout_tracks.append(switch.track(half, "VOUT", low, low + 2.4, first, vout_bus[1]))
    vout_tracks.append(switch.track(half, "VOUT", 18.9, 19.6, first, vout_bus[1]))
    gate_tracks.append(switch.gate_track(half, "OTHER", gate_feed[0], last_output + 0.3))

    # plate net bus, joined to the top plates above and to each track
    bus_low = min(y0 for y0, _ in top_tracks)
    bus_high = max(y1 for _, y1 in top_tracks)
    half.box(MET3, top_bus[0], bus_low, top_bus[1], bus_high)
    half.via_array(top_bus[0], PLATE_Y + 0.2, top_bus[1], bus_high, 3, 4)
    for y0, y1 in top_tracks:
        half.via_array(top_bus[0], y0, top_bus[1], y1, 2, 3)

    # VOUT bus down to the axis strap
    for y0, y1 in vout_tracks:
        via_column(half, vout_bus[0], y0, vout_bus[1], y1, 2, 4)
    half.box(MET4, vout_bus[0], 0.0, vout_bus[1], max(y1 for _, y1 in vout_tracks))

    # gate tracks meet the other branch's feed
    centre = (gate_feed[0] + gate_feed[1]) / 2
    for y0, y1 in gate_tracks:
        y = (y0 + y1) / 2
        half.box(VIA2, centre - 0.1, y - 0.1, centre + 0.1, y + 0.1)
    layout.setdefault("gate_tracks", {})[half.sign] = gate_tracks
    layout.setdefault("bus_high", bus_high)
    layout["switch_ring"] = ring


def build():
    layout = {}

    # columns west to east: plates, plate bus, feeds, switches, VOUT bus, straps
    bank_right = 0.2 + PLATES * PLATE + (PLATES - 1) * PLATE_GAP + 0.2
    top_bus = (bank_right + 1.5, bank_right + 1.5 + TOP_BUS_WIDTH)
    feed_a = (top_bus[1] + 0.6, top_bus[1] + 0.6 + FEED_WIDTH)
    feed_b = (feed_a[1] + 0.6, feed_a[1] + 0.6 + FEED_WIDTH)
    layout["top_bus"] = top_bus
    layout["feeds"] = {"TOPA": feed_a, "TOPB": feed_b}

    # deep n-well: the charge switch's hole, then the precharge device's hole
    dnw_left = feed_b[1] + 2.0 + 1.79
    charge_ring_left = dnw_left + DNW_HOLE_INSET + HOLE_MARGIN
    layout["charge_x"] = charge_ring_left + TAP + RING_SIDE
    charge_width = 4 * FINGER_PITCH - FINGER_GAP
    charge_ring_right = layout["charge_x"] + charge_width + RING_SIDE + TAP
    precharge_ring_left = charge_ring_right + 2 * HOLE_MARGIN + HOLE_STRIP
    layout["precharge_x"] = precharge_ring_left + TAP + RING_SIDE
    precharge_width = 10 * FINGER_PITCH - FINGER_GAP
    precharge_ring_right = layout["precharge_x"] + precharge_width + RING_SIDE + TAP
    precharge_ring_top = PRECHARGE_BASE + 20 + RING_FAR + TAP
    dnw_right = precharge_ring_right + HOLE_MARGIN + DNW_HOLE_INSET
    dnw_top = precharge_ring_top + HOLE_MARGIN + DNW_HOLE_INSET
    layout["dnw"] = (dnw_left, -dnw_top, dnw_right, dnw_top)

    # output switches above the deep n-well, past its VSS ring
    layout["switch_x"] = dnw_left + TAP + RING_SIDE
    layout["switch_base"] = dnw_top + 4.7 + 0.33 + TAP + RING_GATE
    layout["vout_bus"] = (dnw_right + 1.79 + 1.0, dnw_right + 1.79 + 1.0 + VOUT_BUS_WIDTH)
    vin_left = layout["vout_bus"][1] + 0.5
    layout["vin_strap"] = (vin_left, vin_left + VIN_STRAP_WIDTH)
    vss_left = layout["vin_strap"][1] + 1.0
    right = vss_left + VSS_STRAP_WIDTH
    height = PLATE_Y + PLATE + 0.2 + 1.0

    print("drawing the branches")
    for sign in (1, -1):
        draw_half(Half(sign), layout)

    print("drawing the deep n-well and the precharge device's ring")
    drawing.box(DNWELL, *layout["dnw"])
    precharge_ring = (precharge_ring_left, -precharge_ring_top, precharge_ring_right, precharge_ring_top)
    drawing.tap_ring(*precharge_ring, PSDM)
    for y in (precharge_ring[3] - 0.145, precharge_ring[1] + 0.145):
        for x in (precharge_ring[0] + 1.5, (precharge_ring[0] + precharge_ring[2]) / 2, precharge_ring[2] - 1.5):
            drawing.via_stack(x, y, 2, 3)
    dnw_ring = (dnw_left + DNW_TAP_INSET, -dnw_top + DNW_TAP_INSET, dnw_right - DNW_TAP_INSET, dnw_top - DNW_TAP_INSET)
    drawing.tap_ring(*dnw_ring, NSDM)
    for y in (dnw_ring[3] - 0.145, dnw_ring[1] + 0.145):
        for x in (dnw_ring[0] + 3.0, (dnw_ring[0] + dnw_ring[2]) / 2, dnw_ring[2] - 3.0):
            drawing.via_stack(x, y, 2, 3)

    # n-well over the deep n-well, except the three p-well holes
    charge_ring = layout["charge_ring"]
    outer = (dnw_left - 0.4, -dnw_top - 0.4, dnw_right + 0.4, dnw_top + 0.4)
    charge_hole = (charge_ring[0] - HOLE_MARGIN, charge_ring[1] - HOLE_MARGIN,
                   charge_ring[2] + HOLE_MARGIN, charge_ring[3] + HOLE_MARGIN)
    precharge_hole = (precharge_ring[0] - HOLE_MARGIN, precharge_ring[1] - HOLE_MARGIN,
                      precharge_ring[2] + HOLE_MARGIN, precharge_ring[3] + HOLE_MARGIN)
    drawing.box(NWELL, outer[0], outer[1], charge_hole[0], outer[3])
    drawing.box(NWELL, charge_hole[2], outer[1], precharge_hole[0], outer[3])
    drawing.box(NWELL, precharge_hole[2], outer[1], outer[2], outer[3])
    drawing.box(NWELL, charge_hole[0], charge_hole[3], charge_hole[2], outer[3])
    drawing.box(NWELL, charge_hole[0], outer[1], charge_hole[2], -charge_hole[3])
    drawing.box(NWELL, charge_hole[0], -charge_hole[1], charge_hole[2], charge_hole[1])
    drawing.box(NWELL, precharge_hole[0], precharge_hole[3], precharge_hole[2], outer[3])
    drawing.box(NWELL, precharge_hole[0], outer[1], precharge_hole[2], precharge_hole[1])

    # VSS ring between the deep n-well and the output switches
    vss_ring = (dnw_left - 1.79, -dnw_top - 1.79, dnw_right + 1.79, dnw_top + 1.79)
    drawing.tap_ring(*vss_ring, PSDM)

    print("drawing the feeds, the straps and the ports")
    # Cross the gates over the axis: the feed of TOPA runs down to branch B's gates and
    # joins its bus above branch A's gate track, and the feed of TOPB the other way.
    bus_high = layout["bus_high"]
    switch_gate = layout["gate_tracks"][1][-1]
    for feed, sign in ((feed_a, 1), (feed_b, -1)):
        low = -switch_gate[1] - 0.1
        high = bus_high
        drawing.box(MET3, feed[0], sign * low, feed[1], sign * high)
        drawing.box(MET3, top_bus[1] - 1.0, sign * (high - 2.0), feed[1], sign * high)

    # VOUT along the axis to the east edge
    precharge = layout["precharge_row"]
    drawing.box(MET4, precharge.left - 0.3, -AXIS_HALF_WIDTH, right, AXIS_HALF_WIDTH)
    drawing.pin(MET4, "VOUT", right - 2.0, -AXIS_HALF_WIDTH, right, AXIS_HALF_WIDTH)

    # outer VSS ring, tied to the VSS strap along its east side and to the inner ring
    outer_ring = (0.5, -height + RING_INSET, right - RING_INSET, height - RING_INSET)
    drawing.tap_ring(*outer_ring, PSDM)
    y = -height + 3.0
    while y < height - 3.0:
        drawing.via_stack(outer_ring[2] - 0.145, y, 1, 3)
        y += 5.0
    for y in (-dnw_top / 2, dnw_top / 2):
        drawing.box(MET1, vss_ring[2] - 0.2, y - 0.25, outer_ring[2] - 0.1, y + 0.25)

    # supply straps along the east edge
    drawing.pin(MET3, "VIN", layout["vin_strap"][0], -height, layout["vin_strap"][1], height)
    drawing.pin(MET3, "VSS", vss_left, -height, right, height)

    # thick-oxide marker over the whole block, out to the pins on its edge
    drawing.box(HVI, 0.0, -height, right, height)
    drawing.boundary()


build()
drawing.write(sys.argv[1], "kahlift_pump")
