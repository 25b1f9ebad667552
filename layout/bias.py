# ============================================================================
# bias.py   layout of the constant-gm bias, drawn from the kit devices
# ============================================================================
import math
from collections import namedtuple

import kit
from kit import GATE_CUT, Mos, RES_HEAD, STUB, TAP_WIDTH, rect, res_strip, snap, square, stack, tap_ring

OUT = "build/gds/bias.gds"

# ----------------------------------------------------------------------------
# Pitches of this block's placement (um)
# ----------------------------------------------------------------------------
RING_GAP    = 0.6      # device to tap ring
TRACK       = 0.3      # met2 track width
TRACK_PITCH = 0.8
SPINE_PITCH = 1.0
ITEM_GAP    = 1.0
RES_PITCH   = 1.0
R1_LENGTH   = 83.1

# Spines, outermost first: the supplies and the core nets on the left, PD to
# the right of the start-up rows, and vr and the outputs between the
# transistor rows and R1. PD thus never crosses a core net, and vr, which
# ends below the mirror, leaves a gap between the two output lines.
SPINE = ["VDD", "vpg", "VSS", "vng"]
STARTUP_SPINE = ["PD"]
SIDE_SPINE = ["IB_COMP", "vr", "IB_RAMP"]
PORTS = ["VDD", "VSS", "PD", "IB_RAMP", "IB_COMP"]

# Track order inside a channel, lowest first. vng keeps VSS or itself beside
# it where the channel has VSS, because every fF from vng to VDD or vpg lifts
# vng during the supply ramp and delays the start. kick takes the local track
# nearest its three NMOS drains. VDD runs between the two outputs.
ORDER = ["kick", "su2", "su1", "pdb", "vng", "VSS", "vr", "vpg", "IB_COMP", "VDD", "IB_RAMP", "PD"]

kit.begin("bias")


class Resistor:
    """R1: four series strips between two dummy strips, in one tap ring."""

    def __init__(self):
        self.strips = ["dummy", "r", "r", "r", "r", "dummy"]
        self.width = len(self.strips) * RES_PITCH + 2 * TAP_WIDTH + 2.0
        self.height = R1_LENGTH + 2 * RES_HEAD + 2 * TAP_WIDTH + 2.0
        self.up, self.down = [], ["vr", "VSS"]

    def draw(self, x, y, internal):
        inner_x, inner_y = x + TAP_WIDTH, y + TAP_WIDTH
        inner_top = y + self.height - TAP_WIDTH
        sx0, sy = inner_x + 1.0 + RES_PITCH / 2, inner_y + 1.0
        xs = [snap(sx0 + i * RES_PITCH) for i in range(len(self.strips))]
        heads = [res_strip(sx, sy, R1_LENGTH) for sx in xs]
        top_y = sy + R1_LENGTH + 2 * RES_HEAD - 0.16
        for layer, grow in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
            rect(layer, xs[0] - 0.175 - grow, sy - grow, xs[-1] + 0.175 + grow, top_y + grow)
        pins = [tap_ring(inner_x, inner_y, x + self.width - TAP_WIDTH, inner_top, "ptap")]

        # dummies on the ring at both heads
        for i in (0, len(xs) - 1):
            rect("li", xs[i] - 0.095, inner_y - 0.2, xs[i] + 0.095, heads[i][0])
            rect("li", xs[i] - 0.095, heads[i][1], xs[i] + 0.095, inner_top + 0.2)

        # vr enters at the first strip's foot, the fourth strip's foot is VSS
        for i, end in ((1, 1), (2, 0), (3, 1)):
            y_head = heads[i][end]
            rect("met1", xs[i], y_head - 0.25, xs[i + 1], y_head + 0.25)
        rect("li", xs[4] - 0.095, inner_y - 0.2, xs[4] + 0.095, heads[4][0])
        pins.append(("vr", xs[1], sy + 0.03, "down"))
        return pins


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def core(mirrored):
    return Mos("n", 2, 8, ["vpg", "vr"] if mirrored else ["vr", "vpg"], ["vng"])


