# ============================================================================
# comparator.py   layout of the folded-cascode comparator
# ============================================================================
import kit
from kit import Mos, RES_HEAD, SD_END, STUB, TAP_WIDTH, rect, res_strip, snap, square, stack, tap_ring

OUT = "build/gds/comparator.gds"

# ----------------------------------------------------------------------------
# Pitches of this block's placement (um)
# ----------------------------------------------------------------------------
RING_GAP    = 0.6      # device to tap ring
TRACK       = 0.3      # met2 track width
TRACK_PITCH = 0.8
TRACK_SPARE = 0.2      # above a channel's last track
SPINE_PITCH = 1.0
ITEM_GAP    = 1.0
CLOSE_GAP   = 0.3      # between the load's own devices, to keep O1 and A short
SOURCE_JOG  = 0.06     # cascode source stub, clear of the gate contact's met1
UNIT_GAP    = 0.7      # between repeated units, clear of implant spacing
ROW_SHIFT   = 0.5      # flipped sink rows, so that facing contacts never line up
LOGIC_GAP   = 3.0      # inverters past the end of the load row
RES_PITCH   = 1.0
RES_STRIPS  = 12
RES_LENGTH  = 83.33    # twelve strips make l = 1000 um

# Analog spines on the left, inputs outermost, so that no other track reaches
# INP or INN, and the folding nodes apart. Logic spines run on the right of the
# short rows and end below the sinks. A and O1 stay in one channel and get no
# spine.
LEFT  = ["INP", "VSS", "INN", "VDD", "F1", "IB", "F2", "VBP", "VCN", "TAIL"]
RIGHT = ["O2", "PDB", "PD", "OUT"]
BOTTOM_PORTS = ["VDD", "VSS", "IB", "PD", "OUT"]
TOP_PORTS    = ["INP", "INN"]
LOCAL        = ("A", "O1")
BAR          = 0.26    # met1 bar of A and O1
BAR_LIFT     = 1.9     # bars over the load's ring, away from the mirror's gates

# Track order inside each band of a channel, F1 and F2 at its two ends. The
# VSS track always sits between INP and INN, which would otherwise couple the
# ramp into the held input, and is added where the channel has none.
RANK = ["F1", "INP", "INN", "IB", "VBP", "VCN", "O1", "A", "VSS", "VDD", "TAIL",
        "O2", "PDB", "PD", "OUT", "F2"]
SHIELD = ("INP", "VSS", "INN")

kit.begin("comparator")


# ----------------------------------------------------------------------------
# Cascode bias: XR1 as series strips between dummies, replica XM7 under the
# strip that ends on VCR
# ----------------------------------------------------------------------------
class BiasArm:
    def __init__(self):
        self.replica = Mos("n", 2, 0.5, ["VSS", "VCR"], ["VCR"])
        self.strips = ["dummy"] + ["active"] * RES_STRIPS + ["dummy"]
        self.width = len(self.strips) * RES_PITCH + 2 * TAP_WIDTH + 2.0
        self.res_y = TAP_WIDTH + RING_GAP + self.replica.height + 1.5
        self.height = self.res_y + RES_LENGTH + 2 * RES_HEAD + 1.0 + TAP_WIDTH
        self.up, self.down = [], ["VCN", "VSS"]

    def draw(self, x, y, internal):
        inner_x, inner_y = x + TAP_WIDTH, y + TAP_WIDTH
        xs = [snap(inner_x + 1.0 + RES_PITCH / 2 + i * RES_PITCH) for i in range(len(self.strips))]
        sy = y + self.res_y
        heads = [res_strip(sx, sy, RES_LENGTH) for sx in xs]
        top_y = sy + RES_LENGTH + 2 * RES_HEAD - 0.16
        for layer, grow in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
            rect(layer, xs[0] - 0.175 - grow, sy - grow, xs[-1] + 0.175 + grow, top_y + grow)
        pins = [tap_ring(inner_x, inner_y, x + self.width - TAP_WIDTH, y + self.height - TAP_WIDTH, "ptap")]

        # dummies to the ring, active strips in series from VCN down to VCR
        for i in (0, len(xs) - 1):
            rect("li", xs[i] - 0.095, inner_y - 0.2, xs[i] + 0.095, heads[i][0])
            rect("li", xs[i] - 0.095, heads[i][1], xs[i] + 0.095, y + self.height - TAP_WIDTH + 0.2)
        for i in range(1, RES_STRIPS):
            end = 1 if i % 2 else 0
            rect("met1", xs[i], heads[i][end] - 0.25, xs[i + 1], heads[i][end] + 0.25)
        pins.append(("VCN", xs[1], sy + 0.03, "down"))

        # replica diode, its drain under the last active strip
        last = xs[RES_STRIPS]
        mos = self.replica
        base = inner_y + RING_GAP + 0.13
        source, gate, drain = mos.draw(snap(last - mos.width + 0.145), snap(base), internal)
        pad = gate[2]
        rect("met1", gate[1] - 0.145, pad, last + 0.13, pad + 0.31)
        rect("met1", last - 0.13, drain[2] - 0.2, last + 0.13, sy + 0.1)
        rect("li", source[1] - 0.085, inner_y - 0.2, source[1] + 0.085, base + 0.3)
        return pins


