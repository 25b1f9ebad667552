# ============================================================================
# ramp_gen.py   layout of the ramp generator, drawn with klayout.db from the
#               kit devices of kit.py
# ============================================================================
import kit
from kit import (Mos, POLY_OUT, RES_HEAD, SD_END, STUB, TAP_WIDTH, count, mim_unit, rect, res_strip, snap,
                 square, stack, tap_ring, tap_strip)

OUT = "build/gds/ramp_gen.gds"

# ----------------------------------------------------------------------------
# Pitches of this block's placement (um)
# ----------------------------------------------------------------------------
RING_GAP    = 0.6      # device to tap ring
TRACK       = 0.3      # met2 track width
TRACK_PITCH = 0.8
SPINE_PITCH = 1.0
ITEM_GAP    = 1.0
MIM_GAP     = 2.0      # capm to capm in the C_R array
MIM_EDGE    = 1.5      # bottom plate past the outer capm
RES_PITCH   = 1.0

# Spine order, left to right; RAMP and VLOW have their own lines on the far side.
# CLK runs outermost, so that no track of an analog net crosses it on the way
# up to the leg.
SPINE = ["CLK", "VDD", "VSS", "xo", "y", "vc", "xd", "S", "top", "OA",
         "FG", "n1", "n2", "tail", "IB", "VSPAN", "PD", "pdb", "rstb", "RST",
         "p1", "p2"]
PORTS = ["VDD", "VSS", "PD", "IB", "VSPAN", "VLOW", "RST", "CLK", "RAMP", "OA", "FG"]
PROBES = ["S", "y", "vc"]

kit.begin("ramp_gen")


class Cap:
    """One MIM capacitor with its own plate; both pins leave downward."""

    def __init__(self, w, l, top_net, bottom_net):
        self.w, self.l, self.top_net, self.bottom_net = w, l, top_net, bottom_net
        self.width = w + 2.0
        self.height = l + 5.5
        self.up, self.down = [], [top_net, bottom_net]

    def draw(self, x, y, internal):
        cx, cy = x + 1.0, y + 4.5
        mim_unit(cx, cy, self.w, self.l)
        rect("met3", cx - 1.0, cy - 1.0, cx + self.w + 1.0, cy + self.l + 1.0)
        top_x, bottom_x = snap(cx + self.w * 0.25), snap(cx + self.w * 0.75)
        rect("met4", top_x - 0.5, y + 0.2, top_x + 0.5, cy + 1.0)
        stack(top_x, y + 0.5, 1, 4)
        rect("met3", bottom_x - 0.5, y + 0.2, bottom_x + 0.5, cy)
        stack(bottom_x, y + 0.5, 1, 3)
        return [(self.top_net, top_x, y + 0.5, "down"), (self.bottom_net, bottom_x, y + 0.5, "down")]


