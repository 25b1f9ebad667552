# ============================================================================
# kit.py   the kit devices that the block layouts draw: MOS strip, tap ring,
#          via stack, MIM unit and poly resistor strip, on SKY130A layers.
#          The kit has no KLayout cells for the lvt devices or res_high_po, so
#          each block script imports these; placement, matching and wiring stay
#          in the block's own script.
# ============================================================================
import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),  "diff": (65, 20),  "tap": (65, 44),   "poly": (66, 20),
    "licon": (66, 44),  "li": (67, 20),    "mcon": (67, 44),  "met1": (68, 20),
    "via1": (68, 44),   "met2": (69, 20),  "via2": (69, 44),  "met3": (70, 20),
    "via3": (70, 44),   "met4": (71, 20),  "nsdm": (93, 44),  "psdm": (94, 20),
    "npc": (95, 20),    "lvtn": (125, 44), "rpm": (86, 20),   "polyres": (66, 13),
    "capm": (89, 44),   "text1": (68, 5),  "text2": (69, 5),  "text3": (70, 5),
    "text4": (71, 5),   "outline": (235, 4),
}

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------
GRID      = 0.005
SD_END    = 0.29     # outer source/drain, contact centred
POLY_OUT  = 0.13     # gate past diffusion
GATE_CUT  = 0.35     # diffusion top to gate contact
TAP_WIDTH = 0.41
STUB      = 0.26     # met1 stub width
RES_HEAD  = 2.16     # poly resistor head, contact slot and met1 pad

# ----------------------------------------------------------------------------
# The one cell being drawn
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = None
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def begin(name):
    """Start the block's top cell; every shape below goes into it."""
    global top
    top = layout.create_cell(name)
    return top


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(index[layer]).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def count(span, size, space):
    return int((span + space) / (size + space) + 1e-6)


def label(net, x, y, layer="text3"):
    """A port's name on a metal's text layer, at a point on that metal."""
    top.shapes(index[layer]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def finish(path):
    """Draw the outline around everything, write the GDS and print its size."""
    outer = top.dbbox()
    rect("outline", outer.left, outer.bottom, outer.right, outer.top)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"{path}: {outer.width():.2f} x {outer.height():.2f} um")
    return outer

# ----------------------------------------------------------------------------
# Via stack, met1 up to met4
# ----------------------------------------------------------------------------
VIAS = {1: ("via1", 0.15), 2: ("via2", 0.2), 3: ("via3", 0.2)}
PADS = {1: ("met1", 0.32), 2: ("met2", 0.45), 3: ("met3", 0.6), 4: ("met4", 0.6)}


def stack(x, y, low, high):
    for level in range(low, high):
        square(VIAS[level][0], x, y, VIAS[level][1])
    for level in range(low, high + 1):
        square(PADS[level][0], x, y, PADS[level][1])


# ----------------------------------------------------------------------------
# MOS strip: fingers on one diffusion, gate contacts above it (below if flipped)
# ----------------------------------------------------------------------------
class Mos:
    def __init__(self, kind, w, l, nets, gates, flip=False):
        self.kind, self.w, self.l, self.nets, self.gates, self.flip = kind, w, l, nets, gates, flip
        inner = SD_END if l >= 0.33 else 0.54 - l
        self.sd = [SD_END if i in (0, len(nets) - 1) else inner for i in range(len(nets))]
        self.width = sum(self.sd) + l * len(gates)
        self.height = w + GATE_CUT + 0.27
        self.up, self.down = (list(nets), list(gates)) if flip else (list(gates), list(nets))

    def y(self, d):
        """Height d above the diffusion's lower edge, mirrored when flipped."""
        return self.base + (self.w + GATE_CUT + 0.14 - d if self.flip else d)

    def box(self, layer, x0, d0, x1, d1):
        rect(layer, x0, self.y(d0), x1, self.y(d1))

    def cut(self, layer, x, d):
        self.box(layer, x - 0.085, d - 0.085, x + 0.085, d + 0.085)

    def pin(self, net, x, d, rising):
        return (net, x, self.y(d), "up" if rising != self.flip else "down")

    def draw(self, x0, y0, internal):
        w, l, pad = self.w, self.l, self.w + GATE_CUT
        self.base = y0
        pins, x = [], x0
        for i, net in enumerate(self.nets):
            if net not in internal:
                pins.append(self.contact(x + self.sd[i] / 2, net))
            x += self.sd[i]
            if i < len(self.gates):
                gate = x + l / 2
                self.box("poly", x, -POLY_OUT, x + l, pad + 0.22)
                self.box("poly", gate - max(l, 0.33) / 2, pad - 0.05, gate + max(l, 0.33) / 2, pad + 0.22)
                self.cut("licon", gate, pad + 0.085)
                self.cut("mcon", gate, pad + 0.085)
                self.box("li", gate - 0.165, pad - 0.02, gate + 0.165, pad + 0.19)
                pins.append(self.pin(self.gates[i], gate, pad - 0.06, True))
                x += l
        first, last = x0 + SD_END + l / 2, x - SD_END - l / 2
        self.box("npc", first - 0.185, pad - 0.1, last + 0.185, pad + 0.27)
        self.box("diff", x0, 0, x, w)
        self.box("psdm" if self.kind[0] == "p" else "nsdm", x0 - 0.125, -0.125, x + 0.125, w + 0.125)
        if self.kind.endswith("lvt"):
            self.box("lvtn", x0 - 0.25, -0.25, x + 0.25, w + 0.25)
        return pins

    def contact(self, x, net):
        cuts = count(self.w - 0.12, 0.17, 0.17)
        span = cuts * 0.34 - 0.17
        start = (self.w - span) / 2
        for k in range(cuts):
            self.cut("licon", x, start + 0.085 + k * 0.34)
        self.box("li", x - 0.085, start - 0.1, x + 0.085, start + span + 0.1)
        vias = count(span, 0.17, 0.19)
        via_span = vias * 0.36 - 0.19
        via_start = start + (span - via_span) / 2
        for k in range(vias):
            self.cut("mcon", x, via_start + 0.085 + k * 0.36)
        self.box("met1", x - STUB / 2, via_start - 0.06, x + STUB / 2, via_start + via_span + 0.06)
        return self.pin(net, x, via_start + via_span + 0.06, False)