# ----------------------------------------------------------------------------
# Rows and groups
# ----------------------------------------------------------------------------
class Row:
    """Devices from the left edge at a fixed pitch or packed, with a few
    packed against the right edge."""

    def __init__(self, items, pitch=None, shift=0.0, right=(), gap=ITEM_GAP, implant=None):
        self.items, self.pitch, self.shift, self.right = items, pitch, shift, list(right)
        self.gap, self.implant = gap, implant
        self.height = max(item.height for item in self.items + self.right)

    def nets(self, way):
        return {net for item in self.items + self.right for net in getattr(item, way)}

    def draw(self, y):
        pins, x = [], X0 + self.shift
        for i, item in enumerate(self.items):
            if self.pitch:
                x = X0 + self.shift + i * self.pitch
            pins += item.draw(snap(x), snap(y), set())
            self.end = snap(x) + item.width
            x = self.end + self.gap

        # Devices closer than the implant spacing share one implant box.
        if self.implant:
            spans = [diffusion(item) for item in self.items]
            rect(self.implant, X0 + self.shift - 0.125, y + min(low for low, _ in spans) - 0.125,
                 self.end + 0.125, y + max(high for _, high in spans) + 0.125)
        x = EDGE - packed(self.right)
        for item in self.right:
            pins += item.draw(snap(x), snap(y), set())
            self.end = snap(x) + item.width
            x = self.end + ITEM_GAP
        return pins


def diffusion(item):
    """Lower and upper edge of an item's diffusion above its row's base."""
    mos = getattr(item, "mos", item)
    low = mos.height - 0.13 - mos.w if mos.flip else 0.0
    return low, low + mos.w


def packed(items, gap=ITEM_GAP):
    return sum(item.width for item in items) + gap * (len(items) - 1)


class Diode:
    """A flipped strip whose gates are strapped on met1, under the diffusion,
    to every contact of its first net; only the first of those is a pin."""

    def __init__(self, mos):
        self.mos, self.width, self.height = mos, mos.width, mos.height
        self.up, self.down = mos.up, []

    def draw(self, x, y, internal):
        pins = self.mos.draw(x, y, internal)
        bar = next(p for p in pins if p[3] == "down")[2]
        contacts = [p for p in pins if p[3] == "up"]
        tied = [p for p in contacts if p[0] == contacts[0][0]]
        rect("met1", tied[0][1] - 0.13, bar - 0.29, tied[-1][1] + 0.13, bar)
        for net, px, py, way in tied:
            rect("met1", px - 0.13, bar - 0.29, px + 0.13, py + 0.1)
        return [p for p in contacts if p not in tied[1:]]


class Cascode:
    """Cascode whose drain contact faces the load below and whose source
    contact faces the sinks above, so that F1 and F2 stay out of the channel
    that A and O1 close in."""

    def __init__(self, drain, source):
        self.mos = Mos("n", 2, 0.5, [drain, source], ["VCN"])
        self.width, self.height = self.mos.width, self.mos.height
        self.up, self.down = ["VCN", source], []

    def draw(self, x, y, internal):
        mos = self.mos
        source = mos.nets[1]
        pins = mos.draw(x, y, {source})
        net, px, top, _ = mos.contact(x + mos.width - mos.sd[-1] / 2, source)
        rect("met1", px - STUB / 2, top - 0.3, px + SOURCE_JOG + STUB / 2, top)
        return pins + [(net, px + SOURCE_JOG, top, "up")]


def units(kind, w, l, drains, flip=False, shift=0.0, gate="IB", rail="VSS"):
    """Repeated units on one gate net, one unit per drain net, dummies at both ends."""
    dummy = Mos(kind, w, l, [rail, rail], [rail], flip=flip)
    items = [dummy] + [Mos(kind, w, l, [rail, net], [gate], flip=flip) for net in drains] + [dummy]
    return Row(items, pitch=items[0].width + UNIT_GAP, shift=shift)