class CapArray:
    """C_R: 5 x 5 units on RAMP inside a ring of dummies on VLOW, one bottom plate."""

    def __init__(self, size=20.0, units=7):
        self.size, self.units = size, units
        self.pitch = size + MIM_GAP
        self.width = units * self.pitch - MIM_GAP + 2 * MIM_EDGE
        self.height = self.width + 3.0
        self.up, self.down = [], ["RAMP", "VLOW", "VSS"]

    def draw(self, x, y, internal):
        n, size, pitch = self.units, self.size, self.pitch
        x0, y0 = x + MIM_EDGE, y + 3.0 + MIM_EDGE
        rect("met3", x, y + 3.0, x + self.width, y + 3.0 + self.width)

        # The bottom plate alone has 0.4 pF to the substrate, so VLOW would follow
        # the reset switch's charge and every fF of clock coupling. A met2 plane on
        # VSS under it adds some 2 pF and screens it from the routing below.
        rect("met2", x + 0.5, y + 3.5, x + self.width - 0.5, y + 2.5 + self.width)
        shield_x = snap(x + 20.0)
        square("via1", shield_x, y + 3.9, 0.15)
        square("met1", shield_x, y + 3.9, 0.32)

        for r in range(n):
            for c in range(n):
                mim_unit(x0 + c * pitch, y0 + r * pitch, size, size)

        # dummies: top plate tied to the bottom plate just outside capm
        for r in range(n):
            for c in range(n):
                if 0 < r < n - 1 and 0 < c < n - 1:
                    continue
                ux, uy = x0 + c * pitch, y0 + r * pitch
                if r in (0, n - 1):
                    tx = ux + size / 2
                    ty = uy - 0.75 if r == 0 else uy + size + 0.75
                    rect("met4", tx - 0.5, ty - 0.45 if r == 0 else uy + size - 1,
                         tx + 0.5, uy + 1 if r == 0 else ty + 0.45)
                else:
                    tx = ux - 0.75 if c == 0 else ux + size + 0.75
                    ty = uy + size / 2
                    rect("met4", tx - 0.45 if c == 0 else ux + size - 1, ty - 0.5,
                         ux + 1 if c == 0 else tx + 0.45, ty + 0.5)
                for dx in (-0.2, 0.2):
                    for dy in (-0.2, 0.2):
                        square("via3", tx + dx, ty + dy, 0.2)

        # active top plates joined on met4 in both directions
        for r in range(1, n - 1):
            for c in range(1, n - 1):
                ux, uy = x0 + c * pitch, y0 + r * pitch
                if c < n - 2:
                    rect("met4", ux + size - 1, uy + size / 2 - 1, ux + pitch + 1, uy + size / 2 + 1)
                if r < n - 2:
                    rect("met4", ux + size / 2 - 1, uy + size - 1, ux + size / 2 + 1, uy + pitch + 1)

        # RAMP leaves on met4 between two bottom dummies, VLOW on a met3 tab
        ramp_x = snap(x0 + 3 * pitch - MIM_GAP / 2)
        rect("met4", ramp_x - 0.5, y + 0.2, ramp_x + 0.5, y0 + pitch + size / 2 + 1)
        stack(ramp_x, y + 0.5, 1, 4)
        vlow_x = snap(x0 + 5 * pitch - MIM_GAP / 2)
        rect("met3", vlow_x - 0.5, y + 0.2, vlow_x + 0.5, y + 3.5)
        stack(vlow_x, y + 0.5, 1, 3)
        return [("RAMP", ramp_x, y + 0.5, "down"), ("VLOW", vlow_x, y + 0.5, "down"),
                ("VSS", shield_x, y + 3.9, "down")]


class ResArray:
    """R_VI (30 segments) and R_Z (4 segments) between dummy strips."""

    def __init__(self):
        self.strips = [("dummy", 60.67)] + [("rv", 60.67)] * 30 + [("dummy", 60.67)]
        self.strips += [("rz", 50.0)] * 4 + [("dummy", 50.0)]
        self.width = len(self.strips) * RES_PITCH + 2 * TAP_WIDTH + 2.0
        self.height = 60.67 + 2 * RES_HEAD + 2 * TAP_WIDTH + 2.0
        self.up, self.down = [], ["S", "n2", "cz", "VSS", "VSS"]

    def draw(self, x, y, internal):
        inner_x, inner_y = x + TAP_WIDTH, y + TAP_WIDTH
        sx0, sy = inner_x + 1.0 + RES_PITCH / 2, inner_y + 1.0
        xs = [snap(sx0 + i * RES_PITCH) for i in range(len(self.strips))]
        heads = [res_strip(sx, sy, length) for sx, (kind, length) in zip(xs, self.strips)]
        top_y = sy + 60.67 + 2 * RES_HEAD - 0.16
        for layer, grow in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
            rect(layer, xs[0] - 0.175 - grow, sy - grow, xs[-1] + 0.175 + grow, top_y + grow)
        pins = [tap_ring(inner_x, inner_y, x + self.width - TAP_WIDTH, y + self.height - TAP_WIDTH, "ptap")]

        def bar(i, end):
            y_head = heads[i][end]
            rect("met1", xs[i], y_head - 0.25, xs[i + 1], y_head + 0.25)

        for i, (kind, length) in enumerate(self.strips):
            if kind == "dummy":
                rect("li", xs[i] - 0.095, inner_y - 0.2, xs[i] + 0.095, heads[i][0])
                rect("li", xs[i] - 0.095, heads[i][1], xs[i] + 0.095, y + self.height - TAP_WIDTH + 0.2)
        for i in range(1, 30):
            bar(i, i % 2)
        rect("li", xs[30], heads[30][0] - 0.3, xs[31], heads[30][0] + 0.3)
        first_rz = 32
        bar(first_rz, 1)
        bar(first_rz + 1, 0)
        bar(first_rz + 2, 1)
        pins.append(("S", xs[1], sy + 0.03, "down"))
        pins.append(("n2", xs[first_rz], sy + 0.03, "down"))
        pins.append(("cz", xs[first_rz + 3], sy + 0.03, "down"))
        return pins