def mirror(drain, mirrored):
    return Mos("p", 1, 6, [drain, "VDD"] if mirrored else ["VDD", drain], ["vpg"])


# The right half of each row is the mirror image of its left half, so that
# every drain faces the centre column.
def core_row(middle):
    """Dummy, three core units with the given one in the middle, dummy."""
    dummy = Mos("n", 2, 8, ["VSS", "VSS"], ["VSS"])
    return [dummy, core(False), middle, core(True), dummy]


MIRROR_DUMMY = Mos("p", 1, 6, ["VDD", "VDD"], ["VDD"])


def mirror_row(outer, inner):
    """Dummy, outer, inner, inner, outer, dummy."""
    return [MIRROR_DUMMY, mirror(outer, False), mirror(inner, False),
            mirror(inner, True), mirror(outer, True), MIRROR_DUMMY]


class Strapped(Mos):
    """MOS strip, unflipped, whose first gate is strapped on met1 to the
    contact after it, so that its first finger is a diode."""

    def __init__(self, kind, w, l, nets, gates):
        super().__init__(kind, w, l, nets, gates)
        self.up.remove(gates[0])

    def draw(self, x0, y0, internal):
        pins = super().draw(x0, y0, internal)
        gate_x = x0 + self.sd[0] + self.l / 2
        drain_x = x0 + self.sd[0] + self.l + self.sd[1] / 2
        pad = self.w + GATE_CUT
        drain_top = next(p[2] for p in pins if abs(p[1] - drain_x) < 1e-6)
        rect("met1", gate_x - 0.145, self.y(pad - 0.06), drain_x + STUB / 2, self.y(pad + 0.23))
        rect("met1", drain_x - STUB / 2, drain_top, drain_x + STUB / 2, self.y(pad))
        return [p for p in pins if abs(p[1] - gate_x) > 1e-6]


class Spacer:
    def __init__(self, width):
        self.width, self.height, self.up, self.down = width, 0.0, [], []

    def draw(self, x, y, internal):
        return []


XM1 = Mos("n", 2, 8, ["VSS", "vng"], ["vng"])
XM2 = core(False)
XM3 = Mos("p", 1, 6, ["VDD", "vng"], ["vpg"])
XM4 = Mos("p", 1, 6, ["vpg", "VDD"], ["vpg"])
MIRROR_CENTRE = [MIRROR_DUMMY, MIRROR_DUMMY, XM3, XM4, MIRROR_DUMMY, MIRROR_DUMMY]
core_pitch = XM1.width + ITEM_GAP
mirror_pitch = XM3.width + ITEM_GAP

# Each row: tap type, unit pitch, devices, blocks placed to the right, the
# channel that its tap ring's supply enters, and the track order of the
# channel below it. Every source, dummy and dummy gate on the row's supply
# ties to its tap ring in li.
Row = namedtuple("Row", "kind pitch items side ring order", defaults=[[], "down", ORDER])