def n_small(nets, gates, w=0.42, flip=False):
    return Mos("n", w, 0.5, nets, gates, flip=flip)


def p_small(nets, gates, w=0.42, flip=False):
    return Mos("p", w, 0.5, nets, gates, flip=flip)


# Power-down clamps beside their analog nets, the two inverters at the right
# end next to the logic spines. The n row is flipped, so that its PD gates get
# a channel of their own, all but the output inverter's nfet, whose gate meets
# O2 in the channel above and keeps O2's spine short.
LOGIC_N = Row([n_small(["F1", "VSS", "F2"], ["PD", "PD"], flip=True),
               n_small(["TAIL", "VSS", "IB"], ["PD", "PD"], flip=True),
               n_small(["VCN", "VSS"], ["PD"], flip=True)],
              right=[n_small(["PDB", "VSS"], ["PD"], flip=True), n_small(["VSS", "OUT"], ["O2"])])
LOGIC_P = Row([p_small(["VBP", "VDD"], ["PDB"])],
              right=[p_small(["O2", "VDD"], ["PDB"], flip=True),
                     p_small(["PDB", "VDD", "OUT"], ["PD", "O2"], w=0.84)])

# Mirror load as ABBA fingers between the A clamp and the gain stage, then the
# O1 clamp, closer together than the other rows. Every contact on A or O1
# faces the cascodes.
LOAD = Row([p_small(["A", "VDD"], ["PDB"], flip=True),
            Diode(Mos("p", 1, 2, ["A", "VDD", "O1", "VDD", "A"], ["A"] * 4, flip=True)),
            p_small(["VDD", "O2"], ["O1"]), p_small(["O1", "VDD"], ["PDB"], flip=True)],
           gap=CLOSE_GAP, implant="psdm")

# Cascodes with their drains straight above the load's first A contact and
# its O1 contact.
mirror = LOAD.items[1]
mirror_x = LOAD.items[0].width + CLOSE_GAP
o1_contact = sum(mirror.mos.sd[:2]) + 2 * mirror.mos.l + mirror.mos.sd[2] / 2
CASCODES = Row([Cascode("A", "F1"), Cascode("O1", "F2")], shift=mirror_x,
               gap=o1_contact - SD_END / 2 - Cascode("A", "F1").width)

# Folding sinks and the other W/L = 0.67/8 units, bottom row first: A on F1,
# B on F2, I the IB diodes, V the VBP branch, O the gain-stage sinks. The O
# units stay in the bottom row under the logic spines, away from the folding
# nodes.
SINK_DRAIN = {"A": "F1", "B": "F2", "I": "IB", "V": "VBP", "O": "O2"}
SINK_PLAN = [("OOOOII", False), ("BAVAB", False), ("ABABA", True), ("BABAB", False), ("ABIBA", True)]
SINKS = [units("n", 0.67, 8, [SINK_DRAIN[c] for c in plan], flip=flip, shift=ROW_SHIFT if flip else 0.0)
         for plan, flip in SINK_PLAN]

class Pair:
    """ABBA input pair whose inner gates are joined on met1 at their contacts
    and rise as one stub over the middle drain. A VSS stub rises on each side
    of it, between the two inputs."""

    def __init__(self, mos):
        self.mos, self.width, self.height = mos, mos.width, mos.height
        self.up, self.down = mos.up, mos.down

    def draw(self, x, y, internal):
        pins = self.mos.draw(x, y, internal)
        inner = self.mos.gates[1]
        joined = [p for p in pins if p[0] == inner]
        low, high = joined[0][1], joined[-1][1]
        bottom = joined[0][2]
        rect("met1", low - STUB / 2, bottom, high + STUB / 2, bottom + 0.32)
        middle = [p for p in pins if p[3] == "down" and low < p[1] < high][0][1]
        outer = [p[1] for p in pins if p[0] == self.mos.gates[0]]
        shields = [(SHIELD[1], snap((middle + gate) / 2), bottom + 0.46, "up") for gate in outer]
        return [p for p in pins if p[0] != inner] + [(inner, middle, bottom, "up")] + shields


# input pair ABBA, two fingers a side
pair_dummy = Mos("plvt", 4, 0.35, ["VDD", "VDD"], ["VDD"])
PAIR = Row([pair_dummy, Pair(Mos("plvt", 4, 0.35, ["F1", "TAIL", "F2", "TAIL", "F1"], ["INP", "INN", "INN", "INP"])),
            pair_dummy])