# ----------------------------------------------------------------------------
# Leg phase generator as one cell: each gate is a poly column shared by its
# NMOS and PMOS, the nets run on li tracks between the two diffusions, and
# the drains reach them on met1 straps
# ----------------------------------------------------------------------------
SD_WIDTH    = 0.45     # contacted source or drain
CELL_BREAK  = 0.5      # diffusion gap between gates with no common node
LI_PITCH    = 0.5
RISER_PITCH = 0.6
CELL_EDGE   = 0.4


class PhaseCell:
    """Segments of (NMOS width, PMOS width, columns). A column is a contact
    (NMOS net, PMOS net), with None for a node left without one, or a gate
    (net, NMOS length, PMOS length). VDD and VSS are the leftmost exits."""

    def __init__(self, segments, exits):
        self.segments, self.exits = segments, exits
        self.wn = max(wn for wn, wp, columns in segments)
        self.wp = max(wp for wn, wp, columns in segments)
        self.nets = []
        for wn, wp, columns in segments:
            for column in columns:
                names = column[:1] if len(column) == 3 else column
                for net in names:
                    if net and net not in ("VSS", "VDD") and net not in self.nets:
                        self.nets.append(net)
        self.riser_x = {net: CELL_EDGE + 0.13 + i * RISER_PITCH for i, net in enumerate(exits)}
        self.first_x = CELL_EDGE + len(exits) * RISER_PITCH + 0.6
        span = sum(SD_WIDTH * (len(columns) + 1) / 2 + sum(max(c[1], c[2]) for c in columns[1::2])
                   for wn, wp, columns in segments) + CELL_BREAK * (len(segments) - 1)
        self.rail_right = self.first_x + span + 0.3
        self.width = self.rail_right + 0.18 + 0.3
        self.n_low = CELL_EDGE + TAP_WIDTH + 0.5
        self.track_low = self.n_low + self.wn + 0.5
        self.p_low = self.track_low + (len(self.nets) - 1) * LI_PITCH + 0.5
        self.p_high = self.p_low + self.wp
        self.height = self.p_high + 0.5 + TAP_WIDTH + 0.18 + 0.3
        self.up, self.down = [], list(exits)

    def draw(self, x, y, internal):
        track = {net: y + self.track_low + i * LI_PITCH for i, net in enumerate(self.nets)}
        n_low, p_low, p_high = y + self.n_low, y + self.p_low, y + self.p_high
        low_bar, high_bar = track[self.nets[0]] - 0.3, track[self.nets[-1]] + 0.3
        reach = {net: [] for net in self.nets}
        gates, left = [], x + self.first_x

        # rails
        vss = tap_strip(x + self.riser_x["VSS"] - 0.3, x + self.rail_right, y + CELL_EDGE, "ptap")
        vdd = tap_strip(x + self.riser_x["VDD"] - 0.3, x + self.rail_right, p_high + 0.5, "ntap")
        rect("nwell", x + self.riser_x["VDD"] - 0.48, p_low - 0.3,
             x + self.rail_right + 0.18, p_high + 0.5 + TAP_WIDTH + 0.18)

        # columns
        for wn, wp, columns in self.segments:
            cursor = left
            for column in columns:
                if len(column) == 3:
                    net, ln, lp = column
                    wide = max(ln, lp)
                    gx = cursor + wide / 2
                    # The column is one width across the tracks, so that no
                    # contact pad sits in a notch of the poly.
                    bar = max(wide, 0.33)
                    rect("poly", gx - ln / 2, n_low - POLY_OUT, gx + ln / 2, low_bar)
                    rect("poly", gx - bar / 2, low_bar, gx + bar / 2, high_bar)
                    rect("poly", gx - lp / 2, high_bar, gx + lp / 2, p_high + POLY_OUT)
                    square("licon", gx, track[net], 0.17)
                    reach[net].append(gx)
                    gates.append(gx)
                    cursor += wide
                    continue
                cx = cursor + SD_WIDTH / 2
                for net, low, w, rail in ((column[0], n_low, wn, vss), (column[1], p_high - wp, wp, vdd)):
                    if net is None:
                        continue
                    cuts = count(w - 0.12, 0.17, 0.17)
                    cut_span = cuts * 0.34 - 0.17
                    start = low + (w - cut_span) / 2
                    for k in range(cuts):
                        square("licon", cx, start + 0.085 + k * 0.34, 0.17)
                    rect("li", cx - 0.085, start - 0.1, cx + 0.085, start + cut_span + 0.1)
                    if net in ("VSS", "VDD"):
                        rect("li", cx - 0.085, rail, cx + 0.085, start + cut_span / 2)
                        continue
                    vias = count(cut_span, 0.17, 0.19)
                    via_span = vias * 0.36 - 0.19
                    via_start = start + (cut_span - via_span) / 2
                    for k in range(vias):
                        square("mcon", cx, via_start + 0.085 + k * 0.36, 0.17)
                    ends = (via_start - 0.06, via_start + via_span + 0.06, track[net])
                    rect("met1", cx - STUB / 2, min(ends) - 0.16, cx + STUB / 2, max(ends) + 0.16)
                    reach[net].append(cx)
                cursor += SD_WIDTH
            rect("diff", left, n_low, cursor, n_low + wn)
            rect("diff", left, p_high - wp, cursor, p_high)
            left = cursor + CELL_BREAK
        right = left - CELL_BREAK
        rect("nsdm", x + self.first_x - 0.125, n_low - 0.125, right + 0.125, n_low + self.wn + 0.125)
        rect("psdm", x + self.first_x - 0.125, p_low - 0.125, right + 0.125, p_high + 0.125)
        rect("npc", min(gates) - 0.4, track[self.nets[0]] - 0.25, max(gates) + 0.4, track[self.nets[-1]] + 0.25)

        # tracks and exits
        pins = []
        for net in self.exits:
            rx = x + self.riser_x[net]
            end = {"VSS": vss, "VDD": vdd}.get(net)
            if end is None:
                end = track[net]
                reach[net].append(rx)
            square("mcon", rx, end, 0.17)
            rect("met1", rx - STUB / 2, y, rx + STUB / 2, end + 0.16)
            pins.append((net, rx, y, "down"))
        for net in self.nets:
            ty = track[net]
            rect("li", min(reach[net]) - 0.2, ty - 0.125, max(reach[net]) + 0.2, ty + 0.125)
            for px in reach[net]:
                if px not in gates:
                    square("mcon", px, ty, 0.17)
        return pins


