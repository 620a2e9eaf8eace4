"""Kahlift bottom-plate phase generator layout

Driver A, its half of the non-overlap core and one clock inverter form the upper half
(y > 0). The lower half is the same drawing mirrored about y = 0 with the net names
swapped, so the two drivers, their gate wiring and the two phases are exact mirrors.

Each half holds, from the axis outward:
  C  the core band: one clock inverter (IB2 above, IB1 below), the NAND-like stack
     and the delay pair, gates facing away from the axis
  D  the pre-driver band: the pull-down and pull-up NANDs and tapers
  O  the output band: 8 PMOS and 3 NMOS of w = 20 under the BOT strap
and the supply straps along the north (south) edge. Between the bands run met2 track
channels, reached by met1 stubs; met3 jumpers join a net's tracks across a band.

The NAND stacks and the delay pairs stand at the boundary between the PMOS and NMOS
groups, which the core and pre-driver bands share: with the L = 2 um delay pair, each
fF on its nodes adds about 0.05 ns of dead time (about 0.012 ns on the phases).
Nets that cross the axis run on met3 spines: the phases and the delayed phases at
that boundary, the clocks just west of the core band. A half's track for such a net
runs over both spines of its pair, so that its mirror serves the swapped net, and the
top cell sets the via at the spine of the net that the track carries in each half.

Supplies: VSS runs on met4 along the north, west and south edges, VIN on met4 just
inside it (north, west, south). Each output stage reaches its straps through met2 on
every source and drain and wide met3; the BOT strap runs on met3 straight east to its
pin. CKH, ENAH and ENBH are met2 pins on the west edge."""

import os
import sys

import gdstk

# Layers and helpers shared with the other blocks
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import (BOT_PIN_WIDTH, BOT_PIN_Y, BOUNDARY, HVI, HVNTM, MET1, MET2, MET3,  # noqa: E402
                   MET4, NSDM, NWELL, PSDM, VIA1, VIA2, VIA3, Device)

# Routing
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
STUB = 0.26
JUMPER_WIDTH = 0.4
AXIS_GAP = 0.5          # from the axis to each half's first channel
RING_GAP = 1.5          # between neighbouring guard rings in a band
WIDE = {"VIN": 0.6, "VSS": 0.6}   # supply tracks

# Supply straps: VSS outer, VIN inner, as (inner edge, outer edge) from the west edge
# and from the axis
VSS_WEST = (0.0, 3.0)
VIN_WEST = (3.6, 6.6)
STRAP_SPACE = 0.6
VIN_STRAP_WIDTH = 6.0
VSS_STRAP_WIDTH = 5.0

# Spines of the nets that cross the axis. The clock's stand just west of the core band;
# the phases' and the delayed phases' stand at the P/N boundary that the core and
# pre-driver bands share, beside the delay pairs and the NAND stacks that they load.
# Each of a half's own names may land on a pair of spines (upper half first, lower
# half second).
SPINES = ("CKH", "CKB", "CK", "PH1", "PH2", "FB1", "FB2")
SPINE_PITCH = 0.8

# The phase spines read the same from either end with 1 and 2 swapped, so that FB1 and
# FB2 (and PH1 and PH2) have like neighbours, and stand apart to keep their coupling low
PHASE_SPINES = ("PH1", "FB1", "FB2", "PH2")
PHASE_SPINE_PITCH = 1.6
SPINE_X = {}
CROSSING = {
    "IBIN": ("CKB", "CKH"),    # the clock inverter's input: IB2 above, IB1 below
    "IBOUT": ("CK", "CKB"),    # its output
    "CKIN": ("CK", "CKB"),     # the clock into the NAND stack
    "PHO": ("PH1", "PH2"),     # this half's phase
    "PHX": ("PH2", "PH1"),     # the other half's phase
    "FBO": ("FB1", "FB2"),     # this half's delayed phase
    "FBX": ("FB2", "FB1"),     # the other half's delayed phase
}
BANDS_X0 = 7.6

# Output band: its diffusion is centred on the BOT pin
OUT_W = 20.0
OUT_BASE = BOT_PIN_Y - OUT_W / 2