# The core is XM1 inside the eight XM2 units, 3 x 3. In the mirror, XM5
# (IB_RAMP) takes the four corners and XM6 (IB_COMP) the four inner places
# of the outer rows, around XM3 and XM4 in the middle row, so that both
# outputs share the centroid of XM3 and XM4 in x and y.
#
# The start-up and power-down clamps sit apart in the two top rows, their
# drains facing each other across one channel, so that su1, su2, kick and pdb
# are each one short met2 track there. kick is pulled up by only nA at
# ss_cold, and each fF from kick to VSS delays the start by over 1 us.
ROWS = [
    Row("n", core_pitch, core_row(XM2), [Resistor()]),
    Row("n", core_pitch, core_row(XM1)),
    Row("n", core_pitch, core_row(XM2)),
    Row("p", mirror_pitch, mirror_row("IB_RAMP", "IB_COMP")),
    Row("p", mirror_pitch, MIRROR_CENTRE),
    Row("p", mirror_pitch, mirror_row("IB_RAMP", "IB_COMP")),
    Row("n", None, [
        Mos("n", 0.42, 1, ["pdb", "VSS"], ["PD"], flip=True),                  # XMI2
        Mos("n", 0.42, 2, ["su1", "VSS", "su2"], ["PD", "PD"], flip=True),     # XP4, XP5
        Mos("n", 0.42, 2, ["vng", "VSS", "kick"], ["PD", "PD"], flip=True),    # XP2, XP3
        Mos("nlvt", 0.42, 2, ["VSS", "vpg"], ["kick"]),                        # XS5, injector
        Mos("n", 0.42, 4, ["kick", "VSS"], ["vng"], flip=True),                # XS4
    ], order=["vpg", "vng", "VSS", "PD"]),
    Row("p", None, [
        Mos("p", 0.42, 2, ["VDD", "vpg"], ["pdb"], flip=True),                 # XP1
        Mos("p", 0.42, 1, ["pdb", "VDD", "su1"], ["PD", "PD"]),                # XMI1, XS1
        Spacer(2.55),
        Strapped("p", 1, 1, ["su1", "su2", "kick"], ["su2", "vng"]),           # XS2, XS3
    ], ring="up"),
]


def row_width(pitch, items):
    if pitch:
        return (len(items) - 1) * pitch + (pitch + items[-1].width) / 2
    return sum(item.width for item in items) + (len(items) - 1) * ITEM_GAP


# ----------------------------------------------------------------------------
# Nets: which get contacts, which run on a spine
# ----------------------------------------------------------------------------
uses = {}
for row in ROWS:
    for item in row.items + row.side:
        for net in item.up + item.down:
            uses[net] = uses.get(net, 0) + 1
internal = {net for net, n in uses.items() if n == 1}

homes = {}
for number in range(len(ROWS) + 1):
    below = {net for item in ROWS[number - 1].items for net in item.up} if number else set()
    above = set()
    if number < len(ROWS):
        row = ROWS[number]
        above = {net for item in row.items + row.side for net in item.down}
    for net in (below | above) - internal:
        homes.setdefault(net, set()).add(number)
assert all(net in SPINE + STARTUP_SPINE + SIDE_SPINE for net, rows in homes.items() if len(rows) > 1)

X0 = 3.0 + len(SPINE) * SPINE_PITCH + 3.0
spine_x = {net: 3.0 + i * SPINE_PITCH for i, net in enumerate(SPINE)}
STARTUP_RIGHT = X0 + max(row_width(row.pitch, row.items) for row in ROWS[-2:])
ROWS_RIGHT = X0 + max(row_width(row.pitch, row.items) for row in ROWS)
for i, net in enumerate(reversed(STARTUP_SPINE)):
    spine_x[net] = snap(STARTUP_RIGHT + 3.0 + i * SPINE_PITCH)
for i, net in enumerate(SIDE_SPINE):
    spine_x[net] = snap(ROWS_RIGHT + 3.0 + i * SPINE_PITCH)
SIDE_X = spine_x[SIDE_SPINE[-1]] + 3.0
spine_y = {}