# ----------------------------------------------------------------------------
# Placement, bottom row first
# ----------------------------------------------------------------------------
class Spacer:
    def __init__(self, width):
        self.width, self.height, self.up, self.down = width, 0.0, [], []

    def draw(self, x, y, internal):
        return []


def unit_row(kind, w, l, units):
    dummy = Mos(kind, w, l, ["VDD", "VDD"], ["VDD"])
    return [dummy] + [Mos(kind, w, l, nets, [gate]) for nets, gate in units] + [dummy]


MIRROR = ((["VDD", "xd"], "y"), (["VDD", "xo"], "y"))
CASCODE = ((["xd", "y"], "vc"), (["xo", "RAMP"], "vc"))
mirror_pitch = 10.0 + 2 * SD_END + ITEM_GAP
RESET_SHIFT = 21.9

# Leg phase generator beside its two switches. The delay chains are long only
# in the devices whose edges end a non-overlap gap.
CHAIN_L = 1.0
NOR_P   = 0.42


def nor(out, a, b):
    return (0.42, NOR_P, [(out, "VDD"), (a, 0.15, 0.35), ("VSS", None), (b, 0.15, 0.35), (out, out)])


def chain(start, middle, end):
    return (0.42, 0.42, [(middle, middle), (start, 0.15, CHAIN_L), ("VSS", "VDD"),
                         (middle, CHAIN_L, 0.35), (end, end)])


