"""Draws csa_core (M1, Cf and Mf of the charge amplifier) with klayout.db.

usage: python3 layout/csa_core.py OUT.gds [--png OUT.png]
"""

import sys

import klayout.db as db

# layers of the kit
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# sizes in nm
M1_FINGERS = 200
M1_FINGER_W = 10000
M1_L = 180
CF_UNITS = (2, 2)
CF_UNIT = 8660
MF_W = 20000
MF_L = 5000

GATE_PITCH = 520
CONTACT = 170


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("csa_core")
        self.layers = {}

    def layer(self, pair):
        if pair not in self.layers:
            self.layers[pair] = self.layout.layer(*pair)
        return self.layers[pair]

    def box(self, pair, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(pair)).insert(db.Box(x0, y0, x1, y1))

    def label(self, pair, x, y, text):
        self.cell.shapes(self.layer(LABELS[pair])).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, pair, x0, y0, x1, y1, size, space):
        """Largest centred array of square cuts inside the box."""
        nx = max(1, (x1 - x0 + space) // (size + space))
        ny = max(1, (y1 - y0 + space) // (size + space))
        start_x = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) // 2
        start_y = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) // 2
        start_x -= start_x % 5
        start_y -= start_y % 5
        for i in range(nx):
            for j in range(ny):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(pair, x, y, x + size, y + size)

    def via_stack(self, x, y, lower, upper):
        """Via between metal levels lower and upper (1 to 4), centred on x, y, with its landing pads."""
        pads = {1: (MET1, 150, 85), 2: (MET2, 150, 85), 3: (MET3, 200, 90), 4: (MET4, 200, 65)}
        vias = {1: (VIA, 150), 2: (VIA2, 200), 3: (VIA3, 200)}
        for level in range(lower, upper):
            cut, size = vias[level]
            half = size // 2
            self.box(cut, x - half, y - half, x + half, y + half)
            for metal in (level, level + 1):
                pair, _, enclosure = pads[metal]
                grow = half + enclosure
                grow = max(grow, 260 if metal >= 3 else 70)
                self.box(pair, x - grow, y - grow, x + grow, y + grow)

    def write(self, path):
        self.layout.write(path)


def tap_ring(lay, x0, y0, x1, y1, implant, width=340):
    """Tap ring of licon, li and met1 inside the box; returns nothing, draws the four sides."""
    sides = (
        (x0, y0, x1, y0 + width, 0),
        (x0, y1 - width, x1, y1, 0),
        (x0, y0, x0 + width, y1, width),
        (x1 - width, y0, x1, y1, width),
    )
    for sx0, sy0, sx1, sy1, corner in sides:
        lay.box(TAP, sx0, sy0, sx1, sy1)
        lay.box(implant, sx0 - 125, sy0 - 125, sx1 + 125, sy1 + 125)
        lay.box(LI, sx0, sy0, sx1, sy1)
        lay.box(MET1, sx0 + 20, sy0 + 20, sx1 - 20, sy1 - 20)

        # the vertical sides leave the corners to the horizontal ones, so cuts never overlap
        cy0, cy1 = sy0 + corner, sy1 - corner
        lay.cuts(LICON, sx0 + 85, cy0 + 85, sx1 - 85, cy1 - 85, CONTACT, CONTACT)
        lay.cuts(MCON, sx0 + 85, cy0 + 85, sx1 - 85, cy1 - 85, CONTACT, 190)


def gate_centre(diff_x0, k):
    return diff_x0 + k * GATE_PITCH + GATE_PITCH - M1_L // 2