# tail units with XM5 and XM6 in the middle
TAIL_GATES = ["VBP"] * 14
tail_units = [Mos("p", 8, 2, ["VDD", "TAIL"], [gate], flip=True) for gate in TAIL_GATES]
tail_dummy = Mos("p", 8, 2, ["VDD", "VDD"], ["VDD"], flip=True)
bias_units = [Mos("p", 8, 2, ["VDD", net], ["VBP"], flip=True) for net in ("VBP", "VCN")]
TAIL_ROW = [tail_dummy] + tail_units[:7] + bias_units + tail_units[7:] + [tail_dummy]
TAIL = Row(TAIL_ROW, pitch=tail_dummy.width + UNIT_GAP)

# each group: tap, rows bottom up, blocks beside it on the left
GROUPS = [
    ("ptap", [LOGIC_N], []),
    ("ntap", [LOGIC_P], [BiasArm()]),
    ("ntap", [LOAD], []),
    ("ptap", [CASCODES], []),
    ("ptap", SINKS, []),
    ("ntap", [PAIR], []),
    ("ntap", [TAIL], []),
]

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
SIDE_X = 0.0
side_width = max((block.width for tap, rows, side in GROUPS for block in side), default=0.0)
spine_x = {net: snap(SIDE_X + side_width + 3.0 + i * SPINE_PITCH) for i, net in enumerate(LEFT)}
X0 = max(spine_x.values()) + 3.0
EDGE = X0 + packed(LOAD.items, LOAD.gap) + LOGIC_GAP
right_x = EDGE + RING_GAP + TAP_WIDTH + 3.0
spine_x.update({net: snap(right_x + i * SPINE_PITCH) for i, net in enumerate(RIGHT)})
spine_y = {net: [] for net in spine_x}
channels_of, probe_at = {}, {}


def channel(y, pins):
    """met2 tracks: nets rising from below, nets met from both sides, nets from above."""
    rising = {p[0] for p in pins if p[3] == "up"}
    falling = {p[0] for p in pins if p[3] == "down"}
    order = [net for band in (rising - falling, rising & falling, falling - rising)
             for net in sorted(band, key=RANK.index)]
    first, shield, second = SHIELD
    if first in order and second in order:
        if shield in order:
            order.remove(shield)
        order.insert(order.index(first) + 1, shield)
    track_y = {net: y + (i + 1) * TRACK_PITCH for i, net in enumerate(order)}

    # A stub rising past a track that a stub from above reaches would short
    # them. Two close stubs of one net are joined at their track.
    for net, x, _, way in pins:
        for other, x_other, _, way_other in pins:
            if way != "up" or way_other != "down" or abs(x - x_other) >= 0.45:
                continue
            if net == other:
                ty = track_y[net]
                rect("met1", min(x, x_other) - STUB / 2, ty - 0.16, max(x, x_other) + STUB / 2, ty + 0.16)
            else:
                assert track_y[net] < track_y[other] - 0.45, (net, other, round(x, 3))

    vias = {}
    for net, x, start, way in pins:
        ty = track_y[net]
        rect("met1", x - STUB / 2, start, x + STUB / 2, ty + 0.16 if way == "up" else ty - 0.16)
        if all(abs(x - other) >= 0.45 for other in vias.setdefault(net, [])):
            square("via1", x, ty, 0.15)
            vias[net].append(x)
    reach = {}
    for net, x, _, _ in pins:
        reach.setdefault(net, []).append(x)
    reach.setdefault(shield, reach.get(first, []) + reach.get(second, []))
    for net, ty in track_y.items():
        xs = reach[net]
        channels_of.setdefault(net, []).append(y)
        if net in spine_x:
            xs.append(spine_x[net])
            square("via2", spine_x[net], ty, 0.2)
            spine_y[net].append(ty)
        rect("met2", min(xs) - 0.25, ty - TRACK / 2, max(xs) + 0.25, ty + TRACK / 2)
        probe_at.setdefault(net, (min(xs), ty))


def strap(pins, way, rail, ring_y):
    """Rail pins that face their tap ring reach its li directly. A short met1
    stub stays on each, for the contact's enclosure and area."""
    kept = []
    for net, x, y, pin_way in pins:
        if pin_way == way and net == rail:
            rect("li", x - 0.085, y, x + 0.085, ring_y)
            rect("met1", x - STUB / 2, y, x + STUB / 2, y + (0.4 if way == "up" else -0.4))
        else:
            kept.append((net, x, y, pin_way))
    return kept