NAND = (0.84, 0.84, [("clkb", "VDD"), ("CLK", 0.15, 0.35), (None, "clkb"), ("pdb", 0.15, 0.35), ("VSS", "VDD")])
INVERTER = (0.42, 0.42, [("VSS", "VDD"), ("clkb", 0.15, 0.35), ("clka", "clka")])

PHASES = PhaseCell([
    chain("p1", "p1x", "p1d"),
    nor("p1", "clkb", "p2d"),
    NAND,
    INVERTER,
    nor("p2", "clka", "p1d"),
    chain("p2", "p2x", "p2d"),
], exits=["VDD", "VSS", "pdb", "CLK", "p2", "p1"])

# Each row: tap type of its devices, unit pitch, devices, and blocks placed to its right.
# The RSTB inverter sits at the reset switch, its NMOS flipped and its PMOS in the row
# above, so that RSTB is one short track and the dummies take back XMR's charge in time.
ROWS = [
    ("n", None, [
        Mos("n", 0.42, 0.5, ["pdb", "VSS", "FG"], ["PD", "PD"]),
        Mos("n", 0.42, 0.5, ["n2", "VSS"], ["PD"]),
        Mos("n", 0.42, 0.5, ["IB", "VSS", "OA"], ["PD", "PD"]),
        Mos("n", 0.42, 1, ["S", "VSS"], ["PD"]),
        Mos("n", 1, 4, ["vc", "VSS", "IB", "VSS", "tail", "VSS", "OA", "VSS"], ["IB"] * 7),
        Mos("n", 0.42, 0.5, ["rstb", "VSS"], ["RST"], flip=True),
        Mos("n", 0.84, 1, ["VLOW", "VLOW"], ["rstb"]),
        Mos("n", 1.68, 1, ["VLOW", "RAMP"], ["RST"]),
        Mos("n", 0.84, 1, ["RAMP", "RAMP"], ["rstb"]),
    ], [ResArray(), Cap(31, 31, "cz", "OA")]),
    ("p", None, [
        Mos("p", 0.42, 0.5, ["pdb", "VDD"], ["PD"]),
        Mos("p", 0.42, 0.5, ["vc", "VDD"], ["pdb"]),
        Mos("p", 0.42, 0.5, ["n1", "VDD", "y"], ["pdb", "pdb"]),
        Mos("p", 2, 1, ["n1", "VDD", "n2", "VDD", "n1"], ["n1"] * 4),
        Mos("p", 4, 1, ["vo", "OA", "vo", "VDD"], ["n2", "n2", "PD"]),
        Spacer(RESET_SHIFT),
        Mos("p", 0.42, 0.5, ["VDD", "rstb"], ["RST"]),
    ], []),
    ("n", None, [
        Mos("nlvt", 2, 2, ["n1", "tail", "n2", "tail", "n1"], ["S", "VSPAN", "VSPAN", "S"]),
        Mos("nlvt", 5, 1, ["S", "y", "S", "y", "S"], ["FG"] * 4),
        Mos("nlvt", 10, 15, ["VSS"] * 5, ["S"] * 4),
    ], []),
    ("n", None, [Mos("nlvt", 10, 15, ["VSS"] * 5, ["S"] * 4)], []),
    # mirror in common centroid: units 1-3 / 4, out, 5 / 6-8, dummies at both ends
    ("p", mirror_pitch, unit_row("plvt", 8, 10, [MIRROR[0]] * 3), []),
    ("p", mirror_pitch, unit_row("plvt", 4, 5, [CASCODE[0]] * 3), []),
    ("p", mirror_pitch, unit_row("plvt", 8, 10, [MIRROR[0], MIRROR[1], MIRROR[0]]), []),
    ("p", mirror_pitch, unit_row("plvt", 4, 5, [CASCODE[0], CASCODE[1], CASCODE[0]])
     + [Mos("plvt", 1, 8, ["VDD", "vc"], ["vc"])], []),
    ("p", mirror_pitch, unit_row("plvt", 8, 10, [MIRROR[0]] * 3), []),
    ("p", mirror_pitch, unit_row("plvt", 4, 5, [CASCODE[0]] * 3), []),
    # leg switches upside down under C_S, so that the top plate node stays short
    ("n", None, [Mos("nlvt", 1, 0.5, ["S", "top"], ["p1"], flip=True),
                 Mos("n", 0.42, 0.15, ["top", "VSS"], ["p2"], flip=True), PHASES], []),
    (None, None, [Cap(7.8, 7.8, "top", "VSS"), CapArray()], []),
]


