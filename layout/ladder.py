# ============================================================================
# ladder.py   layout of the reference ladder, from the kit devices
# ============================================================================
import kit
from kit import Mos, RES_HEAD, SD_END, STUB, TAP_WIDTH, rect, res_strip, square, stack, tap_ring

OUT = "build/gds/ladder.gds"

# ----------------------------------------------------------------------------
# Pitches of this block's placement (um)
# ----------------------------------------------------------------------------
WIDTH       = 0.69     # res_high_po_0p69
UNIT        = 105.05
BOTTOM      = 95.0
PITCH       = 1.3      # strip to strip
MARGIN      = 1.3      # strip edge to its tap ring
LEVEL       = 0.5      # met1 joins between strip heads
WIRE        = 0.26
TRACK       = 0.3      # met2 track and exit width
TRACK_PITCH = 0.8
RISER       = 0.4      # met3 riser width
RING_GAP    = 0.6      # device to tap ring
ITEM_GAP    = 1.0

kit.begin("ladder")

# ----------------------------------------------------------------------------
# Strips: each segment is two half-length strips in series, placed as a
# mirror pair about the row's centre, so that every segment, and with it
# every tap, sits on the centre of a linear gradient along the row. The two
# halves of the bottom segment take the middle, units 11 to 1 follow
# outwards, and a dummy ends the row on each side. The half nearer VREF (a)
# of each segment is on the right, the other (b) on the left.
# ----------------------------------------------------------------------------
STRIPS = 26
half = {k: (UNIT if k < 12 else BOTTOM) / 2 for k in range(1, 13)}
place = {}
for k in range(1, 13):
    place[k, "b"] = k
    place[k, "a"] = STRIPS - 1 - k

# the joins: a to b at the top of each segment, b to the next a at the bottom
TOP_JOINS = [(k, place[k, "a"], place[k, "b"]) for k in range(1, 13)]
BOTTOM_JOINS = [(k, place[k, "b"], place[k + 1, "a"]) for k in range(1, 12)]
TAPS = {3: "VHIGH", 4: "VSPAN", 11: "VLOW"}

xs = [MARGIN + WIDTH / 2 + i * PITCH for i in range(STRIPS)]
ys = RING_GAP + WIRE / 2 + 0.7 + (len(BOTTOM_JOINS) - 1) * LEVEL
top = ys + UNIT / 2 + 2 * RES_HEAD - 0.16

heads = {}
for i in range(STRIPS):
    k = next((k for (k, side), p in place.items() if p == i), None)
    length = half[k] if k else UNIT / 2
    # the shorter bottom halves are centred on the row's height, to 10 nm
    base = ys + round((UNIT / 2 - length) / 2, 2)
    heads[i] = res_strip(xs[i], base, length, WIDTH)
for layer, grow in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
    rect(layer, xs[0] - WIDTH / 2 - grow, ys - grow, xs[-1] + WIDTH / 2 + grow, top + grow)


def level_y(k, side):
    if side == "bottom":
        return ys - 0.7 - (len(BOTTOM_JOINS) - k) * LEVEL
    return top + 0.7 + (len(TOP_JOINS) - k) * LEVEL


def drop(i, end, y):
    """met1 from a strip's head out to the height y of its join."""
    head = heads[i][0 if end == "bottom" else 1]
    reach = head - RES_HEAD / 2 + 0.03 if end == "bottom" else head + RES_HEAD / 2 - 0.03
    rect("met1", xs[i] - WIRE / 2, min(reach, y - WIRE / 2), xs[i] + WIRE / 2, max(reach, y + WIRE / 2))


# Nested joins, outermost farthest from the strips, so that no drop crosses
# another join and all of them stay on met1.
for k, left, right in TOP_JOINS:
    y = level_y(k, "top")
    drop(left, "top", y)
    drop(right, "top", y)
    rect("met1", xs[min(left, right)] - WIRE / 2, y - WIRE / 2, xs[max(left, right)] + WIRE / 2, y + WIRE / 2)
for k, left, right in BOTTOM_JOINS:
    y = level_y(k, "bottom")
    drop(left, "bottom", y)
    drop(right, "bottom", y)
    rect("met1", xs[min(left, right)] - WIRE / 2, y - WIRE / 2, xs[max(left, right)] + WIRE / 2, y + WIRE / 2)

# guard ring, with the dummies tied to it in li
ring_top = round(level_y(1, "top") + WIRE / 2 + 0.6, 1)
tap_ring(0, 0, xs[-1] + WIDTH / 2 + MARGIN, ring_top, "ptap")
for i in (0, STRIPS - 1):
    rect("li", xs[i] - 0.095, -0.2, xs[i] + 0.095, heads[i][0])
    rect("li", xs[i] - 0.095, heads[i][1], xs[i] + 0.095, ring_top + 0.2)

# ----------------------------------------------------------------------------
# Power-down switch and its driver below the strips: XM1 flipped under the
# bottom segment's end, XM3 beside it, XM2 in its own VREF well under the
# VREF end of the string
# ----------------------------------------------------------------------------
ring_bottom = -TAP_WIDTH
track_y = {"bot": ring_bottom - TRACK_PITCH, "VSS": ring_bottom - 2 * TRACK_PITCH,
           "PD": ring_bottom - 3 * TRACK_PITCH}