# ----------------------------------------------------------------------------
# Tap ring around a device group; the left side carries met1 down to a track
# ----------------------------------------------------------------------------
def tap_strip(x0, x1, y, tap):
    """Horizontal tap with li along it; y is its lower edge."""
    implant = "nsdm" if tap == "ntap" else "psdm"
    rect("tap", x0, y, x1, y + TAP_WIDTH)
    rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_WIDTH + 0.125)
    cuts = count(x1 - x0 - 0.24, 0.17, 0.33)
    offset = (x1 - x0 - (cuts * 0.5 - 0.33)) / 2 + 0.085
    for k in range(cuts):
        square("licon", x0 + offset + k * 0.5, y + TAP_WIDTH / 2, 0.17)
    rect("li", x0, y + TAP_WIDTH / 2 - 0.125, x1, y + TAP_WIDTH / 2 + 0.125)
    return y + TAP_WIDTH / 2


def tap_ring(x0, y0, x1, y1, tap):
    """Ring inside which x0..x1, y0..y1 stays clear. Its sides are rounded up to
    a whole number of 10 nm, because the contacts are centred on each side and
    an odd length puts them off the grid."""
    x1 = x0 + math.ceil((x1 - x0) / 0.01 - 1e-6) * 0.01
    y1 = y0 + math.ceil((y1 - y0) / 0.01 - 1e-6) * 0.01
    net = "VDD" if tap == "ntap" else "VSS"
    implant = "nsdm" if tap == "ntap" else "psdm"
    t = TAP_WIDTH
    sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
    for sx0, sy0, sx1, sy1 in sides[:2]:
        tap_strip(sx0, sx1, sy0, tap)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        rect("tap", sx0, sy0, sx1, sy1)
        rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        cuts = count(sy1 - sy0 - 0.24, 0.17, 0.33)
        offset = (sy1 - sy0 - (cuts * 0.5 - 0.33)) / 2 + 0.085
        for k in range(cuts):
            square("licon", (sx0 + sx1) / 2, sy0 + offset + k * 0.5, 0.17)
        rect("li", (sx0 + sx1) / 2 - 0.125, sy0 - t, (sx0 + sx1) / 2 + 0.125, sy1 + t)
    if tap == "ntap":
        rect("nwell", x0 - t - 0.18, y0 - t - 0.18, x1 + t + 0.18, y1 + t + 0.18)
    side = x0 - t / 2
    vias = count(y1 - y0, 0.17, 0.19)
    for k in range(vias):
        square("mcon", side, y0 + 0.085 + k * 0.36, 0.17)
    rect("met1", side - STUB / 2, y0 - 0.06, side + STUB / 2, y0 + vias * 0.36 - 0.13)
    return (net, side, y0 - 0.06, "down")


# ----------------------------------------------------------------------------
# MIM capacitor: capm, via3 field and met4 top plate (met3 drawn by caller)
# ----------------------------------------------------------------------------
def mim_unit(x, y, w, l):
    rect("capm", x, y, x + w, y + l)
    rect("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    across, up = count(w - 0.52, 0.2, 0.6), count(l - 0.52, 0.2, 0.6)
    dx = (w - (across * 0.8 - 0.6)) / 2 + 0.1
    dy = (l - (up * 0.8 - 0.6)) / 2 + 0.1
    for i in range(across):
        for j in range(up):
            square("via3", x + dx + i * 0.8, y + dy + j * 0.8, 0.2)


# ----------------------------------------------------------------------------
# High-resistance poly strips with their tap ring
# ----------------------------------------------------------------------------
def res_strip(x, y, length, width=0.35):
    """One strip, 0.35 or 0.69 um wide; returns the centres of its two heads.
    A 0.69 um head still holds a single contact slot, centred."""
    half = width / 2
    rect("poly", x - half, y, x + half, y + length + 2 * RES_HEAD - 0.16)
    rect("polyres", x - half, y + RES_HEAD - 0.08, x + half, y + RES_HEAD - 0.08 + length)
    heads = []
    for base in (y, y + length + RES_HEAD - 0.16):
        rect("licon", x - 0.095, base + 0.08, x + 0.095, base + RES_HEAD - 0.08)
        rect("li", x - 0.095, base, x + 0.095, base + RES_HEAD)
        for k in range(6):
            square("mcon", x, base + 0.175 + k * 0.36, 0.17)
        rect("met1", x - 0.145, base + 0.03, x + 0.145, base + RES_HEAD - 0.03)
        heads.append(base + RES_HEAD / 2)
    return heads
