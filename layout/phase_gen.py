"""Kahlift bottom-plate phase generator layout"""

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

# Met2 tracks of the upper half's channels, from the bottom up. A net whose stubs rise
# takes a track below any net whose stubs fall to meet it.
CORE_SOURCE_TRACKS = ["VSS", "VIN", "IBOUT", ("NO1M", "PHO"), "FB1X", "FBO"]
GATE_TRACKS = ["IBIN", "CKIN", "FBX", "FB1X", "PHO", "ENAH", "UPA2", "UPA1", "DNA3", "DNA2", "DNA1", "PHX"]
DRIVE_TRACKS = ["VIN", "UPA2", "DNA3", "DNA2", "VSS", "UPA1", ("DNA1", "GDAM", "GUAM"), "PA", "NA"]

# Met3 jumpers across the core and pre-driver bands, each east of its net's first stub
# in the channel above the band by the offset given
CORE_JUMPERS = {"FB1X": 6.0}
PRE_JUMPERS = {"DNA1": 1.6, "DNA2": 3.8, "DNA3": 0.4, "UPA1": 2.2, "UPA2": 2.8}

# West straps as (left, right) edges, VSS outside VIN
VSS_WEST = (0.0, 3.0)
VIN_WEST = (3.6, 6.6)
STRAP_SPACE = 0.6
VIN_STRAP_WIDTH = 6.0
VSS_STRAP_WIDTH = 5.0

# Met3 spines of the nets that cross the axis
SPINES = ("CKH", "CKB", "CK", "PH1", "PH2", "FB1", "FB2")
SPINE_PITCH = 0.8

# The phase spines read the same from either end with 1 and 2 swapped, so that FB1 and
# FB2 (and PH1 and PH2) keep like neighbours in both halves; the wide pitch keeps their
# coupling low.
PHASE_SPINES = ("PH1", "FB1", "FB2", "PH2")
PHASE_SPINE_PITCH = 1.6
SPINE_X = {}

# Spines that each crossing net of the upper half lands on, upper half first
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