# Names of the lower half
MIRROR = {
    "ENAH": "ENBH", "BOTA": "BOTB", "NA": "NB", "PA": "PB", "DNA1": "DNB1", "DNA2": "DNB2",
    "DNA3": "DNB3", "UPA1": "UPB1", "UPA2": "UPB2", "GDAM": "GDBM", "GUAM": "GUBM",
    "NO1M": "NO2M", "FB1X": "FB2X",
}


def spine_x(net):
    return SPINE_X[net]


class Channel:
    """Horizontal met2 tracks between two bands, reached by met1 stubs from below and above.

    Pins are (x, anchor, net, side), side +1 for a pin below whose stub rises. Vias are
    (x, net) points where a met3 jumper or spine lands; reach (x, net) only runs the track
    there. Tracks are packed bottom up: nets whose stubs all rise first, then nets with
    stubs both ways, then those whose stubs all fall, so that facing stubs meet only
    where one net's track lies above the other's."""

    def __init__(self, name, labelled=True, rank=None):
        self.name = name
        self.rank = rank or {}
        self.labelled = labelled
        self.pins, self.vias, self.reach = [], [], []
        self.tracks = None

    def spans(self):
        spans = {}
        for x, net in [(p[0], p[2]) for p in self.pins] + self.vias + self.reach:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        return spans

    def assign(self):
        spans = self.spans()
        sides = {net: set() for net in spans}
        for _, _, net, side in self.pins:
            sides[net].add(side)

        def category(net):
            if sides[net] == {1}:
                return 0
            if sides[net] == {-1}:
                return 2
            return 1

        self.tracks = []
        for net in sorted(spans, key=lambda n: (category(n), self.rank.get(n, 0), spans[n][0], n)):
            low, high = spans[net]
            for cat, nets in self.tracks:
                if cat == category(net) and all(WIDE.get(n, TRACK_WIDTH) == WIDE.get(net, TRACK_WIDTH) and
                                                (low - spans[n][1] >= 0.6 or spans[n][0] - high >= 0.6) for n in nets):
                    nets.append(net)
                    break
            else:
                self.tracks.append((category(net), [net]))
        self.offsets = {}
        y = 0.25
        for _, nets in self.tracks:
            width = WIDE.get(nets[0], TRACK_WIDTH)
            for net in nets:
                self.offsets[net] = y + width / 2
            y += width + TRACK_SPACE
        self.height = y - TRACK_SPACE + 0.25

    def place(self, bottom):
        self.bottom = bottom
        self.y = {net: bottom + offset for net, offset in self.offsets.items()}

    def draw(self, d):
        spans = self.spans()
        for net, (low, high) in spans.items():
            y, half = self.y[net], WIDE.get(net, TRACK_WIDTH) / 2
            d.box(MET2, low - 0.2, y - half, high + 0.2, y + half)
            if self.labelled and net not in CROSSING:
                d.label(MET2, net, (low + high) / 2, y)
        for x, anchor, net, _ in self.pins:
            y = self.y[net]
            d.box(MET1, x - STUB / 2, anchor, x + STUB / 2, y)
            d.via_stack(x, y, 1, 2)
        for x, net in self.vias:
            d.via_stack(x, self.y[net], 2, 3)

        # join one net's pads that stand closer than their spacing
        for net in spans:
            y = self.y[net]
            # a crossing net's spine via comes from the top cell at one of its reach points
            pads = sorted([(p[0], 1) for p in self.pins if p[2] == net] +
                          [(x, 2) for x, n in self.vias + self.reach if n == net])
            for (xa, ka), (xb, kb) in zip(pads, pads[1:]):
                if xb - xa < 0.7:
                    d.box(MET2, xa - 0.185, y - 0.185, xb + 0.185, y + 0.185)
                if ka == kb == 1 and xb - xa < 0.5:
                    d.box(MET1, xa - 0.13, y - 0.16, xb + 0.13, y + 0.16)

        # refuse facing stubs that would touch
        for x, anchor, net, side in self.pins:
            for other_x, other_anchor, other_net, other_side in self.pins:
                if side == 1 and other_side == -1 and net != other_net and abs(x - other_x) < STUB + 0.14:
                    if self.y[other_net] - self.y[net] < 0.46:
                        raise SystemExit(f"{self.name}: stubs of {net} and {other_net} meet at x = {x:.3f}")


