"""Kahlift sense core layout"""

import os
import sys

import gdstk

# Layers and helpers shared with the other blocks
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import (BOUNDARY, CAPM, DIFF, HVI, HVNTM, LI, LICON, MCON, MET1, MET2, MET3, MET3_PIN,  # noqa: E402
                   MET4, MET4_PIN, NPC, NSDM, NWELL, POLY, POLY_RES, PSDM, RPM, TAP, VIA3, Device)

# Fill blockage, with the numbers of the kit's Magic technology (FILLOBSFOM, FILLOBSPOLY,
# FILLOBSM1 to FILLOBSM4), which its KLayout layer properties and LVS deck repeat. Met2
# and met4 do not use datatype 24.
FILL_BLOCK_UNDER = ((22, 24), (33, 24), (62, 24), (105, 52))
FILL_BLOCK_OVER = ((107, 24), (112, 4))

# Magic extracts the blockage as metal that belongs to no net, so blockage under a wire
# takes that wire's capacitance out of the netlist. The lower layers keep this far from
# every wire, which is still too narrow for the kit's finest met1 and met2 fill.
FILL_CLEARANCE = 0.8

# Routing
TRACK = 0.6
TRACK_WIDTH = 0.3
STUB = 0.26
SPINE_WIDTH = 0.4

# Met3 spine columns between the divider and the groups, as offsets from the first.
# The quiet nets (TAIL, TAPI, VREF, STAGE, DIODE, PRE, PBIAS and OUT) keep a free pitch
# on each side, and OUT runs between the VSS and VIN columns.
COLUMNS = {
    "VOUT": 0.0, "VSS": 0.8, "OUT": 2.4, "VIN": 4.0, "IBIAS": 4.8, "KG": 5.6, "PBIAS": 7.2,
    "T2": 8.8, "NB": 9.6, "TAIL": 11.2, "TAPI": 12.8, "VREF": 14.4, "STAGE": 16.0,
    "DIODE": 17.6, "PRE": 19.2,
}

# Supplies leave on met4 straps along the bottom edge, signals on met3 at the top edge
SUPPLIES = ("VOUT", "VIN", "VSS")
SIGNALS = ("TAPI", "VREF", "IBIAS", "OUT")

# Divider: 29 res_high_po units of w = 1, l = 103.5, each about 0.35 % mismatch in the
# kit's model. Units above the tap, then the row positions of the seven below it.
UPPER_UNITS = 22
LOWER_POSITIONS = (3, 7, 11, 15, 19, 23, 27)
UNIT_LENGTH = 103.5
UNIT_PITCH = 1.8

# The leaker stack nodes carry femtoamps, so each one gets a met1 plate (width,
# height) of about 1.7 fF. Without it the supply ramp couples them volts above VIN.
STACK_NODES = ("KR1", "KR2", "KS1", "KS2", "KS3")
STACK_PLATE = (8.0, 2.0)

drawing = parts.Drawing("sense")
box = drawing.box
label = drawing.label
cut_line = drawing.cut_line
via_stack = drawing.via_stack
tap_ring = drawing.tap_ring


def fill_block(x0, y0, x1, y1):
    """Block fill over a rectangle on diff, poly and met1 to met4.

    Magic also reads diff and poly blockage as an obstruction on its active plane, which
    replaces any poly or diffusion under it, so these leave out the drawn diff, tap and poly."""
    area = gdstk.rectangle((parts.snap(x0), parts.snap(y0)), (parts.snap(x1), parts.snap(y1)))
    for layer in FILL_BLOCK_OVER:
        box(layer, x0, y0, x1, y1)

    # Leave the clearance around the wires, and the devices out of diff and poly. Slivers
    # under 1 um^2 are dropped, as Magic holds them to the metal's minimum area.
    def drawn(*layers):
        return [polygon for layer in layers for polygon in drawing.cell.get_polygons(layer=layer[0], datatype=layer[1])]

    wires = gdstk.offset(drawn(LI, MET1, MET2, MET3, MET4), FILL_CLEARANCE)
    devices = drawn(DIFF, TAP, POLY)
    for layer in FILL_BLOCK_UNDER:
        cut = wires + devices if layer in ((22, 24), (33, 24)) else wires
        pieces = gdstk.boolean(area, cut, "not", layer=layer[0], datatype=layer[1])
        drawing.cell.add(*[piece for piece in pieces if piece.area() >= 1.0])