def draw_m1(lay, x0, y0):
    """M1 as interleaved fingers with a dummy at each end; returns its bounding box and port points."""
    gates = M1_FINGERS + 2
    width = M1_FINGER_W
    diff_x0 = x0
    diff_x1 = x0 + (gates + 1) * GATE_PITCH - M1_L
    lay.box(DIFF, diff_x0, y0, diff_x1, y0 + width)
    lay.box(PSDM, diff_x0 - 125, y0 - 125, diff_x1 + 125, y0 + width + 125)

    pad_y0 = y0 + width + 350
    pad_y1 = pad_y0 + 330
    strip_x = []
    for k in range(gates + 1):
        left = diff_x0 + k * GATE_PITCH
        right = left + GATE_PITCH - M1_L
        centre = (left + right) // 2
        strip_x.append(centre)

        # source and drain strip
        lay.cuts(LICON, centre - 85, y0 + 100, centre + 85, y0 + width - 100, CONTACT, CONTACT)
        lay.box(LI, centre - 85, y0 + 20, centre + 85, y0 + width - 20)
        lay.cuts(MCON, centre - 85, y0 + 140, centre + 85, y0 + width - 140, CONTACT, 190)
        top = pad_y1 if k == 0 or k == gates else y0 + width - 40
        lay.box(MET1, centre - 130, y0 + 40, centre + 130, top)

        if k == gates:
            break

        # gate finger with its contact pad
        gx0 = right
        gx1 = right + M1_L
        gc = (gx0 + gx1) // 2
        lay.box(POLY, gx0, y0 - 130, gx1, pad_y0)
        lay.box(POLY, gc - 135, pad_y0, gc + 135, pad_y1)
        lay.box(LICON, gc - 85, pad_y0 + 80, gc + 85, pad_y0 + 250)
        lay.box(LI, gc - 85, pad_y0, gc + 85, pad_y1)
        lay.box(MCON, gc - 85, pad_y0 + 80, gc + 85, pad_y0 + 250)
        if k == 0 or k == gates - 1:
            # dummy gate tied to the outer source strip, so the dummy is off
            outer = strip_x[0] if k == 0 else right + M1_L + (GATE_PITCH - M1_L) // 2
            lay.box(MET1, min(outer, gc) - 130, pad_y0, max(outer, gc) + 130, pad_y1)

    lay.box(NPC, diff_x0, pad_y0 - 100, diff_x1, pad_y1 + 100)
    gate_x0 = gate_centre(diff_x0, 1) - 130
    gate_x1 = gate_centre(diff_x0, gates - 2) + 130
    lay.box(MET1, gate_x0, pad_y0, gate_x1, pad_y1 + 400)

    # source and drain buses on met2
    mid = y0 + width // 2
    source_bus = (y0 + 300, mid - 300)
    drain_bus = (mid + 300, y0 + width - 300)
    lay.box(MET2, diff_x0 - 600, source_bus[0], diff_x1 + 600, source_bus[1])
    lay.box(MET2, diff_x0, drain_bus[0], diff_x1, drain_bus[1])
    for k, centre in enumerate(strip_x):
        outer = k == 0 or k == gates
        bus = source_bus if outer or k % 2 == 1 else drain_bus
        for y in range(bus[0] + 300, bus[1] - 200, 600):
            lay.box(VIA, centre - 75, y, centre + 75, y + 150)

    box = (diff_x0, y0 - 130, diff_x1, pad_y1 + 400)
    ports = {
        "in": ((gate_x0 + gate_x1) // 2, pad_y1 + 200, MET1),
        "fold": ((diff_x0 + diff_x1) // 2, (drain_bus[0] + drain_bus[1]) // 2, MET2),
        "vdd_bus": (diff_x0 - 600, source_bus[0], source_bus[1]),
    }
    return box, ports


def draw_cf(lay, x0, y0):
    """Cf as MIM units on one met3 plate, ringed by dummy units whose plates are both on csa_out.

    Returns the plate's box and the end of the fb strip, which leaves the array on met4 through
    the gap between the two active rows.
    """
    columns = CF_UNITS[0] + 2
    rows = CF_UNITS[1] + 2
    space = 1200
    margin = 1500
    pitch = CF_UNIT + space
    plate_x1 = x0 + 2 * margin + columns * pitch - space
    plate_y1 = y0 + 2 * margin + rows * pitch - space
    lay.box(MET3, x0, y0, plate_x1, plate_y1)
    lay.label(MET3, x0 + 300, y0 + 300, "csa_out")

    active = []
    for i in range(columns):
        for j in range(rows):
            ux = x0 + margin + i * pitch
            uy = y0 + margin + j * pitch
            lay.box(CAPM, ux, uy, ux + CF_UNIT, uy + CF_UNIT)
            lay.cuts(VIA3, ux + 400, uy + 400, ux + CF_UNIT - 400, uy + CF_UNIT - 400, 200, 1000)
            if 0 < i < columns - 1 and 0 < j < rows - 1:
                active.append((ux, uy))
                continue

            # dummy: its top plate is tied to the plate beside it
            lay.box(MET4, ux + 200, uy + 200, ux + CF_UNIT - 200, uy + CF_UNIT - 200)
            mid_x = ux + CF_UNIT // 2
            mid_y = uy + CF_UNIT // 2
            if i == 0:
                tab = (ux - 900, mid_y - 1000, ux + 200, mid_y + 1000)
                via = (ux - 700, mid_y - 100)
            elif i == columns - 1:
                tab = (ux + CF_UNIT - 200, mid_y - 1000, ux + CF_UNIT + 900, mid_y + 1000)
                via = (ux + CF_UNIT + 500, mid_y - 100)
            elif j == 0:
                tab = (mid_x - 1000, uy - 900, mid_x + 1000, uy + 200)
                via = (mid_x - 100, uy - 700)
            else:
                tab = (mid_x - 1000, uy + CF_UNIT - 200, mid_x + 1000, uy + CF_UNIT + 900)
                via = (mid_x - 100, uy + CF_UNIT + 500)
            lay.box(MET4, *tab)
            lay.box(VIA3, via[0], via[1], via[0] + 200, via[1] + 200)

    # active tops joined on met4 into fb
    fb_x0 = min(p[0] for p in active) + 200
    fb_y0 = min(p[1] for p in active) + 200
    fb_x1 = max(p[0] for p in active) + CF_UNIT - 200
    fb_y1 = max(p[1] for p in active) + CF_UNIT - 200
    # narrow strips between the tops, since met4 over the plate adds to cf
    for ux, uy in active:
        lay.box(MET4, ux + 200, uy + 200, ux + CF_UNIT - 200, uy + CF_UNIT - 200)
    mid_x = (fb_x0 + fb_x1) // 2
    mid_y = (fb_y0 + fb_y1) // 2
    for row_y in sorted({uy + CF_UNIT // 2 for _, uy in active}):
        lay.box(MET4, fb_x0, row_y - 200, fb_x1, row_y + 200)
    lay.box(MET4, mid_x - 200, fb_y0 + CF_UNIT // 2, mid_x + 200, fb_y1 - CF_UNIT // 2)
    gap_y = y0 + margin + (rows // 2) * pitch - space // 2
    lay.box(MET4, mid_x - 200, gap_y - 200, plate_x1 + 2000, gap_y + 200)
    lay.label(MET4, mid_x, mid_y, "fb")
    return (x0, y0, plate_x1, plate_y1), (plate_x1 + 2000, gap_y)


def draw_mf(lay, x0, y0):
    """Mf, an lvt pfet in its own well, with an n-tap ring on csa_ls."""
    ring = 340
    gap = 600
    well_x0, well_y0 = x0, y0
    inner_x0 = well_x0 + 180 + ring + gap
    inner_y0 = well_y0 + 180 + ring + gap
    sd = 600
    diff_x1 = inner_x0 + sd + MF_L + sd
    diff_y1 = inner_y0 + MF_W
    lay.box(DIFF, inner_x0, inner_y0, diff_x1, diff_y1)
    lay.box(PSDM, inner_x0 - 125, inner_y0 - 125, diff_x1 + 125, diff_y1 + 125)
    gx0 = inner_x0 + sd
    gx1 = gx0 + MF_L
    lay.box(POLY, gx0, inner_y0 - 130, gx1, diff_y1 + 900)
    lay.box(LVTN, gx0 - 400, inner_y0 - 400, gx1 + 400, diff_y1 + 400)

    # gate contact above the diffusion
    pad_y0 = diff_y1 + 400
    lay.box(NPC, gx0, pad_y0 - 100, gx1, pad_y0 + 430)
    lay.cuts(LICON, gx0 + 100, pad_y0 + 80, gx1 - 100, pad_y0 + 250, CONTACT, CONTACT)
    lay.box(LI, gx0 + 50, pad_y0, gx1 - 50, pad_y0 + 330)
    lay.cuts(MCON, gx0 + 100, pad_y0 + 80, gx1 - 100, pad_y0 + 250, CONTACT, 190)
    lay.box(MET1, gx0 + 50, pad_y0 + 20, gx1 - 50, pad_y0 + 310)
    gate = ((gx0 + gx1) // 2, pad_y0 + 165)

    # source and drain
    terminals = {}
    for name, sx0 in (("source", inner_x0), ("drain", gx1)):
        sx1 = sx0 + sd
        lay.cuts(LICON, sx0 + 200, inner_y0 + 100, sx1 - 200, diff_y1 - 100, CONTACT, CONTACT)
        lay.box(LI, sx0 + 200, inner_y0 + 20, sx1 - 200, diff_y1 - 20)
        lay.cuts(MCON, sx0 + 200, inner_y0 + 140, sx1 - 200, diff_y1 - 140, CONTACT, 190)
        lay.box(MET1, sx0 + 170, inner_y0 + 40, sx1 - 170, diff_y1 - 40)
        terminals[name] = ((sx0 + sx1) // 2, (inner_y0 + diff_y1) // 2)

    ring_x0 = well_x0 + 180
    ring_y0 = well_y0 + 180
    ring_x1 = diff_x1 + gap + ring
    ring_y1 = pad_y0 + 330 + gap + ring
    tap_ring(lay, ring_x0, ring_y0, ring_x1, ring_y1, NSDM)
    well_x1 = ring_x1 + 180
    well_y1 = ring_y1 + 180
    lay.box(NWELL, well_x0, well_y0, well_x1, well_y1)

    # source to the ring on met1
    sx, sy = terminals["source"]
    lay.box(MET1, ring_x0, sy - 150, sx + 130, sy + 150)
    return (well_x0, well_y0, well_x1, well_y1), gate, terminals


def draw():
    lay = Layout()

    # m1 in its well with the n-tap guard ring on vdd
    ring = 340
    gap = 700
    m1_x0 = 180 + ring + gap + 600
    m1_y0 = 180 + ring + gap
    m1_box, m1_ports = draw_m1(lay, m1_x0, m1_y0)
    ring_x0, ring_y0 = 180, 180
    ring_x1 = m1_box[2] + gap + 600 + ring
    ring_y1 = m1_box[3] + gap + ring
    tap_ring(lay, ring_x0, ring_y0, ring_x1, ring_y1, NSDM)
    lay.box(NWELL, 0, 0, ring_x1 + 180, ring_y1 + 180)

    # source bus into the ring on both sides
    _, bus_y0, bus_y1 = m1_ports["vdd_bus"]
    for x in (ring_x0 + 170, ring_x1 - 170):
        for y in range(bus_y0 + 300, bus_y1 - 300, 600):
            lay.box(VIA, x - 75, y, x + 75, y + 150)
    lay.box(MET2, ring_x0, bus_y0, ring_x1, bus_y1)
    lay.label(MET2, ring_x0 + 170, (bus_y0 + bus_y1) // 2, "vdd")
    x, y, pair = m1_ports["fold"]
    lay.label(pair, x, y, "fold")
    x, y, pair = m1_ports["in"]
    lay.label(pair, x, y, "in")

    # cf above m1, mf beside it on the fb side
    cf_x0 = 180
    cf_y0 = ring_y1 + 180 + 2000
    cf_box, fb_end = draw_cf(lay, cf_x0, cf_y0)
    mf_box, gate, terminals = draw_mf(lay, fb_end[0] + 1000, cf_y0)
    lay.label(MET1, gate[0], gate[1], "vgf")
    sx, sy = terminals["source"]
    lay.label(MET1, sx, sy, "csa_ls")

    # mf drain to fb on met4
    dx, dy = terminals["drain"]
    lay.via_stack(dx, dy, 1, 4)
    lay.box(MET4, dx - 200, min(dy, fb_end[1]) - 200, dx + 200, max(dy, fb_end[1]) + 200)
    lay.box(MET4, fb_end[0] - 200, fb_end[1] - 200, dx + 200, fb_end[1] + 200)

    # substrate ring on vss around everything
    outer_x1 = max(mf_box[2], cf_box[2], ring_x1 + 180) + 1500
    outer_y1 = max(mf_box[3], cf_box[3]) + 1500
    tap_ring(lay, -1500, -1500, outer_x1, outer_y1, PSDM)
    lay.label(MET1, -1330, (outer_y1 - 1500) // 2, "vss")
    return lay


def save_png(gds, png):
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 1200, 900)


def main(argv):
    if len(argv) not in (1, 3) or argv[0].startswith("-") or (len(argv) == 3 and argv[1] != "--png"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    draw().write(argv[0])
    if len(argv) == 3:
        save_png(argv[0], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