# Output band, its diffusion centred on the BOT pin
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

    The tracks are listed from the bottom. None leaves a pitch free, and a tuple puts nets
    whose spans stay apart on one track. Pins are (x, anchor, net, side), side +1 for a
    stub that rises; vias (x, net) land a jumper or spine, and reach (x, net) only runs
    the track there."""

    def __init__(self, name, tracks):
        self.name, self.tracks = name, tracks
        self.pins, self.vias, self.reach = [], [], []

        # stack the tracks
        self.offsets = {}
        y = 0.25
        for entry in tracks:
            if entry is None:
                y += TRACK_WIDTH + TRACK_SPACE
                continue
            nets = entry if isinstance(entry, tuple) else (entry,)
            widths = {WIDE.get(net, TRACK_WIDTH) for net in nets}
            if len(widths) > 1:
                raise SystemExit(f"{name}: the track {entry} mixes widths")
            width = widths.pop()
            for net in nets:
                self.offsets[net] = y + width / 2
            y += width + TRACK_SPACE
        self.height = y - TRACK_SPACE + 0.25

    def spans(self):
        spans = {}
        for x, net in [(p[0], p[2]) for p in self.pins] + self.vias + self.reach:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        return spans

    def place(self, bottom):
        self.y = {net: bottom + offset for net, offset in self.offsets.items()}

    def draw(self, d):
        spans = self.spans()

        # refuse nets without a track, and nets that share a track and meet
        for net in spans:
            if net not in self.offsets:
                raise SystemExit(f"{self.name}: {net} has no track")
        for entry in self.tracks:
            if isinstance(entry, tuple):
                drawn = sorted(spans[net] for net in entry if net in spans)
                for (_, high), (low, _) in zip(drawn, drawn[1:]):
                    if low - high < 0.6:
                        raise SystemExit(f"{self.name}: nets on the track {entry} meet at x = {low:.3f}")

        # draw the tracks, stubs and vias
        for net, (low, high) in spans.items():
            y, half = self.y[net], WIDE.get(net, TRACK_WIDTH) / 2
            d.box(MET2, low - 0.2, y - half, high + 0.2, y + half)
            if net not in CROSSING:
                d.label(MET2, net, (low + high) / 2, y)
        for x, anchor, net, _ in self.pins:
            y = self.y[net]
            d.box(MET1, x - STUB / 2, anchor, x + STUB / 2, y)
            d.via_stack(x, y, 1, 2)
        for x, net in self.vias:
            d.via_stack(x, self.y[net], 2, 3)

        # Join one net's pads that stand closer than their spacing. A crossing net's reach
        # points count as vias, since the top cell lands its spine on one of them.
        for net in spans:
            y = self.y[net]
            pads = sorted([(p[0], 1) for p in self.pins if p[2] == net] +
                          [(x, 2) for x, n in self.vias + self.reach if n == net])
            for (xa, ka), (xb, kb) in zip(pads, pads[1:]):
                if xb - xa < 0.7:
                    d.box(MET2, xa - 0.185, y - 0.185, xb + 0.185, y + 0.185)
                if ka == kb == 1 and xb - xa < 0.5:
                    d.box(MET1, xa - 0.13, y - 0.16, xb + 0.13, y + 0.16)

        # refuse facing stubs that would touch
        for x, anchor, net, side in self.pins:
            for other_x, _, other_net, other_side in self.pins:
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

        # cover the row with its implants
        left = min(dev.x for dev in self.devices)
        right = max(dev.x + dev.width for dev in self.devices)
        sign = -1 if flipped else 1
        far = base + sign * tallest
        if self.kind == "n":
            d.box(NSDM, left - 0.125, base - sign * 0.125, right + 0.125, far + sign * 0.125)
            d.box(HVNTM, left - 0.185, base - sign * 0.185, right + 0.185, far + sign * 0.185)
        else:
            d.box(PSDM, left - 0.125, base - sign * 0.125, right + 0.125, far + sign * 0.125)

        # draw the guard ring, tied from the corner where the sources leave
        d.tap_ring(self.x0, ring_bottom, self.right, ring_top, PSDM if self.kind == "n" else NSDM,
                   stubs[-1], stubs[1])

        # Join the ring's top and bottom met2 to its left met1 side inside the corner. Where
        # the stubs stand too close for the ring's own pads, that met2 would float.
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
    """Return the upper half's core, pre-driver and output bands."""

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

    # core band: clock inverter outermost, delay pairs at the P/N boundary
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

    # Put the clock spines just west of the core band, and the phase spines at the P/N
    # boundary beside the delay pairs and NAND stacks that they load. With the L = 2 um
    # delay pair, each fF on its nodes adds about 0.05 ns of dead time (about 0.012 ns
    # on the phases), so their wires stay short.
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
    """A met3 wire that joins one net's tracks in two channels, at an offset east of the
    net's first stub in the upper channel."""

    def __init__(self, net, offset, low, high):
        self.net, self.low, self.high = net, low, high
        stubs = [p[0] for p in high.pins if p[2] == net]
        if not stubs:
            raise SystemExit(f"{high.name}: {net} has no stub for its jumper")
        self.x = parts.snap(min(stubs) + offset)
        low.vias.append((self.x, net))
        high.vias.append((self.x, net))

    def draw(self, d):
        y0, y1 = self.low.y[self.net], self.high.y[self.net]
        d.box(MET3, self.x - JUMPER_WIDTH / 2, y0 - 0.2, self.x + JUMPER_WIDTH / 2, y1 + 0.2)


def via_column(d, x, y0, y1, layer, pitch=0.5):
    """A column of cuts on `layer` centred on x, from y0 to y1."""
    size = {VIA1: 0.15, VIA2: 0.2, VIA3: 0.2}[layer]
    y = y0
    while y + size <= y1 + 1e-9:
        d.box(layer, x - size / 2, y, x + size / 2, y + size)
        y += pitch