XM1 = Mos("n", 2, 0.5, ["VSS", "bot", "VSS", "bot", "VSS"], ["en"] * 4, flip=True)
XM3 = Mos("n", 0.42, 1, ["VSS", "en"], ["PD"])
XM2 = Mos("plvt", 0.42, 1, ["en", "VREF"], ["PD"])
row_top = ring_bottom - 4 * TRACK_PITCH - TAP_WIDTH
row_y = row_top - 0.45 - XM1.height
row_bottom = row_y - RING_GAP
track_y["en"] = row_bottom - TAP_WIDTH - 0.18 - TRACK_PITCH
edge = track_y["en"] - TRACK_PITCH

bot_x = xs[place[12, "b"]]
vref_x = xs[place[1, "a"]]
x1 = bot_x + 2.0
x3 = x1 + XM1.width + ITEM_GAP
x2 = vref_x - XM2.width + SD_END / 2
pins = XM1.draw(x1, row_y, set()) + XM3.draw(x3, row_y, set()) + XM2.draw(x2, row_y, set())
n_ring = (x1 - RING_GAP, row_bottom, x3 + XM3.width + RING_GAP, row_top)
tap_ring(*n_ring, "ptap")
tap_ring(x2 - RING_GAP, row_bottom, x2 + XM2.width + RING_GAP, row_top, "ntap")

# sources into their rings in li; the stub of XM3's has nowhere to go, so it
# is lengthened to the minimum met1 area
for net, px, py, direction in pins:
    if (net, direction) in (("VSS", "down"), ("VREF", "down")):
        rect("li", px - 0.085, row_bottom - TAP_WIDTH / 2, px + 0.085, py - 0.1)
        rect("met1", px - STUB / 2, py - 0.4, px + STUB / 2, py)

# every other pin to its track, up or down
reach = {net: [] for net in track_y}
for net, px, py, direction in pins:
    if direction == "up" or net == "en":
        ty = track_y[net]
        rect("met1", px - STUB / 2, py, px + STUB / 2, ty + (0.16 if direction == "up" else -0.16))
        square("via1", px, ty, 0.15)
        reach[net].append(px)

# bottom end of the string straight down on met2 into its track
square("via1", bot_x, heads[place[12, "b"]][0], 0.15)
rect("met2", bot_x - TRACK / 2, track_y["bot"], bot_x + TRACK / 2, heads[place[12, "b"]][0] + 0.2)
reach["bot"].append(bot_x)

# VSS: the ring under the strips and the switch's ring meet the track, which
# leaves on met3
vss_x = x1 - RING_GAP - TAP_WIDTH / 2
square("mcon", vss_x, -TAP_WIDTH / 2, 0.17)
rect("met1", vss_x - STUB / 2, track_y["VSS"] - 0.16, vss_x + STUB / 2, -TAP_WIDTH / 2 + 0.15)
square("via1", vss_x, track_y["VSS"], 0.15)
square("via2", vss_x, track_y["VSS"], 0.2)
stack(vss_x, row_y + XM1.height / 2, 1, 3)
reach["VSS"].append(vss_x)

# PD leaves between the two rings
pd_x = (n_ring[2] + TAP_WIDTH + x2 - RING_GAP - TAP_WIDTH - 0.18) / 2
square("via2", pd_x, track_y["PD"], 0.2)
reach["PD"].append(pd_x)

for net, points in reach.items():
    ty = track_y[net]
    rect("met2", min(points) - 0.25, ty - TRACK / 2, max(points) + 0.25, ty + TRACK / 2)

# VREF from the top of the string down onto XM2's source, and out on met3
vref_pin = next(p for p in pins if p[0] == "VREF")
rect("met1", vref_x - WIRE / 2, vref_pin[2] - 0.1, vref_x + WIRE / 2, heads[place[1, "a"]][0] - RES_HEAD / 2 + 0.03)
stack(vref_x, track_y["bot"], 1, 2)
square("via2", vref_x, track_y["bot"], 0.2)

# ----------------------------------------------------------------------------
# Ports along the bottom edge
# ----------------------------------------------------------------------------
for net, x, y in (("VSS", vss_x, track_y["VSS"]), ("PD", pd_x, track_y["PD"]), ("VREF", vref_x, track_y["bot"])):
    rect("met3", x - RISER / 2, edge, x + RISER / 2, y + RISER / 2)
    kit.label(net, x, edge + 0.2)

# taps straight down from their joins on met2
for k, net in TAPS.items():
    x = xs[min(place[k, "b"], place[k + 1, "a"])] + PITCH / 2
    y = level_y(k, "bottom")
    square("via1", x, y, 0.15)
    rect("met2", x - TRACK / 2, edge, x + TRACK / 2, y + 0.2)
    kit.label(net, x, edge + 0.2, "text2")

kit.finish(OUT)