class Group:
    """One row of devices inside one guard ring."""

    def __init__(self, devices, kind, ring_net, x0, sd_pins=True):
        self.devices, self.kind, self.ring_net, self.x0 = devices, kind, ring_net, x0
        self.sd_pins = sd_pins
        x = x0 + 0.67
        for device in devices:
            device.x = x
            x += device.width + 0.6
        self.right = x - 0.6 + 0.67
        self.tallest = max(device.w for device in devices)

    def draw(self, d, ring_bottom, tallest, flipped, below, above):
        """Draw the row from its ring's bottom edge; stubs go to the channels below and above."""
        y = ring_bottom + 0.67
        if flipped:
            base = y + 0.2 + tallest
            ring_top = base + 0.485 + 0.67
        else:
            base = y + 0.485
            ring_top = base + tallest + 0.2 + 0.67
        self.base, self.ring = base, (self.x0, ring_bottom, self.right, ring_top)
        stubs = {1: [], -1: []}
        for device in self.devices:
            for x, anchor, net, side in device.draw(d, base, flipped):
                is_gate = abs(x - device.gate_x()) < 1e-6
                if not (is_gate or self.sd_pins):
                    continue
                channel = above if side > 0 else below
                channel.pins.append((x, anchor, net, side))
                stubs[side].append(x)

        # implants over the row
        left = min(dev.x for dev in self.devices)
        right = max(dev.x + dev.width for dev in self.devices)
        sign = -1 if flipped else 1
        far = base + sign * tallest
        if self.kind == "n":
            d.box(NSDM, left - 0.125, base - sign * 0.125, right + 0.125, far + sign * 0.125)
            d.box(HVNTM, left - 0.185, base - sign * 0.185, right + 0.185, far + sign * 0.185)
        else:
            d.box(PSDM, left - 0.125, base - sign * 0.125, right + 0.125, far + sign * 0.125)

        # guard ring, tied from the corner on the side where the sources leave
        d.tap_ring(self.x0, ring_bottom, self.right, ring_top, PSDM if self.kind == "n" else NSDM,
                   stubs[-1], stubs[1])
        # Where the stubs stand too close for the ring's own pads, its top and bottom met2
        # would float: join each to the left met1 side just inside the corner
        for y in (ring_top - 0.4, ring_bottom + 0.4):
            d.box(VIA1, self.x0 + 0.07, y - 0.075, self.x0 + 0.22, y + 0.075)
            far = ring_top if y > ring_bottom + 0.4 else ring_bottom
            d.box(MET2, self.x0 + 0.015, min(y - 0.185, far), self.x0 + 0.6, max(y + 0.185, far))
        if self.sd_pins:
            if flipped:
                below.pins.append((self.x0 + 0.145, ring_bottom + 0.145, self.ring_net, -1))
            else:
                above.pins.append((self.x0 + 0.145, ring_top - 0.145, self.ring_net, 1))
        self.bounds = (self.x0 - 0.33, ring_bottom - 0.33, self.right + 0.33, ring_top + 0.33)
        if self.kind == "p":
            d.box(NWELL, *self.bounds)
        return ring_top


class Band:
    """Groups side by side on one ring height, flipped or not."""

    def __init__(self, groups, flipped):
        self.groups, self.flipped = groups, flipped
        self.tallest = max(group.tallest for group in groups)
        self.height = 0.67 * 2 + 0.485 + 0.2 + self.tallest

    def draw(self, d, ring_bottom, below, above):
        for group in self.groups:
            group.draw(d, ring_bottom, self.tallest, self.flipped, below, above)
        return ring_bottom + self.height