def row_width(kind, pitch, items):
    if pitch:
        return (len(items) - 1) * pitch + (pitch + items[-1].width) / 2
    return sum(item.width for item in items) + (len(items) - 1) * (ITEM_GAP if kind else 3.0)


# ----------------------------------------------------------------------------
# Nets: which get stubs, which go to the spine
# ----------------------------------------------------------------------------
uses = {}
for kind, pitch, items, side in ROWS:
    for item in items + side:
        for net in item.up + item.down:
            uses[net] = uses.get(net, 0) + 1
internal = {net for net, n in uses.items() if n == 1}

homes = {}
for number, (kind, pitch, items, side) in enumerate(ROWS):
    below = {net for item in ROWS[number - 1][2] for net in item.up} if number else set()
    above = {net for item in items + side for net in item.down}
    above |= {"VSS" if kind == "n" else "VDD"} if kind else set()
    for net in (below | above) - internal:
        homes.setdefault(net, set()).add(number)
spine_nets = [net for net in SPINE if len(homes.get(net, ())) > 1 or net in PORTS + PROBES]
# CLK takes the top track of its channel, clear of the analog tracks below
order = {net: i for i, net in enumerate(["RAMP", "VLOW"] + SPINE[1:] + ["CLK"])}
X0 = 3.0 + len(spine_nets) * SPINE_PITCH + 3.0
spine_x = {net: 3.0 + i * SPINE_PITCH for i, net in enumerate(spine_nets)}
spine_y = {}

# Blocks beside the transistor rows start past the widest of them. RAMP and
# VLOW have their own met3 lines beyond those blocks, clear of the clock spine.
SIDE_X = X0 + max(row_width(*row[:3]) for row in ROWS if row[0]) + 4.0
spine_x["VLOW"] = snap(SIDE_X + max(sum(b.width + 3.0 for b in row[3]) for row in ROWS) + 3.0)
spine_x["RAMP"] = spine_x["VLOW"] + SPINE_PITCH