def channel(y, pins, order):
    """met2 tracks: nets rising from below, local nets met from both sides, nets from above"""
    rising = {p[0] for p in pins if p[3] == "up"}
    falling = {p[0] for p in pins if p[3] == "down"}
    shared = (rising & falling) - set(spine_x)
    halves = [("up", rising - shared), ("both", shared), ("down", falling - shared)]
    track_y, level = {}, y + 0.8
    for half, nets in halves:
        for net in sorted(nets, key=lambda net: (order + ORDER).index(net)):
            track_y[(half, net)] = level
            level += TRACK_PITCH
    key = {(p[0], p[3]): ("both" if p[0] in shared else p[3], p[0]) for p in pins}

    # A stub rising to a local track passes every lower local track, where it
    # must clear the stubs that come down from above to those tracks.
    for net, x, start, direction in pins:
        for other, other_x, other_start, other_direction in pins:
            if net != other and (direction, other_direction) == ("up", "down") and shared >= {net, other}:
                if track_y[("both", other)] < track_y[("both", net)]:
                    assert abs(x - other_x) >= STUB + 0.14, (net, other, x)
            # two vias on one track must coincide or keep their spacing
            if key[(net, direction)] == key[(other, other_direction)] and x != other_x:
                assert abs(x - other_x) >= 0.32, (net, x, other_x)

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
y, rising = 0.0, []
for kind, pitch, items, side, ring, order in ROWS:
    supply = "VSS" if kind == "n" else "VDD"
    falling = {net for item in items for net in item.down} - internal - {supply}
    falling |= {net for block in side for net in block.down} | ({supply} if ring == "down" else set())
    up = {p[0] for p in rising}
    tracks = len(up | falling) + len(up & falling & set(spine_x))
    channel_y = y
    y += 1.4 + tracks * TRACK_PITCH
    y0 = y + TAP_WIDTH + RING_GAP
    pins, x, right = [], X0, X0
    for i, item in enumerate(items):
        if pitch:
            x = X0 + i * pitch + (pitch - item.width) / 2
        pins += item.draw(snap(x), snap(y0), internal)
        right = snap(x) + item.width
        x = right + ITEM_GAP
    top_y = y0 + max(item.height for item in items)
    tap = "ptap" if kind == "n" else "ntap"

    # supply pins tie to the ring in li; the met1 over each grows to the minimum area
    rails = {"up": top_y + 0.45 + TAP_WIDTH / 2, "down": y0 - RING_GAP - TAP_WIDTH / 2}
    for net, px, start, direction in pins:
        if net == supply:
            rect("li", px - 0.085, start, px + 0.085, rails[direction])
            rect("met1", px - STUB / 2, start, px + STUB / 2, start + (0.45 if direction == "up" else -0.45))
    pins = [p for p in pins if p[0] != supply]

    supply_pin = tap_ring(X0 - RING_GAP, y0 - RING_GAP, right + RING_GAP, top_y + 0.45, tap)
    if ring == "up":
        # from the top of the ring's met1 riser, which ends within 0.3 um of the corner
        supply_pin = (supply, supply_pin[1], top_y + 0.05, "up")
    pins.append(supply_pin)
    top_y += 0.45 + TAP_WIDTH
    for block in side:
        pins += block.draw(snap(SIDE_X), snap(y + 0.5), internal)
    channel(channel_y, rising + [p for p in pins if p[3] == "down"], order)
    rising = [p for p in pins if p[3] == "up"]
    y = top_y
channel(y, rising, ORDER)

# ----------------------------------------------------------------------------
# Spines, guard ring, ports on the top edge
# ----------------------------------------------------------------------------
# The ring sits on a 0.1 um grid, so that its contact rows stay on the grid.
box = kit.top.dbbox()
gx0, gy0 = math.floor(box.left * 10 - 15) / 10, math.floor(box.bottom * 10 - 15) / 10
gx1, gy1 = math.ceil(box.right * 10 + 15) / 10, math.ceil(box.top * 10 + 15) / 10
tap_ring(gx0, gy0, gx1, gy1, "ptap")
edge = gy1 + TAP_WIDTH

for net, x in spine_x.items():
    ys = spine_y[net]
    high = edge if net in PORTS else max(ys) + 0.2
    rect("met3", x - 0.2, min(ys) - 0.2, x + 0.2, high)
    if net in PORTS:
        kit.label(net, x, edge - 0.2)

vss_x = spine_x["VSS"]
ring_y = gy1 + TAP_WIDTH / 2
square("mcon", vss_x, ring_y, 0.17)
rect("met1", vss_x - 0.2, ring_y - 0.15, vss_x + 0.2, ring_y + 0.15)
stack(vss_x, ring_y, 1, 3)
kit.finish(OUT)