def half_devices():
    """The upper half's groups, with the lower half's names given by MIRROR and CROSSING.

    The NAND stacks and the delay pairs stand at the boundary between the PMOS and NMOS
    groups, the tapers run outward from them, and the output band's east end is the
    pre-driver's."""
    # pre-driver band: NANDs at the P/N boundary, tapers outward
    pre_p = Group([
        Device("PA", "UPA2", "VIN", 16, 0.5),           # UPA3P_2
        Device("VIN", "UPA2", "PA", 16, 0.5),           # UPA3P_1
        Device("UPA2", "UPA1", "VIN", 8, 0.5),          # UPA2P
        Device("NA", "DNA3", "VIN", 12.5, 0.5),         # DNA4P_2
        Device("VIN", "DNA3", "NA", 12.5, 0.5),         # DNA4P_1
        Device("DNA3", "DNA2", "VIN", 10, 0.5),         # DNA3P
        Device("DNA2", "DNA1", "VIN", 4, 0.5),          # DNA2P
        Device("VIN", "ENAH", "UPA1", 3, 0.5),          # GUAPE
        Device("UPA1", "PHX", "VIN", 3, 0.5),           # GUAPA
        Device("VIN", "ENAH", "DNA1", 3, 0.5),          # GDAPE
        Device("DNA1", "PHO", "VIN", 3, 0.5),           # GDAPA
    ], "p", "VIN", BANDS_X0)
    pre_n = Group([
        Device("DNA1", "PHO", "GDAM", 3, 0.5),          # GDANA
        Device("GDAM", "ENAH", "VSS", 3, 0.5),          # GDANE
        Device("VSS", "ENAH", "GUAM", 3, 0.5),          # GUANE
        Device("GUAM", "PHX", "UPA1", 3, 0.5),          # GUANA
        Device("VSS", "DNA1", "DNA2", 1.5, 0.5),        # DNA2N
        Device("VSS", "UPA1", "UPA2", 3, 0.5),          # UPA2N
        Device("VSS", "DNA2", "DNA3", 4, 0.5),          # DNA3N
        Device("VSS", "UPA2", "PA", 12, 0.5),           # UPA3N
        Device("VSS", "DNA3", "NA", 10, 0.5),           # DNA4N
    ], "n", "VSS", pre_p.right + RING_GAP)
    boundary = (pre_p.right + pre_n.x0) / 2

    # core band: clock inverter outermost, delay pairs at the boundary
    def core_p_devices():
        return [
            Device("VIN", "IBIN", "IBOUT", 4, 0.5),     # IB2P (IB1P below)
            Device("VIN", "CKIN", "NO1M", 6, 0.5),      # NO1PA
            Device("NO1M", "FBX", "PHO", 6, 0.5),       # NO1PL
            Device("VIN", "PHO", "FB1X", 2, 2),         # DL1AP
            Device("VIN", "FB1X", "FBO", 2, 2),         # DL1BP
        ]
    width = Group(core_p_devices(), "p", "VIN", 0.0).right
    core_p = Group(core_p_devices(), "p", "VIN", pre_p.right - width)
    core_n = Group([
        Device("FBO", "FB1X", "VSS", 1, 2),             # DL1BN
        Device("FB1X", "PHO", "VSS", 1, 2),             # DL1AN
        Device("PHO", "FBX", "VSS", 2, 0.5),            # NO1NL
        Device("PHO", "CKIN", "VSS", 2, 0.5),           # NO1NA
        Device("IBOUT", "IBIN", "VSS", 2, 0.5),         # IB2N
    ], "n", "VSS", pre_n.x0)

    # spines
    for index, net in enumerate(("CK", "CKB", "CKH")):
        SPINE_X[net] = parts.snap(core_p.x0 - 1.0 - index * SPINE_PITCH)
    for index, net in enumerate(PHASE_SPINES):
        SPINE_X[net] = parts.snap(boundary + (index - 1.5) * PHASE_SPINE_PITCH)

    # output band, its east end on the pre-driver's
    east = pre_n.right
    n_width = 0.67 * 2 + 3 * (0.5 + 0.58) + 2 * 0.6
    p_width = 0.67 * 2 + 8 * (0.5 + 0.58) + 7 * 0.6
    out_n = Group([Device("VSS", "NA", "BOTA", OUT_W, 0.5) for _ in range(3)], "n", "VSS",
                  east - n_width, sd_pins=False)
    out_p = Group([Device("VIN", "PA", "BOTA", OUT_W, 0.5) for _ in range(8)], "p", "VIN",
                  east - n_width - RING_GAP - p_width, sd_pins=False)
    return (Band([core_p, core_n], True), Band([pre_p, pre_n], False), Band([out_p, out_n], False))


class Jumper:
    """A met3 wire joining one net's tracks in two channels at x."""

    def __init__(self, net, x, low, high):
        self.net, self.x, self.low, self.high = net, x, low, high
        low.vias.append((x, net))
        high.vias.append((x, net))

    def draw(self, d):
        y0, y1 = self.low.y[self.net], self.high.y[self.net]
        d.box(MET3, self.x - JUMPER_WIDTH / 2, y0 - 0.2, self.x + JUMPER_WIDTH / 2, y1 + 0.2)