def channel(y, pins):
    """met2 tracks: nets rising from below, one local net met from both sides, nets from above."""
    rising = {p[0] for p in pins if p[3] == "up"}
    falling = {p[0] for p in pins if p[3] == "down"}
    shared = (rising & falling) - set(spine_x)
    assert len(shared) <= 1, shared
    halves = [("up", rising - shared), ("both", shared), ("down", falling - shared)]
    track_y, level = {}, y + 0.8
    for half, nets in halves:
        for net in sorted(nets, key=lambda n: (order.get(n, 99), n)):
            track_y[(half, net)] = level
            level += TRACK_PITCH
    key = {(p[0], p[3]): ("both" if p[0] in shared else p[3], p[0]) for p in pins}
    for net, x, start, direction in pins:
        ty = track_y[key[(net, direction)]]
        end = ty + 0.16 if direction == "up" else ty - 0.16
        rect("met1", x - STUB / 2, start, x + STUB / 2, end)
        square("via1", x, ty, 0.15)
    for (half, net), ty in track_y.items():
        xs = [p[1] for p in pins if key[(p[0], p[3])] == (half, net)]
        if net in spine_x:
            xs.append(spine_x[net])
            square("via2", spine_x[net], ty, 0.2)
            spine_y.setdefault(net, []).append(ty)
        rect("met2", min(xs) - 0.25, ty - TRACK / 2, max(xs) + 0.25, ty + TRACK / 2)


# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------
y, rising, side_top = 0.0, [], 0.0
for kind, pitch, items, side in ROWS:
    falling = {net for item in items + side for net in item.down if net not in internal}
    if falling & {"RAMP", "VLOW"} or not kind:
        y = max(y, side_top)
    channel_y = y
    y += 1.0 + (len({p[0] for p in rising}) + len(falling) + 1) * TRACK_PITCH
    y0 = y + (TAP_WIDTH + RING_GAP if kind else 0.5)
    pins, x, right = [], X0, X0
    for i, item in enumerate(items):
        if pitch:
            x = X0 + i * pitch + (pitch - item.width) / 2
        pins += item.draw(snap(x), snap(y0), internal)
        right = snap(x) + item.width
        x = right + (ITEM_GAP if kind else 3.0)
    top_y = y0 + max(item.height for item in items)
    if kind:
        tap = "ptap" if kind == "n" else "ntap"
        pins.append(tap_ring(X0 - RING_GAP, y0 - RING_GAP, right + RING_GAP, top_y + 0.45, tap))
        top_y += 0.45 + TAP_WIDTH
    x = SIDE_X
    for block in side:
        pins += block.draw(snap(x), snap(y + 0.5), internal)
        side_top = max(side_top, y + 0.5 + block.height + 1.0)
        x += block.width + 3.0
    channel(channel_y, rising + [p for p in pins if p[3] == "down"])
    rising = [p for p in pins if p[3] == "up"]
    y = top_y

# ----------------------------------------------------------------------------
# Spine, labels, guard ring
# ----------------------------------------------------------------------------
bottom = -1.0
for net, x in spine_x.items():
    ys = spine_y.get(net, [bottom])
    low = bottom if net in PORTS + PROBES else min(ys)
    rect("met3", x - 0.2, low - 0.2, x + 0.2, max(ys) + 0.2)
    if net in PORTS + PROBES:
        kit.label(net, x, low)

box = kit.top.dbbox()
gx0, gy0, gx1, gy1 = box.left - 1.5, box.bottom - 1.5, box.right + 1.5, box.top + 1.5
tap_ring(gx0, gy0, gx1, gy1, "ptap")
vss_x = spine_x["VSS"]
square("mcon", vss_x, gy0 - TAP_WIDTH / 2, 0.17)
rect("met1", vss_x - 0.2, gy0 - TAP_WIDTH / 2 - 0.15, vss_x + 0.2, gy0 - TAP_WIDTH / 2 + 0.15)
stack(vss_x, gy0 - TAP_WIDTH / 2, 1, 3)
rect("met3", vss_x - 0.2, gy0 - TAP_WIDTH / 2 - 0.3, vss_x + 0.2, bottom)
kit.finish(OUT)