def build_half():
    """Draw the upper half into its own cell; return what the top cell needs."""
    d = parts.Drawing("phase_gen_half")
    core, pre, out = half_devices()
    out_p, out_n = out.groups
    bottom_ch = Channel("core sources", CORE_SOURCE_TRACKS)
    gate_ch = Channel("core and pre-driver gates", GATE_TRACKS)
    drive_ch = Channel("pre-driver outputs", DRIVE_TRACKS)

    # Stack the bands outward from the axis. The output diffusion is fixed on the BOT
    # pin, so the slack goes into the gate channel.
    print("placing the bands and channels")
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
    for channel in (bottom_ch, gate_ch, drive_ch):
        print(f"  {channel.name}: {len(channel.tracks)} tracks, {channel.height:.2f} um")
    print(f"  {pre_bottom - 0.3 - gate_bottom - gate_ch.height:.2f} um spare")

    # draw the bands
    print("drawing the upper half")
    core.draw(d, core_bottom, bottom_ch, gate_ch)
    pre.draw(d, pre_bottom, gate_ch, drive_ch)
    out.draw(d, out_ring_bottom, drive_ch, None)

    # set the risers west of the output band and the jumpers across the bands
    riser_x = {"VIN": out_p.x0 - 1.5, "VSS": out_p.x0 - 3.0}
    jumpers = [Jumper(net, offset, bottom_ch, gate_ch) for net, offset in CORE_JUMPERS.items()]
    jumpers += [Jumper(net, offset, gate_ch, drive_ch) for net, offset in PRE_JUMPERS.items()]

    # Run a crossing net's track over both spines of its pair. The mirrored track then
    # serves the swapped net, and the top cell sets the via on the spine that each half needs.
    for channel in (bottom_ch, gate_ch):
        for _, _, net, _ in channel.pins:
            if net in CROSSING:
                for spine in CROSSING[net]:
                    if (spine_x(spine), net) not in channel.reach:
                        channel.reach.append((spine_x(spine), net))

    # run the supply tracks to the west straps and the risers, ENAH to the west edge
    strap_x = {"VSS": sum(VSS_WEST) / 2, "VIN": sum(VIN_WEST) / 2}
    for net, x in strap_x.items():
        bottom_ch.reach.append((x, net))
    gate_ch.reach.append((0.2, "ENAH"))
    for net, x in riser_x.items():
        drive_ch.reach.append((x - 0.25, net))
        drive_ch.reach.append((x + 0.25, net))

    # draw the channels
    for channel in (bottom_ch, gate_ch, drive_ch):
        channel.draw(d)

    # refuse jumpers that crowd a riser, a spine or each other
    others = [(x, 0.5) for x in riser_x.values()] + [(x, JUMPER_WIDTH / 2) for x in SPINE_X.values()]
    for jumper in jumpers:
        if any(abs(jumper.x - x) < JUMPER_WIDTH / 2 + half + 0.35 for x, half in others):
            raise SystemExit(f"the jumper of {jumper.net} at x = {jumper.x:.3f} meets a riser or a spine")
    for index, a in enumerate(jumpers):
        for b in jumpers[index + 1:]:
            ya = sorted((a.low.y[a.net], a.high.y[a.net]))
            yb = sorted((b.low.y[b.net], b.high.y[b.net]))
            if abs(a.x - b.x) < JUMPER_WIDTH + 0.3 and ya[0] < yb[1] + 0.7 and yb[0] < ya[1] + 0.7:
                raise SystemExit(f"jumpers of {a.net} and {b.net} meet")

    # draw the jumpers
    for jumper in jumpers:
        jumper.draw(d)

    # draw the supply straps along the north edge and down the west edge to the axis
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

    # drop the core supplies to the west straps
    for net, x in strap_x.items():
        y = bottom_ch.y[net]
        d.via_stack(x, y, 2, 4)
        d.box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # raise the pre-driver supplies to the north straps
    straps = {"VIN": vin_strap, "VSS": vss_strap}
    for net, x in riser_x.items():
        y = drive_ch.y[net]
        for dx in (-0.25, 0.25):
            d.via_stack(x + dx, y, 2, 3)
        low, high = straps[net]
        d.box(MET3, x - 0.5, y - 0.3, x + 0.5, high)
        d.via_array(x - 0.5, low, x + 0.5, high, 3, 4, 0.5)

    # Wire the output stage: met2 over every source and drain, BOTA on met3 across the
    # drains to the east edge, VIN and VSS on met3 across the sources up to their straps
    bot = (BOT_PIN_Y - BOT_PIN_WIDTH / 2, BOT_PIN_Y + BOT_PIN_WIDTH / 2)
    source_low = bot[1] + 0.6
    for group, net in ((out_p, "VIN"), (out_n, "VSS")):
        for device in group.devices:
            for offset, terminal in ((0.145, device.left), (device.l + 0.435, device.right)):
                x = device.x + offset
                lo, hi = OUT_BASE + 0.135, OUT_BASE + OUT_W - 0.135
                d.box(MET2, x - 0.2, lo, x + 0.2, hi)
                via_column(d, x, lo + 0.15, hi - 0.15, VIA1)
                if terminal == "BOTA":
                    via_column(d, x, bot[0] + 0.3, bot[1] - 0.3, VIA2)
                else:
                    via_column(d, x, source_low + 0.3, hi - 0.1, VIA2)
        x0, _, x1, ring_top = group.ring
        high = straps[net][1]
        d.box(MET3, x0, source_low, x1, max(high, ring_top + 0.1))
        d.via_array(x0, straps[net][0], x1, high, 3, 4, 0.5)

        # tie the ring's top met2 to the same met3
        x = x0 + 1.5
        while x < x1 - 1.0:
            d.box(VIA2, x - 0.1, ring_top - 0.245, x + 0.1, ring_top - 0.045)
            x += 1.0
        d.label(MET3, net, (x0 + x1) / 2, (source_low + ring_top) / 2)
    d.box(MET3, out_p.x0, bot[0], east, bot[1])
    d.pin(MET3, "BOTA", east - 1.0, bot[0], east, bot[1])
    if riser_x["VIN"] + 0.5 + 0.3 > out_p.x0:
        raise SystemExit("the VIN riser meets the output strap")

    # put the ENAH pin on the west edge
    y = gate_ch.y["ENAH"]
    d.pin(MET2, "ENAH", 0.0, y - TRACK_WIDTH / 2, 1.0, y + TRACK_WIDTH / 2)

    # list where the top cell lands the crossing nets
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

    # Copy the upper half and mirror it about the axis with the names swapped, so that the
    # two drivers, their gate wiring and the two phases are exact mirrors.
    print("mirroring the lower half")
    for polygon in half.polygons:
        d.cell.add(polygon.copy())
        d.cell.add(polygon.copy().mirror((0, 0), (1, 0)))
    for label in half.labels:
        x, y = label.origin
        d.cell.add(gdstk.Label(label.text, (x, y), layer=label.layer, texttype=label.texttype))
        d.cell.add(gdstk.Label(MIRROR.get(label.text, label.text), (x, -y), layer=label.layer,
                               texttype=label.texttype))

    # land the crossing nets on their spines
    ends = {net: [] for net in SPINES}
    for net, y in landings:
        upper, lower = CROSSING[net]
        for spine, at in ((upper, y), (lower, -y)):
            d.via_stack(spine_x(spine), at, 2, 3)
            ends[spine].append(at)

    # run CKH from the west edge along the axis to its spine
    d.pin(MET2, "CKH", 0.0, -TRACK_WIDTH / 2, 1.0, TRACK_WIDTH / 2)
    d.box(MET2, 0.0, -TRACK_WIDTH / 2, spine_x("CKH") + 0.2, TRACK_WIDTH / 2)
    d.via_stack(spine_x("CKH"), 0.0, 2, 3)
    ends["CKH"].append(0.0)

    # draw the spines
    for net, ys in ends.items():
        x = spine_x(net)
        d.box(MET3, x - JUMPER_WIDTH / 2, min(ys) - 0.2, x + JUMPER_WIDTH / 2, max(ys) + 0.2)
        d.label(MET3, net, x, (min(ys) + max(ys)) / 2)

    # cover both halves' devices with thick oxide
    left, right, high = extent["devices"]
    d.box(HVI, left - 0.6, -high - 0.6, right + 0.6, high + 0.6)

    east, top = extent["east"], extent["top"]
    d.box(BOUNDARY, 0.0, -top, east, top)
    print(f"block {east:.2f} x {2 * top:.2f} um, {east * 2 * top:.0f} um^2")
    return d


drawing = build()
drawing.write(sys.argv[1], "kahlift_phase_gen")