def channel_height(nets):
    shields = int(SHIELD[0] in nets and SHIELD[2] in nets and SHIELD[1] not in nets)
    return TRACK_SPARE + (len(nets) + shields + 1) * TRACK_PITCH


# ----------------------------------------------------------------------------
# Groups bottom up, each in its own tap ring
# ----------------------------------------------------------------------------
y, rising, local_pins = 0.0, [], []
for tap, rows, side in GROUPS:
    rail = "VDD" if tap == "ntap" else "VSS"
    below = {p[0] for p in rising} | rows[0].nets("down") | {rail}
    below |= {net for block in side for net in block.down}
    channels = [(y, list(rising))]
    y += channel_height(below)
    ring_y = y
    for block in side:
        channels[0][1].extend(block.draw(snap(SIDE_X), snap(ring_y + 0.5), set()))
    y += TAP_WIDTH + RING_GAP
    right = X0
    for k, row in enumerate(rows):
        if k:
            channels.append((y, [p for p in pins if p[3] == "up"]))
            y += channel_height(rows[k - 1].nets("up") | row.nets("down"))
        pins = row.draw(y)
        if row is LOAD:
            bar_y = y + max(diffusion(item)[1] for item in row.items) + BAR_LIFT
        local_pins += [p for p in pins if p[0] in LOCAL]
        pins = [p for p in pins if p[0] not in LOCAL]
        if k == 0:
            pins = strap(pins, "down", rail, ring_y + TAP_WIDTH / 2)
        channels[-1][1].extend(p for p in pins if p[3] == "down")
        right = max(right, row.end)
        y += row.height
    channels[0][1].append(tap_ring(X0 - RING_GAP, ring_y + TAP_WIDTH, right + RING_GAP, y + 0.45, tap))
    for channel_y, channel_pins in channels:
        channel(channel_y, channel_pins)
    rising = [p for p in strap(pins, "up", rail, y + 0.45 + TAP_WIDTH / 2) if p[3] == "up"]
    y += 0.45 + TAP_WIDTH
channel(y, rising)

# A and O1 close in met1 bars over the load's ring, and each cascode drain
# comes straight down to its bar. Wiring on O1 lengthens the trip delay by about
# 11 ns for each fF to ground and by twice that for each fF to A, so the bars
# stay clear of the mirror's gates.
for net in LOCAL:
    ends = [p for p in local_pins if p[0] == net]
    xs = [p[1] for p in ends]
    rect("met1", min(xs) - STUB / 2, bar_y, max(xs) + STUB / 2, bar_y + BAR)
    for _, x, pin_y, _ in ends:
        rect("met1", x - STUB / 2, pin_y, x + STUB / 2, bar_y + BAR / 2)
    probe_at[net] = (min(xs), bar_y + BAR / 2)

for net, found in channels_of.items():
    assert net in spine_x or len(found) == 1, net

# ----------------------------------------------------------------------------
# Spines, guard ring, ports at the edges
# ----------------------------------------------------------------------------
for net, x in spine_x.items():
    ys = spine_y[net]
    rect("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

box = kit.top.dbbox()
gx0, gy0, gx1, gy1 = box.left - 1.5, box.bottom - 1.5, box.right + 1.5, box.top + 1.5
tap_ring(gx0, gy0, gx1, gy1, "ptap")
vss_x = spine_x["VSS"]
square("mcon", vss_x, gy0 - TAP_WIDTH / 2, 0.17)
stack(vss_x, gy0 - TAP_WIDTH / 2, 1, 3)

bottom, top = gy0 - TAP_WIDTH - 1.0, gy1 + TAP_WIDTH + 1.0
for net in BOTTOM_PORTS:
    x = spine_x[net]
    rect("met3", x - 0.2, bottom, x + 0.2, min(spine_y[net]))
    kit.label(net, x, bottom + 0.2)
for net in TOP_PORTS:
    x = spine_x[net]
    rect("met3", x - 0.2, max(spine_y[net]), x + 0.2, top)
    kit.label(net, x, top - 0.2)

# The VSS spine runs on to the top edge between the INP and INN ports. Without
# it the two spines ran side by side for 39 um and held 1.4 fF between the ramp
# and the held input.
rect("met3", vss_x - 0.2, max(spine_y["VSS"]), vss_x + 0.2, top)
for net in LOCAL:
    kit.label(net, *probe_at[net], "text1")
kit.finish(OUT)