def pick_jumpers(nets, low, high, taken):
    """Place a jumper for each net near its first pin in the upper channel, clear of
    every other met3 in `taken`, a list of (x, half width) that grows."""
    jumpers = []
    for net in nets:
        xs = sorted(p[0] for p in high.pins if p[2] == net)
        x = parts.snap(xs[0] + 0.4)
        while any(abs(x - other) < JUMPER_WIDTH / 2 + half + 0.35 for other, half in taken):
            x = parts.snap(x + 0.2)
        taken.append((x, JUMPER_WIDTH / 2))
        jumpers.append(Jumper(net, x, low, high))
    return jumpers


def via_column(d, x, y0, y1, layer_low, layer_high, pitch=0.5):
    """A column of square cuts of the kit's size between layer_low and layer_high
    (VIA1, VIA2) centred on x, from y0 to y1."""
    size = {VIA1: 0.15, VIA2: 0.2, VIA3: 0.2}[layer_low]
    y = y0
    while y + size <= y1 + 1e-9:
        d.box(layer_low, x - size / 2, y, x + size / 2, y + size)
        y += pitch


def build_half():
    """Draw the upper half into its own cell; return what the top cell needs."""
    d = parts.Drawing("phase_gen_half")
    core, pre, out = half_devices()
    bottom_ch = Channel("core sources")
    gate_ch = Channel("core and pre-driver gates")
    drive_ch = Channel("pre-driver outputs", rank={"NA": 1})

    # Pass 1: the pins' x alone, in a scratch cell, to pack the tracks
    scratch = parts.Drawing("scratch")
    core.draw(scratch, 0.0, bottom_ch, gate_ch)
    pre.draw(scratch, 0.0, gate_ch, drive_ch)
    out.draw(scratch, 0.0, drive_ch, Channel("none"))
    out_p, out_n = out.groups

    # risers from the pre-driver's supply tracks to the north straps, west of the output band
    riser_x = {"VIN": out_p.x0 - 1.5, "VSS": out_p.x0 - 3.0}

    # jumpers across the bands, and where the tracks run to
    taken = [(x, 0.5) for x in riser_x.values()] + [(x, JUMPER_WIDTH / 2) for x in SPINE_X.values()]
    jumpers = pick_jumpers(["FB1X"], bottom_ch, gate_ch, taken)
    jumpers += pick_jumpers(["DNA1", "DNA2", "DNA3", "UPA1", "UPA2"], gate_ch, drive_ch, taken)
    for channel in (bottom_ch, gate_ch):
        for x, _, net, _ in list(channel.pins):
            if net in CROSSING:
                for spine in CROSSING[net]:
                    if (spine_x(spine), net) not in channel.reach:
                        channel.reach.append((spine_x(spine), net))
    strap_x = {"VSS": sum(VSS_WEST) / 2, "VIN": sum(VIN_WEST) / 2}
    for net, x in strap_x.items():
        bottom_ch.reach.append((x, net))
    gate_ch.reach.append((0.2, "ENAH"))

    for net, x in riser_x.items():
        drive_ch.reach.append((x - 0.25, net))
        drive_ch.reach.append((x + 0.25, net))

    kept = {ch: (list(ch.vias), list(ch.reach)) for ch in (bottom_ch, gate_ch, drive_ch)}
    for channel in (bottom_ch, gate_ch, drive_ch):
        channel.assign()

    # Heights: the output band's diffusion is fixed on the BOT pin; the slack goes
    # into the gate channel
    out_ring_bottom = OUT_BASE - 0.485 - 0.67
    drive_bottom = out_ring_bottom - 0.3 - drive_ch.height
    pre_top = drive_bottom - 0.3
    pre_bottom = pre_top - pre.height
    bottom_ch.place(AXIS_GAP)
    core_bottom = AXIS_GAP + bottom_ch.height + 0.3
    core_top = core_bottom + core.height
    gate_bottom = core_top + 0.3
    if pre_bottom - 0.3 - gate_bottom < gate_ch.height:
        raise SystemExit(f"the bands need {gate_ch.height - (pre_bottom - 0.3 - gate_bottom):.2f} um more height")
    gate_ch.place(gate_bottom)
    drive_ch.place(drive_bottom)
    print(f"channels: core sources {len(bottom_ch.tracks)} tracks, gates {len(gate_ch.tracks)}, "
          f"pre-driver outputs {len(drive_ch.tracks)}; {pre_bottom - 0.3 - gate_bottom - gate_ch.height:.2f} um spare")
    for channel in (bottom_ch, gate_ch, drive_ch):
        print(f"  {channel.name}: " + " | ".join(" ".join(nets) for _, nets in channel.tracks))

    # Pass 2: draw
    for channel in (bottom_ch, gate_ch, drive_ch):
        channel.pins = []
        channel.vias, channel.reach = kept[channel]
    core.draw(d, core_bottom, bottom_ch, gate_ch)
    pre.draw(d, pre_bottom, gate_ch, drive_ch)
    out.draw(d, out_ring_bottom, drive_ch, Channel("none"))
    for channel in (bottom_ch, gate_ch, drive_ch):
        channel.draw(d)
    for jumper in jumpers:
        jumper.draw(d)

    # refuse met3 jumpers that meet
    for index, a in enumerate(jumpers):
        for b in jumpers[index + 1:]:
            ya = sorted((a.low.y[a.net], a.high.y[a.net]))
            yb = sorted((b.low.y[b.net], b.high.y[b.net]))
            if abs(a.x - b.x) < JUMPER_WIDTH + 0.3 and ya[0] < yb[1] + 0.7 and yb[0] < ya[1] + 0.7:
                raise SystemExit(f"jumpers of {a.net} and {b.net} meet")

    # Supply straps along the north edge, VIN inside VSS, and down the west edge to the axis
    east = max(group.bounds[2] for band in (core, pre, out) for group in band.groups) + 0.6
    east = parts.snap(east)
    vin_strap = (OUT_BASE + 14.6, OUT_BASE + 14.6 + VIN_STRAP_WIDTH)
    vss_strap = (vin_strap[1] + STRAP_SPACE, vin_strap[1] + STRAP_SPACE + VSS_STRAP_WIDTH)
    top = vss_strap[1]
    d.box(MET4, VIN_WEST[0], vin_strap[0], east, vin_strap[1])
    d.box(MET4, VIN_WEST[0], 0.0, VIN_WEST[1], vin_strap[1])
    d.box(MET4, VSS_WEST[0], vss_strap[0], east, vss_strap[1])
    d.box(MET4, VSS_WEST[0], 0.0, VSS_WEST[1], vss_strap[1])
    d.box(parts.MET4_PIN, VIN_WEST[0], vin_strap[0], east, vin_strap[1])
    d.box(parts.MET4_PIN, VSS_WEST[0], vss_strap[0], east, vss_strap[1])
    d.label(parts.MET4_PIN, "VIN", east - 1.0, sum(vin_strap) / 2)
    d.label(parts.MET4_PIN, "VSS", east - 1.0, sum(vss_strap) / 2)

    # core supplies down to the west straps
    for net, x in strap_x.items():
        y = bottom_ch.y[net]
        d.via_stack(x, y, 2, 4)
        d.box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # pre-driver supplies up the risers
    straps = {"VIN": vin_strap, "VSS": vss_strap}
    for net, x in riser_x.items():
        y = drive_ch.y[net]
        for dx in (-0.25, 0.25):
            d.via_stack(x + dx, y, 2, 3)
        low, high = straps[net]
        d.box(MET3, x - 0.5, y - 0.3, x + 0.5, high)
        d.via_array(x - 0.5, low, x + 0.5, high, 3, 4, 0.5)

    # Output stage: met2 over every source and drain, BOTA on met3 across the drains to
    # the east edge, VIN and VSS on met3 across the sources up to their straps
    bot = (BOT_PIN_Y - BOT_PIN_WIDTH / 2, BOT_PIN_Y + BOT_PIN_WIDTH / 2)
    source_low = bot[1] + 0.6
    for group, net in ((out_p, "VIN"), (out_n, "VSS")):
        for device in group.devices:
            for offset, terminal in ((0.145, device.left), (device.l + 0.435, device.right)):
                x = device.x + offset
                lo, hi = OUT_BASE + 0.135, OUT_BASE + OUT_W - 0.135
                d.box(MET2, x - 0.2, lo, x + 0.2, hi)
                via_column(d, x, lo + 0.15, hi - 0.15, VIA1, None)
                if terminal == "BOTA":
                    via_column(d, x, bot[0] + 0.3, bot[1] - 0.3, VIA2, None)
                else:
                    via_column(d, x, source_low + 0.3, hi - 0.1, VIA2, None)
        x0, _, x1, ring_top = group.ring
        high = straps[net][1]
        d.box(MET3, x0, source_low, x1, max(high, ring_top + 0.1))
        d.via_array(x0, straps[net][0], x1, high, 3, 4, 0.5)
        # ring's top side met2 to the same met3
        x = x0 + 1.5
        while x < x1 - 1.0:
            d.box(VIA2, x - 0.1, ring_top - 0.245, x + 0.1, ring_top - 0.045)
            x += 1.0
        d.label(MET3, net, (x0 + x1) / 2, (source_low + ring_top) / 2)
    d.box(MET3, out_p.x0, bot[0], east, bot[1])
    d.pin(MET3, "BOTA", east - 1.0, bot[0], east, bot[1])
    if riser_x["VIN"] + 0.5 + 0.3 > out_p.x0:
        raise SystemExit("the VIN riser meets the output strap")

    # ENAH pin on the west edge
    y = gate_ch.y["ENAH"]
    d.pin(MET2, "ENAH", 0.0, y - TRACK_WIDTH / 2, 1.0, y + TRACK_WIDTH / 2)

    # where the top cell lands the crossing nets
    landings = []
    for channel in (bottom_ch, gate_ch):
        for net in channel.spans():
            if net in CROSSING:
                landings.append((net, channel.y[net]))
    extent = {
        "devices": (min(g.bounds[0] for b in (core, pre, out) for g in b.groups),
                    max(g.bounds[2] for b in (core, pre, out) for g in b.groups),
                    max(g.bounds[3] for b in (core, pre, out) for g in b.groups)),
        "east": east, "top": top,
    }
    return d.cell, landings, extent