class Channel:
    """Horizontal met2 tracks at a fixed pitch, reached by met1 stubs from above and below.

    The tracks are listed from the bottom. None leaves a pitch free, and a tuple puts nets
    whose spans stay apart on one track. A net with a spine column runs on to it."""

    def __init__(self, tracks=()):
        self.tracks = list(tracks)
        self.pins = []

    @property
    def height(self):
        return 0.8 + TRACK * (len(self.tracks) - 1) if self.tracks else 0.2

    def offset(self, net):
        for index, entry in enumerate(self.tracks):
            if net == entry or isinstance(entry, tuple) and net in entry:
                return 0.4 + index * TRACK
        raise SystemExit(f"{net} has a pin in a channel that lists no track for it")

    def draw(self, bottom, spine_x, spine_ends):
        spans = {}
        for x, _, net, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            if net in spine_x:
                spans[net] = (min(low, spine_x[net]), max(high, spine_x[net]))

        # refuse nets that share a track and meet
        for entry in self.tracks:
            if isinstance(entry, tuple):
                drawn = sorted(spans[net] for net in entry if net in spans)
                for (_, high), (low, _) in zip(drawn, drawn[1:]):
                    if low - high < 0.6:
                        raise SystemExit(f"nets on the track {entry} meet at x = {low:.3f}")

        # tracks
        for net, (low, high) in spans.items():
            y = bottom + self.offset(net)
            box(MET2, low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
            if net in spine_x:
                via_stack(spine_x[net], y, 2, 3)
                spine_ends.setdefault(net, []).append(y)
            else:
                label(MET2, net, (low + high) / 2, y)

        # stubs
        stubs = []
        for x, anchor, net, _ in self.pins:
            y = bottom + self.offset(net)
            box(MET1, x - STUB / 2, anchor, x + STUB / 2, y)
            via_stack(x, y, 1, 2)
            stubs.append((x, min(anchor, y), max(anchor, y), net))

        # refuse stubs that would short
        for index, (x, low, high, net) in enumerate(stubs):
            for other_x, other_low, other_high, other_net in stubs[index + 1:]:
                if net != other_net and abs(x - other_x) < STUB + 0.2 and low < other_high and other_low < high:
                    raise SystemExit(f"stubs of {net} and {other_net} collide at x = {x:.3f}")


class Group:
    """Transistor rows inside one guard ring, listed from the bottom up as (devices, flipped).

    A flipped row has its gate contacts on top. One channel runs below each row and
    one above the last, so two rows facing each other share the channel between them.
    The channels' tracks are given from the bottom channel up."""

    def __init__(self, rows, kind, ring_net, x0, channels):
        self.rows, self.kind, self.ring_net, self.x0 = rows, kind, ring_net, x0
        for devices, _ in rows:
            x = x0 + 0.67
            for device in devices:
                device.x = x
                x += device.width + 0.6
        self.right = max(d.x + d.width for devices, _ in rows for d in devices) + 0.67
        self.channels = [Channel() for _ in range(len(rows) + 1)]

        # tracks, as listed for each channel
        if len(channels) != len(self.channels):
            raise SystemExit(f"{len(rows)} rows need {len(self.channels)} channels")
        for channel, tracks in zip(self.channels, channels):
            channel.tracks = list(tracks)

    def draw(self, bottom, spine_x, spine_ends):
        """Stack the channels, ring and rows from y = bottom and return the top edge."""
        for channel in self.channels:
            channel.pins = []
        channel_bottoms = [bottom]
        y = bottom + self.channels[0].height + 0.3
        ring_bottom = y
        y += 0.67
        plates = {}
        self.bases = []
        for index, (devices, flipped) in enumerate(self.rows):
            tallest = max(d.w for d in devices)
            beyond = 2.6 if any(d.left in STACK_NODES or d.right in STACK_NODES for d in devices) else 0.2
            if flipped:
                base = y + beyond + tallest
                y = base + 0.485
            else:
                base = y + 0.485
                y = base + tallest + beyond
            self.bases.append(base)
            for device in devices:
                for x, anchor, net, side in device.draw(drawing, base, flipped):
                    if net in STACK_NODES:
                        plates.setdefault(net, []).append((x, anchor, base, flipped, tallest))
                    else:
                        self.channels[index + (1 if side > 0 else 0)].pins.append((x, anchor, net, side))
            self.implant(devices, base, flipped, tallest)
            if index < len(self.rows) - 1:
                channel_bottoms.append(y + 0.3)
                y += self.channels[index + 1].height + 0.6
        ring_top = y + 0.67
        channel_bottoms.append(ring_top + 0.3)
        top = ring_top + 0.3 + self.channels[-1].height

        # Put each stack node's plate beyond the last row that reaches it. A node folded
        # between two facing rows reaches it from the other row across their channel.
        for net, pins in plates.items():
            _, _, base, flipped, tallest = pins[-1]
            sign = -1 if flipped else 1
            near = base + sign * (tallest + 0.5)
            far = near + sign * STACK_PLATE[1]
            centre = sum(pin[0] for pin in pins) / len(pins)
            box(MET1, centre - STACK_PLATE[0] / 2, near, centre + STACK_PLATE[0] / 2, far)
            for x, anchor, *_ in pins:
                box(MET1, x - STUB / 2, anchor, x + STUB / 2, near + sign * 0.1)
            label(MET1, net, centre, (near + far) / 2)

        # guard ring and well
        below = [pin[0] for pin in self.channels[0].pins]
        above = [pin[0] for pin in self.channels[-1].pins]
        tie = tap_ring(self.x0, ring_bottom, self.right, ring_top, PSDM if self.kind == "n" else NSDM, below, above)
        self.channels[-1].pins.append((*tie, self.ring_net, 1))
        self.bounds = (self.x0 - 0.33, ring_bottom - 0.33, self.right + 0.33, ring_top + 0.33)
        if self.kind == "p":
            box(NWELL, *self.bounds)

        for channel, channel_bottom in zip(self.channels, channel_bottoms):
            channel.draw(channel_bottom, spine_x, spine_ends)
        return top

    def implant(self, devices, base, flipped, tallest):
        left = min(d.x for d in devices)
        right = max(d.x + d.width for d in devices)
        sign = -1 if flipped else 1
        far = base + sign * tallest
        if self.kind == "n":
            box(NSDM, left - 0.125, base - sign * 0.125, right + 0.125, far + sign * 0.125)
            box(HVNTM, left - 0.185, base - sign * 0.185, right + 0.185, far + sign * 0.185)
        else:
            box(PSDM, left - 0.125, base - sign * 0.125, right + 0.125, far + sign * 0.125)


def divider(x0, y0):
    """Draw the res_high_po row with its dummies; return its two channels and its ring."""
    positions = UPPER_UNITS + len(LOWER_POSITIONS) + 2
    ends = []
    upper = 0
    for position in range(positions):
        if position == 0:
            ends.append(("VOUT", "VOUT"))
        elif position == positions - 1:
            ends.append(("VSS", "VSS"))
        elif position in LOWER_POSITIONS:
            # the lower string runs right to left, so its tap end sits beside the upper string's
            lower = len(LOWER_POSITIONS) - LOWER_POSITIONS.index(position)
            near = "TAPI" if lower == 1 else f"DN{lower - 1}"
            far = "VSS" if lower == len(LOWER_POSITIONS) else f"DN{lower}"
            ends.append((near, far) if lower % 2 else (far, near))
        else:
            upper += 1
            near = "VOUT" if upper == 1 else f"UP{upper - 1}"
            far = "TAPI" if upper == UPPER_UNITS else f"UP{upper}"
            ends.append((near, far) if upper % 2 else (far, near))

    # Join the units' even nodes above the row and the odd ones below it. TAPI leaves on
    # the top channel with a free pitch below it.
    top_channel = Channel(["VSS", "VOUT", tuple(f"UP{n}" for n in range(2, 22, 2)),
                           tuple(f"DN{n}" for n in range(2, 8, 2)), None, "TAPI"])
    bottom_channel = Channel(["VOUT", ("UP1", "VSS"), tuple(f"UP{n}" for n in range(3, 22, 2)),
                              tuple(f"DN{n}" for n in range(1, 6, 2))])

    # units, each with a 2.08 um head past its body for the 2 um contact slots
    head = 2.08
    first = x0 + 1.39
    for position, (top_net, bottom_net) in enumerate(ends):
        centre = first + position * UNIT_PITCH
        box(POLY, centre - 0.5, y0 - head, centre + 0.5, y0 + UNIT_LENGTH + head)
        box(POLY_RES, centre - 0.5, y0, centre + 0.5, y0 + UNIT_LENGTH)
        for sign, edge, net, channel in ((1, y0 + UNIT_LENGTH, top_net, top_channel),
                                         (-1, y0, bottom_net, bottom_channel)):
            for slot in (-0.345, 0.155):
                box(LICON, centre + slot, edge, centre + slot + 0.19, edge + sign * 2.0)
            box(LI, centre - 0.5, edge - sign * 0.08, centre + 0.5, edge + sign * 2.08)
            for row in range(4):
                y = edge + sign * (0.4 + row * 0.4)
                for column in (-0.335, 0.165):
                    box(MCON, centre + column, y, centre + column + 0.17, y + sign * 0.17)
            box(MET1, centre - 0.365, edge + sign * 0.34, centre + 0.365, edge + sign * 1.83)
            channel.pins.append((centre, edge + sign * 1.7, net, sign))

    # one marker over the whole row
    last = first + (positions - 1) * UNIT_PITCH
    box(RPM, first - 0.7, y0 - head - 0.2, last + 0.7, y0 + UNIT_LENGTH + head + 0.2)
    box(NPC, first - 0.595, y0 - head - 0.095, last + 0.595, y0 + UNIT_LENGTH + head + 0.095)
    box(PSDM, first - 1.05, y0 - head - 0.55, last + 1.05, y0 + UNIT_LENGTH + head + 0.55)

    # guard ring to VSS
    ring = (x0, y0 - head - 0.89, last + 1.39, y0 + UNIT_LENGTH + head + 0.89)
    tie = tap_ring(*ring, PSDM, [pin[0] for pin in bottom_channel.pins], [pin[0] for pin in top_channel.pins])
    top_channel.pins.append((*tie, "VSS", 1))
    return top_channel, bottom_channel, ring


def measure(group, spine_x):
    """Return the height of a group by drawing it once into a scratch cell."""
    kept, drawing.cell = drawing.cell, gdstk.Cell("scratch")
    height = group.draw(0.0, spine_x, {})
    drawing.cell = kept
    return height


def build():
    print("drawing the divider")
    top_channel, bottom_channel, divider_ring = divider(0.0, 0.0)

    # spine between the divider and the groups
    first_column = divider_ring[2] + 1.5
    spine_x = {net: first_column + offset for net, offset in COLUMNS.items()}
    spine_right = max(spine_x.values()) + SPINE_WIDTH / 2
    x0 = spine_right + 1.5

    # Fold the leaker: the reference stack in one row, the STAGE stack in two facing rows
    # that meet at KS2, and the diode alone on top. Each stack keeps its devices in order
    # along a row, and the fold ends of KS2 line up, so that diffusion can join them.
    print("drawing the comparator groups")
    leaker = Group([
        ([Device("VIN", "VIN", "KR1", 0.42, 20, -5), Device("KR1", "VIN", "KR2", 0.42, 20, -5),
          Device("KR2", "VIN", "KG", 0.42, 20, -5)], True),
        ([Device("STAGE", "KG", "KS1", 0.42, 20, 5), Device("KS1", "KG", "KS2", 0.42, 20, 5)], False),
        ([Device("VSS", "KG", "KS3", 0.42, 20, 5), Device("KS3", "KG", "KS2", 0.42, 20, 5)], True),
        ([Device("VSS", "KG", "KG", 0.42, 20, 5, "drain")], False),
    ], "n", "VSS", x0, [
        ["VIN", "KG"],
        ["VIN", "KG"],
        ["STAGE", None, "VSS"],
        ["KG"],
        ["VSS"],
    ])

    # PMOS output inverter, then bias, tail and pull-up units in one row
    def vin_unit(gate, drain, tie=None):
        return Device("VIN", gate, drain, 6, 4, tie=tie)

    bias = Group([
        ([Device("VIN", "STAGE", "OUT", 0.42, 1), vin_unit("VIN", "VIN", "gate"), vin_unit("PBIAS", "TAIL"),
          vin_unit("PBIAS", "TAIL"), vin_unit("PBIAS", "T2"), vin_unit("PBIAS", "PBIAS", "drain"),
          vin_unit("PBIAS", "T2"), vin_unit("PBIAS", "TAIL"), vin_unit("PBIAS", "TAIL"),
          vin_unit("VIN", "VIN", "gate")], False),
    ], "p", "VIN", x0, [
        ["PBIAS", None, "STAGE"],
        ["OUT", None, "VIN", "T2", None, "TAIL"],
    ])

    # second stage pair, in its own well on T2
    def t2_dummy():
        return Device("T2", "T2", "T2", 4, 2, tie="gate")

    second = Group([
        ([t2_dummy(), Device("T2", "PRE", "STAGE", 4, 2), Device("T2", "DIODE", "NB", 4, 2), t2_dummy()], False),
    ], "p", "T2", x0, [
        ["DIODE", None, "PRE"],
        ["T2", "NB", None, "STAGE"],
    ])

    # Gain limit, output inverter and bias mirror below, mirror load and output-stage unit
    # in common centroid above. OUT takes the lowest track between the rows, with VSS
    # between it and PBIAS.
    def nmos_dummy(w, gate_shift):
        return Device("VSS", "VSS", "VSS", w, 8, gate_shift, "gate")

    mirror = Group([
        ([Device("VSS", "STAGE", "OUT", 0.42, 1), Device("VSS", "NB", "STAGE", 2, 4),
          Device("VSS", "NB", "NB", 2, 4, tie="drain"), Device("PRE", "VIN", "DIODE", 0.42, 20, -3),
          nmos_dummy(4, 1.5), Device("VSS", "IBIAS", "IBIAS", 4, 8, 1.5, "drain"),
          Device("VSS", "IBIAS", "PBIAS", 4, 8, 1.5), nmos_dummy(4, 1.5)], False),
        ([nmos_dummy(1.2, -1.5), Device("VSS", "DIODE", "DIODE", 1.2, 8, -1.5, "drain"),
          Device("VSS", "DIODE", "PRE", 1.2, 8, -1.5), nmos_dummy(1.2, -1.5),
          Device("VSS", "DIODE", "PRE", 1.2, 8, -1.5), Device("VSS", "DIODE", "DIODE", 1.2, 8, -1.5, "drain"),
          nmos_dummy(1.2, -1.5)], False),
    ], "n", "VSS", x0, [
        ["VIN", "IBIAS", "NB", None, "STAGE"],
        ["OUT", "VSS", "PBIAS", None, "STAGE", None, "DIODE", None, "PRE"],
        ["VSS", None, "PRE"],
    ])

    # input pair, BAAB below ABBA, in its own well on TAIL, with TAPI and VREF between the rows
    def a_unit(gate_shift):
        return Device("TAIL", "TAPI", "DIODE", 5.6, 4, gate_shift)

    def b_unit(gate_shift):
        return Device("TAIL", "VREF", "PRE", 5.6, 4, gate_shift)

    def tail_dummy(gate_shift):
        return Device("TAIL", "TAIL", "TAIL", 5.6, 4, gate_shift, "gate")

    pair = Group([
        ([tail_dummy(1), b_unit(1), a_unit(1), a_unit(1), b_unit(1), tail_dummy(1)], True),
        ([tail_dummy(-1), a_unit(-1), b_unit(-1), b_unit(-1), a_unit(-1), tail_dummy(-1)], False),
    ], "p", "TAIL", x0, [
        ["TAIL", None, "DIODE", None, "PRE"],
        ["TAPI", None, "VREF"],
        ["TAIL", None, "DIODE", None, "PRE"],
    ])

    # Stack the groups so that the pair and the MIM end just below the divider's top,
    # which keeps the tap's spine column short.
    groups = [leaker, bias, second, mirror, pair]
    gap = 1.6
    mim_height = 9.8
    height = sum(measure(group, spine_x) for group in groups) + gap * len(groups) + mim_height
    y = max(divider_ring[1] + 0.5, divider_ring[3] - 0.5 - height)
    spine_ends = {}
    for group in groups:
        y = group.draw(y, spine_x, spine_ends) + gap

    # Join KS2 across the fold with a diffusion bar beside the two fold ends, so that the
    # stack stays whole in diffusion alone. Magic grows its n+ thick-oxide implant from
    # the bar, so the bar is 0.35 um wide for the implant's 0.7 um width.
    fold = leaker.rows[1][0][-1]
    right = fold.x + fold.width
    low, high = leaker.bases[1], leaker.bases[2]
    box(DIFF, right, low, right + 0.35, high)
    box(NSDM, right - 0.125, low - 0.125, right + 0.475, high + 0.125)
    box(HVNTM, right - 0.185, low - 0.185, right + 0.535, high + 0.185)

    # feed-forward MIM above the pair, 1.5 um clear of the spine
    left = spine_right + 1.5
    capm = (left + 0.2, y + 2.6, left + 7.2, y + 9.6)
    box(CAPM, *capm)
    box(MET3, capm[0] - 0.2, y + 1.0, capm[2] + 0.2, capm[3] + 0.2)
    for row in range(16):
        for column in range(16):
            x = capm[0] + 0.4 + column * 0.4
            y_cut = capm[1] + 0.4 + row * 0.4
            box(VIA3, x, y_cut, x + 0.2, y_cut + 0.2)
    box(MET4, capm[0] + 0.2, capm[1] + 0.2, capm[2] - 0.2, capm[3] - 0.2)
    mim_top = capm[3] + 0.2

    # bottom plate (met3) to VOUT through met2
    plate_y = y + 1.6
    for column in range(6):
        via_stack(capm[0] + 0.6 + column * 1.0, plate_y, 2, 3)
    box(MET2, spine_x["VOUT"] - 0.2, plate_y - 0.25, capm[2] - 0.4, plate_y + 0.25)
    via_stack(spine_x["VOUT"], plate_y, 2, 3)
    spine_ends.setdefault("VOUT", []).append(plate_y)

    # top plate (met4) to TAPI
    tapi_y = (capm[1] + capm[3]) / 2
    box(MET4, spine_x["TAPI"] - 0.3, tapi_y - 0.5, capm[0] + 1.0, tapi_y + 0.5)
    box(VIA3, spine_x["TAPI"] - 0.1, tapi_y - 0.1, spine_x["TAPI"] + 0.1, tapi_y + 0.1)
    spine_ends.setdefault("TAPI", []).append(tapi_y)

    # divider channels below and above everything
    bottom_channel.draw(min(divider_ring[1], leaker.bounds[1]) - 0.6 - bottom_channel.height, spine_x, spine_ends)
    top_channel.draw(max(divider_ring[3], mim_top, y) + 0.6, spine_x, spine_ends)

    # spine, with every port and spine net labelled on it
    print("drawing the spine and the ports")
    (left, bottom), (right, top) = drawing.cell.bounding_box()
    strap_top = bottom - 0.6
    strap_bottom = strap_top - 1.6 * len(SUPPLIES) + 0.6
    top += 0.6
    for net, ys in spine_ends.items():
        x = spine_x[net]
        low, high = min(ys) - 0.3, max(ys) + 0.3
        if net in SUPPLIES:
            low = strap_bottom
        if net in SIGNALS:
            high = top
            box(MET3_PIN, x - SPINE_WIDTH / 2, top - 0.6, x + SPINE_WIDTH / 2, top)
            label(MET3_PIN, net, x, top - 0.3)
        box(MET3, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
        label(MET3, net, x, max(ys))

    # supply straps along the bottom edge, each joined to its column
    for index, net in enumerate(SUPPLIES):
        y = strap_bottom + index * 1.6
        box(MET4, left, y, right, y + 1.0)
        box(MET4_PIN, left, y, right, y + 1.0)
        label(MET4_PIN, net, left + 0.5, y + 0.5)
        x = spine_x[net]
        for offset in (0.2, 0.6):
            box(VIA3, x - 0.1, y + offset, x + 0.1, y + offset + 0.2)

    # thick-oxide marker over every transistor
    box(HVI, x0 - 0.93, min(g.bounds[1] for g in groups) - 0.6,
        max(g.bounds[2] for g in groups) + 0.6, max(g.bounds[3] for g in groups) + 0.6)

    # block fill over the matched parts
    fill_block(*divider_ring)
    for group in (mirror, pair):
        fill_block(*group.bounds)

    extent = drawing.cell.bounding_box()
    box(BOUNDARY, *extent[0], *extent[1])


build()
library = gdstk.Library("kahlift_sense")
library.add(drawing.cell)
library.write_gds(sys.argv[1])
print(f"wrote {sys.argv[1]}")
