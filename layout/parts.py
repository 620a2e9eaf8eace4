"""Kahlift layout parts shared by the block scripts

The few helpers that every block script uses: the kit's layers, a drawing that
snaps to the 5 nm grid, a contact row, a via stack, a guard ring contacted along
its whole length, a thick-oxide transistor with its contacts, a MIM plate and a
port pin. Each block script places these at chosen coordinates and draws its
own wires."""

import gdstk

# Layers, from the kit's KLayout layer properties
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
LI_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_PIN = (71, 16)
VIA4 = (71, 44)
MET5 = (72, 20)
MET5_PIN = (72, 16)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
RPM = (86, 20)
BOUNDARY = (235, 4)

# Bottom-plate pins shared by the pump and the phase generator, which abut with
# BOTA above and BOTB below a common mirror axis at y = 0: pin centres and width
BOT_PIN_Y = 60.0
BOT_PIN_WIDTH = 8.0

# MIM top plate: met4 frame width, strip width and via3 step along them
MIM_FRAME = 1.5
MIM_STRIP = 1.0
MIM_VIA_STEP = 2.5

PIN_OF = {LI: LI_PIN, MET1: MET1_PIN, MET2: MET2_PIN, MET3: MET3_PIN, MET4: MET4_PIN, MET5: MET5_PIN}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """One cell that the helpers draw into."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def pin(self, layer, net, x0, y0, x1, y1):
        """A port: the metal, its pin shape over the same rectangle, and the label."""
        self.box(layer, x0, y0, x1, y1)
        self.box(PIN_OF[layer], x0, y0, x1, y1)
        self.label(PIN_OF[layer], net, (x0 + x1) / 2, (y0 + y1) / 2)

    def cut_line(self, layer, size, pitch, low, high, across, vertical=False):
        """Centre a line of square cuts between low and high, at `across` on the other axis."""
        count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
        start = snap((low + high) / 2 - ((count - 1) * pitch + size) / 2)
        for index in range(count):
            along = start + index * pitch
            if vertical:
                self.box(layer, across, along, across + size, along + size)
            else:
                self.box(layer, along, across, along + size, across + size)

    def via_stack(self, x, y, low, high):
        """Stack vias from metal `low` up to metal `high` (1 is met1) centred on x, y."""
        pads = {1: (MET1, 0.13, 0.16), 2: (MET2, 0.185, 0.185), 3: (MET3, 0.2, 0.2), 4: (MET4, 0.2, 0.2)}
        cuts = {1: (VIA1, 0.075), 2: (VIA2, 0.1), 3: (VIA3, 0.1)}
        for level in range(low, high + 1):
            layer, half_x, half_y = pads[level]
            self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)
        for level in range(low, high):
            layer, half = cuts[level]
            self.box(layer, x - half, y - half, x + half, y + half)

    def via_array(self, x0, y0, x1, y1, low, high, pitch=1.0):
        """Join metal `low` to metal `high` over a rectangle that both already cover,
        with a grid of stacked cuts at `pitch` kept 0.3 um inside its edges."""
        cuts = {1: (VIA1, 0.15), 2: (VIA2, 0.2), 3: (VIA3, 0.2)}
        for level in range(low, high):
            layer, size = cuts[level]
            columns = max(1, int((x1 - x0 - 0.6 - size) / pitch + 1e-6) + 1)
            rows = max(1, int((y1 - y0 - 0.6 - size) / pitch + 1e-6) + 1)
            left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
            bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
            for row in range(rows):
                for column in range(columns):
                    x, y = left + column * pitch, bottom + row * pitch
                    self.box(layer, x, y, x + size, y + size)

    def tap_ring(self, x0, y0, x1, y1, implant, below=(), above=()):
        """Draw a tap ring contacted along its whole length.

        The sides are met1 where no stub crosses them. Stubs cross the bottom and top sides
        at the x positions in below and above, so those sides carry met2 on met1 pads set
        between the stubs. Returns a point on the top side's met2 for the ring's tie."""
        for a, b, c, d in ((x0, y0, x1, y0 + 0.29), (x0, y1 - 0.29, x1, y1),
                           (x0, y0, x0 + 0.29, y1), (x1 - 0.29, y0, x1, y1)):
            self.box(TAP, a, b, c, d)
            across = 0.06 if c - a < 1 else 0.0
            along = 0.06 if d - b < 1 else 0.0
            self.box(LI, a + across, b + along, c - across, d - along)
            self.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        self.cut_line(LICON, 0.17, 0.5, x0 + 0.5, x1 - 0.5, y0 + 0.06)
        self.cut_line(LICON, 0.17, 0.5, x0 + 0.5, x1 - 0.5, y1 - 0.23)
        self.cut_line(LICON, 0.17, 0.5, y0 + 0.5, y1 - 0.5, x0 + 0.06, vertical=True)
        self.cut_line(LICON, 0.17, 0.5, y0 + 0.5, y1 - 0.5, x1 - 0.23, vertical=True)

        # left and right sides on met1
        for x in (x0, x1 - 0.29):
            self.cut_line(MCON, 0.17, 0.36, y0 + 0.1, y1 - 0.1, x + 0.06, vertical=True)
            self.box(MET1, x + 0.015, y0, x + 0.275, y1)

        # bottom and top sides on met2, through pads between the stubs
        for y, stubs in ((y0, below), (y1 - 0.29, above)):
            x = x0 + 1.0
            while x < x1 - 1.0:
                if all(abs(x - stub) >= 0.5 for stub in stubs):
                    self.box(MCON, x - 0.085, y + 0.06, x + 0.085, y + 0.23)
                    self.box(MET1, x - 0.16, y, x + 0.16, y + 0.29)
                    self.box(VIA1, x - 0.075, y + 0.07, x + 0.075, y + 0.22)
                x += 1.0
            self.box(MET2, x0 + 0.5, y, x1 - 0.5, y + 0.29)
        return (x0 + 0.145, y1 - 0.145)

    def ring(self, x0, y0, x1, y1, implant):
        """Draw a tap ring with met1 on all four sides, contacted along its whole length,
        for a block whose wires cross it on higher metal only."""
        sides = ((x0, y0, x1, y0 + 0.29, False), (x0, y1 - 0.29, x1, y1, False),
                 (x0, y0, x0 + 0.29, y1, True), (x1 - 0.29, y0, x1, y1, True))
        for a, b, c, d, vertical in sides:
            self.box(TAP, a, b, c, d)
            self.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
            if vertical:
                self.box(LI, a + 0.06, b, c - 0.06, d)
                self.box(MET1, a + 0.015, b, c - 0.015, d)
                self.cut_line(LICON, 0.17, 0.5, b + 0.5, d - 0.5, a + 0.06, vertical=True)
                self.cut_line(MCON, 0.17, 0.36, b + 0.5, d - 0.5, a + 0.06, vertical=True)
            else:
                self.box(LI, a, b + 0.06, c, d - 0.06)
                self.box(MET1, a, b + 0.015, c, d - 0.015)
                self.cut_line(LICON, 0.17, 0.5, a + 0.5, c - 0.5, b + 0.06)
                self.cut_line(MCON, 0.17, 0.36, a + 0.5, c - 0.5, b + 0.06)

    def mim(self, x0, y0, w, l, pitch=10.0):
        """A cap_mim_m3_1 plate of w by l with its lower left corner at x0, y0.

        The bottom plate (met3) encloses the capm by 0.2 um. The top plate's met4 is a
        frame 0.2 um inside the capm with strips across it at `pitch`, each on a line of
        via3. The block script joins the met3 border to the bottom net and the frame to
        the top net. Returns the met3 rectangle."""
        self.box(CAPM, x0, y0, x0 + w, y0 + l)

        # Keep the met4 a frame and strips, not a sheet. Magic does not let the capm
        # shield met4 from met3, so every um^2 of met4 over the plate adds 84 aF of
        # overlap that is not in silicon.
        inner = (x0 + 0.2 + MIM_FRAME, y0 + 0.2 + MIM_FRAME, x0 + w - 0.2 - MIM_FRAME, y0 + l - 0.2 - MIM_FRAME)
        outer = (x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
        self.box(MET4, outer[0], outer[1], outer[2], inner[1])
        self.box(MET4, outer[0], inner[3], outer[2], outer[3])
        self.box(MET4, outer[0], inner[1], inner[0], inner[3])
        self.box(MET4, inner[2], inner[1], outer[2], inner[3])
        middle = MIM_FRAME / 2
        for y in (outer[1] + middle, outer[3] - middle):
            self.cut_line(VIA3, 0.2, MIM_VIA_STEP, outer[0] + 0.5, outer[2] - 0.5, y - 0.1)
        for x in (outer[0] + middle, outer[2] - middle):
            self.cut_line(VIA3, 0.2, MIM_VIA_STEP, inner[1], inner[3], x - 0.1, vertical=True)
        count = max(0, int((inner[2] - inner[0]) / pitch + 1e-6) - 1)
        step = (inner[2] - inner[0]) / (count + 1)
        for index in range(1, count + 1):
            x = inner[0] + index * step
            self.box(MET4, x - MIM_STRIP / 2, inner[1], x + MIM_STRIP / 2, inner[3])
            self.cut_line(VIA3, 0.2, MIM_VIA_STEP, inner[1] + 0.5, inner[3] - 0.5, x - 0.1, vertical=True)

        bottom = (x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
        self.box(MET3, *bottom)
        return bottom

    def boundary(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box(BOUNDARY, x0, y0, x1, y1)
        return x0, y0, x1, y1

    def write(self, path, library_name):
        library = gdstk.Library(library_name)
        library.add(self.cell)
        library.write_gds(path)
        print(f"wrote {path}")


class Device:
    """A g5v0d10v5 transistor on its own diffusion, with the gate contact on the near side.

    With tie set, a met1 jumper joins the gate contact to the right terminal, and only
    one of them gets a stub: tie="drain" keeps the gate's, tie="gate" keeps the terminal's."""

    def __init__(self, left, gate, right, w, l, gate_shift=0.0, tie=None):
        self.left, self.gate, self.right = left, gate, right
        self.w, self.l = w, l
        self.gate_shift = gate_shift
        self.tie = tie
        if tie and gate != right:
            raise SystemExit(f"cannot tie gate {gate} to terminal {right}")
        self.width = l + 0.58
        self.x = 0.0

    def gate_x(self):
        return self.x + 0.29 + self.l / 2 + self.gate_shift

    def draw(self, drawing, base, flipped):
        """Draw with the diffusion edge next to the gate contact at y = base.

        Returns the pins as (x, anchor y, net, +1 for a stub going up or -1 for down)."""
        sign = -1 if flipped else 1
        x, w, l = self.x, self.w, self.l

        def local(layer, x0, y0, x1, y1):
            drawing.box(layer, x + x0, base + sign * y0, x + x1, base + sign * y1)

        # diffusion and gate, with 0.29 um source and drain as in the schematic's ad and as
        local(DIFF, 0, 0, l + 0.58, w)
        local(POLY, 0.29, -0.485, 0.29 + l, w + 0.2)

        # gate contact
        li_left, li_right = 0.44, l + 0.14
        count = max(1, int((li_right - li_left - 0.33) / 0.34 + 1e-6) + 1)
        start = (li_left + li_right) / 2 - ((count - 1) * 0.34 + 0.17) / 2
        for index in range(count):
            left = start + index * 0.34
            local(LICON, left, -0.405, left + 0.17, -0.235)
        local(LI, li_left, -0.485, li_right, -0.155)
        local(NPC, start - 0.1, -0.505, start + (count - 1) * 0.34 + 0.27, -0.135)
        centre = self.gate_x() - x
        local(MCON, centre - 0.085, -0.405, centre + 0.085, -0.235)
        local(MET1, centre - 0.13, -0.465, centre + 0.13, -0.175)
        pins = [] if self.tie == "gate" else [(x + centre, base - sign * 0.32, self.gate, -sign)]

        # source and drain contacts
        count = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
        first = w / 2 - ((count - 1) * 0.34 + 0.17) / 2
        last = first + (count - 1) * 0.34 + 0.17
        mcon_count = max(1, int((last - first - 0.01) / 0.36 + 1e-6) + 1)
        mcon_first = (first + last) / 2 - ((mcon_count - 1) * 0.36 + 0.17) / 2
        mcon_last = mcon_first + (mcon_count - 1) * 0.36 + 0.17
        for offset, net in ((0.0, self.left), (l + 0.29, self.right)):
            for index in range(count):
                bottom = first + index * 0.34
                local(LICON, offset + 0.06, bottom, offset + 0.23, bottom + 0.17)
            local(LI, offset + 0.06, first - 0.08, offset + 0.23, last + 0.08)
            for index in range(mcon_count):
                bottom = mcon_first + index * 0.36
                local(MCON, offset + 0.06, bottom, offset + 0.23, bottom + 0.17)
            local(MET1, offset + 0.015, mcon_first - 0.06, offset + 0.275, mcon_last + 0.06)
            if offset == 0.0 or self.tie != "drain":
                pins.append((x + offset + 0.145, base + sign * (mcon_last - 0.1), net, sign))

        # jumper from the right terminal down the diffusion edge to the gate contact
        if self.tie:
            local(MET1, l + 0.305, -0.465, l + 0.565, mcon_first)
            local(MET1, centre - 0.13, -0.465, l + 0.565, -0.175)
        return pins