def build():
    half, landings, extent = build_half()
    d = parts.Drawing("phase_gen")

    # the upper half as drawn, the lower half mirrored with its names swapped
    for polygon in half.polygons:
        d.cell.add(polygon.copy())
        d.cell.add(polygon.copy().mirror((0, 0), (1, 0)))
    for label in half.labels:
        x, y = label.origin
        d.cell.add(gdstk.Label(label.text, (x, y), layer=label.layer, texttype=label.texttype))
        d.cell.add(gdstk.Label(MIRROR.get(label.text, label.text), (x, -y), layer=label.layer,
                               texttype=label.texttype))

    # spines of the nets that cross the axis
    ends = {net: [] for net in SPINES}
    for net, y in landings:
        upper, lower = CROSSING[net]
        for spine, at in ((upper, y), (lower, -y)):
            d.via_stack(spine_x(spine), at, 2, 3)
            ends[spine].append(at)

    # CKH from the west edge on met2 along the axis to its spine
    d.pin(MET2, "CKH", 0.0, -TRACK_WIDTH / 2, 1.0, TRACK_WIDTH / 2)
    d.box(MET2, 0.0, -TRACK_WIDTH / 2, spine_x("CKH") + 0.2, TRACK_WIDTH / 2)
    d.via_stack(spine_x("CKH"), 0.0, 2, 3)
    ends["CKH"].append(0.0)
    for net, ys in ends.items():
        x = spine_x(net)
        d.box(MET3, x - JUMPER_WIDTH / 2, min(ys) - 0.2, x + JUMPER_WIDTH / 2, max(ys) + 0.2)
        d.label(MET3, net, x, (min(ys) + max(ys)) / 2)

    # thick-oxide marker over every device of both halves
    left, right, high = extent["devices"]
    d.box(HVI, left - 0.6, -high - 0.6, right + 0.6, high + 0.6)

    east, top = extent["east"], extent["top"]
    d.box(BOUNDARY, 0.0, -top, east, top)
    print(f"block {east:.2f} x {2 * top:.2f} um, {east * 2 * top:.0f} um^2")
    return d


drawing = build()
drawing.write(sys.argv[1], "kahlift_phase_gen")
