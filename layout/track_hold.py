# ============================================================================
# track_hold.py   layout of the track-and-hold, from the kit devices
# ============================================================================
import kit
from kit import Mos, STUB, TAP_WIDTH, count, mim_unit, rect, square, stack, tap_ring

OUT = "build/gds/track_hold.gds"

# ----------------------------------------------------------------------------
# Pitches of this block's placement (um)
# ----------------------------------------------------------------------------
RING_GAP    = 0.6      # device to tap ring
ITEM_GAP    = 1.0
EDGE        = 1.5      # guard ring to what it holds
TRACK       = 0.3      # met2 track width
TRACK_PITCH = 0.8
RISER       = 0.4      # met3 riser width
MIM_W       = 31.0
MIM_L       = 32.0
MIM_GAP     = 2.0
MIM_EDGE    = 1.5      # bottom plate past the outer capm

kit.begin("track_hold")

# ----------------------------------------------------------------------------
# Devices: NMOS row below, PMOS row flipped above it, gates meeting in the
# channel between. Each inverter's NMOS and PMOS share one x, so that its
# output is one straight riser; the switch is the rightmost column.
# ----------------------------------------------------------------------------
NMOS = [
    ("XM1", Mos("n", 0.42, 0.5, ["VSS", "TRACKB"], ["TRACK"])),
    ("XM6", Mos("n", 0.42, 1, ["VSS", "TDN"], ["TRACKB"])),
    ("XM8", Mos("n", 0.42, 1, ["VSS", "HOLDD"], ["TDN"])),
    ("XM5", Mos("n", 0.42, 0.5, ["VSS", "MID"], ["HOLDD"])),
    ("XM3", Mos("n", 2, 0.15, ["VIN", "HOLD"], ["TRACK"])),
]
PMOS = [
    ("XM2", "XM1", Mos("p", 0.84, 0.5, ["VDD", "TRACKB"], ["TRACK"], flip=True)),
    ("XM7", "XM6", Mos("p", 0.84, 1, ["VDD", "TDN"], ["TRACKB"], flip=True)),
    ("XM9", "XM8", Mos("p", 0.84, 1, ["VDD", "HOLDD"], ["TDN"], flip=True)),
    ("XM4", "XM3", Mos("plvt", 4, 0.5, ["VIN", "MID", "HOLD"], ["TRACKB", "TRACKB"], flip=True)),
]

# Channel tracks, bottom up. TRACK lies below TRACKB, because the gate
# stubs of XM3 and XM4A pass within 0.2 um of each other.
CHANNEL = ["TRACK", "TDN", "HOLDD", "MID", "TRACKB"]

X0 = 2.6                            # first device, right of the VDD and VSS ports
VSS_X = 0.8
SIDE_X = X0 - RING_GAP - TAP_WIDTH / 2
BUS_Y = 0.35                        # VSS bus between the guard ring and the rows
OUTER = -TAP_WIDTH                  # outer edge of the guard ring


def contact_y(mos):
    """Height of the middle of a device's diffusion."""
    return mos.base + (0.49 if mos.flip else 0) + mos.w / 2


def riser(x, y0, y1):
    rect("met3", x - RISER / 2, min(y0, y1) - RISER / 2, x + RISER / 2, max(y0, y1) + RISER / 2)


def via_up(x, y):
    """met1 to met3 at a contact, with a met3 pad narrow enough for 0.79 um pitch."""
    stack(x, y, 1, 2)
    square("via2", x, y, 0.2)
    square("met3", x, y, RISER)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
yn_ring = EDGE + TAP_WIDTH
yn = yn_ring + RING_GAP
n_top = yn + max(m.height for _, m in NMOS) + 0.45
channel_y = n_top + TAP_WIDTH
track_y = {net: channel_y + TRACK_PITCH * (i + 1) for i, net in enumerate(CHANNEL)}
yp_ring = channel_y + TRACK_PITCH * (len(CHANNEL) + 1) + 0.18 + TAP_WIDTH
yp = yp_ring + RING_GAP
p_top = yp + max(m.height for _, _, m in PMOS) + 0.45

device, gates, x = {}, [], X0
for name, mos in NMOS:
    device[name] = (x, mos)
    x += mos.width + ITEM_GAP
n_right = x - ITEM_GAP
for name, partner, mos in PMOS:
    device[name] = (device[partner][0], mos)
p_right = max(device[name][0] + mos.width for name, _, mos in PMOS)
for name, (x0, mos) in device.items():
    pins = mos.draw(x0, yp if mos.flip else yn, {"VIN"})
    gates += [p for p in pins if (p[3] == "up") != mos.flip]
ring_right = max(n_right, p_right) + RING_GAP
tap_ring(X0 - RING_GAP, yn_ring, ring_right, n_top, "ptap")
tap_ring(X0 - RING_GAP, yp_ring, ring_right, p_top, "ntap")


def terminal(name, net):
    """Centre of the contact of a device's net."""
    position, mos = device[name]
    for i, each in enumerate(mos.nets):
        if each == net:
            return position + mos.sd[i] / 2, contact_y(mos)
        position += mos.sd[i] + (mos.l if i < len(mos.gates) else 0)
    raise KeyError(net)


# Sources reach the ring beside them in li. Their contacts' met1 stubs lead
# nowhere, so each is lengthened to the minimum met1 area.
for name, (x0, mos) in device.items():
    rail = mos.nets[0]
    if rail in ("VSS", "VDD"):
        sx, sy = terminal(name, rail)
        end = yn_ring - TAP_WIDTH / 2 if rail == "VSS" else p_top + TAP_WIDTH / 2
        rect("li", sx - 0.085, min(sy, end), sx + 0.085, max(sy, end))
        rect("met1", sx - STUB / 2, sy - 0.2, sx + STUB / 2, sy + 0.2)

# ----------------------------------------------------------------------------
# Gate channel and risers
# ----------------------------------------------------------------------------
reach = {net: [] for net in CHANNEL}
for net, gx, gy, direction in gates:
    ty = track_y[net]
    rect("met1", gx - STUB / 2, gy, gx + STUB / 2, ty + (0.16 if direction == "up" else -0.16))
    square("via1", gx, ty, 0.15)
    reach[net].append(gx)

# inverter outputs, NMOS drain to PMOS drain
for net, low, high in (("TRACKB", "XM1", "XM2"), ("TDN", "XM6", "XM7"), ("HOLDD", "XM8", "XM9")):
    (rx, y0), (_, y1) = terminal(low, net), terminal(high, net)
    via_up(rx, y0)
    via_up(rx, y1)
    riser(rx, y0, y1)
    square("via2", rx, track_y[net], 0.2)
    reach[net].append(rx)

# clamp node: XM5 up to the channel, along it, and up to the middle of XM4
for name in ("XM5", "XM4"):
    mx, my = terminal(name, "MID")
    via_up(mx, my)
    riser(mx, my, track_y["MID"])
    square("via2", mx, track_y["MID"], 0.2)
    reach["MID"].append(mx)

# TRACK enters at the left edge
reach["TRACK"].append(OUTER + 0.25)
for net, xs in reach.items():
    ty = track_y[net]
    rect("met2", min(xs) - 0.25, ty - TRACK / 2, max(xs) + 0.25, ty + TRACK / 2)
kit.label("TRACK", OUTER + 0.15, track_y["TRACK"], "text2")

# VIN: one riser from the bottom edge past both switch halves, left of XM3.
# The switch's VIN contacts carry li alone, out beyond the diffusion's end to
# a met1 jog, so that no VIN metal runs beside the HOLD contacts.
vin_x = device["XM3"][0] - 0.4
jogs = {"XM3": yn - 0.3, "XM4": yp + 0.49 + device["XM4"][1].w + 0.3}
for name, jog in jogs.items():
    mos = device[name][1]
    cx, cy = terminal(name, "VIN")
    cuts = count(mos.w - 0.12, 0.17, 0.17)
    low = cy - (cuts * 0.34 - 0.17) / 2
    for k in range(cuts):
        square("licon", cx, low + 0.085 + k * 0.34, 0.17)
    rect("li", cx - 0.085, min(low - 0.1, jog - 0.085), cx + 0.085, max(2 * cy - low + 0.1, jog + 0.085))
    square("mcon", cx, jog, 0.17)
    rect("met1", vin_x, jog - 0.15, cx + STUB / 2, jog + 0.15)
    via_up(vin_x, jog)
rect("met3", vin_x - RISER / 2, OUTER, vin_x + RISER / 2, jogs["XM4"] + RISER / 2)
kit.label("VIN", vin_x, OUTER + 0.2)

# ----------------------------------------------------------------------------
# C_H: four units on one bottom plate (HOLD), top plates on VSS. A met2 plane
# on VSS under the plate screens it from anything routed beneath.
# ----------------------------------------------------------------------------
hold_x = ring_right + TAP_WIDTH + 0.8
plate_x0, plate_y0 = hold_x + 1.5, EDGE
plate_x1 = plate_x0 + 2 * MIM_W + MIM_GAP + 2 * MIM_EDGE
plate_y1 = plate_y0 + 2 * MIM_L + MIM_GAP + 2 * MIM_EDGE
rect("met3", plate_x0, plate_y0, plate_x1, plate_y1)
rect("met2", plate_x0 + 0.5, plate_y0 + 0.5, plate_x1 - 0.5, plate_y1 - 0.5)

units = {}
for row in range(2):
    for column in range(2):
        ux = plate_x0 + MIM_EDGE + column * (MIM_W + MIM_GAP)
        uy = plate_y0 + MIM_EDGE + row * (MIM_L + MIM_GAP)
        mim_unit(ux, uy, MIM_W, MIM_L)
        units[row, column] = (ux, uy)

# top plates joined on met4 in both directions
for row in range(2):
    ux, uy = units[row, 0]
    rect("met4", ux + MIM_W - 1, uy + MIM_L / 2 - 1, ux + MIM_W + MIM_GAP + 1, uy + MIM_L / 2 + 1)
for column in range(2):
    ux, uy = units[0, column]
    rect("met4", ux + MIM_W / 2 - 1, uy + MIM_L - 1, ux + MIM_W / 2 + 1, uy + MIM_L + MIM_GAP + 1)

# switch HOLD contacts into the plate's left edge, on met1 out of each ring
for name in ("XM3", "XM4"):
    hx, hy = terminal(name, "HOLD")
    rect("met1", hx - STUB / 2, hy - 0.15, hold_x, hy + 0.15)
    stack(hold_x, hy, 1, 3)
    rect("met3", hold_x - 0.3, hy - 0.3, plate_x0, hy + 0.3)

# HOLD leaves on the right edge
hold_y = (plate_y0 + plate_y1) / 2
rect("met3", plate_x1, hold_y - 0.3, plate_x1 + EDGE + TAP_WIDTH, hold_y + 0.3)

# ----------------------------------------------------------------------------
# Guard ring, VSS and VDD
# ----------------------------------------------------------------------------
tap_ring(0, 0, plate_x1 + EDGE, plate_y1 + EDGE, "ptap")
kit.label("HOLD", plate_x1 + EDGE + TAP_WIDTH - 0.2, hold_y)

# top plates, screen and both rings meet on a met1 bus along the bottom
top_x = units[0, 1][0] + MIM_W / 2
rect("met4", top_x - 1, BUS_Y - 0.3, top_x + 1, units[0, 1][1] + 1)
stack(top_x, BUS_Y, 1, 4)
rect("met2", top_x - 0.3, BUS_Y, top_x + 0.3, plate_y0 + 0.6)
rect("met1", -TAP_WIDTH / 2 - STUB / 2, BUS_Y - 0.2, top_x + 0.3, BUS_Y + 0.2)
rect("met1", SIDE_X - STUB / 2, BUS_Y, SIDE_X + STUB / 2, yn_ring)
square("mcon", top_x, -TAP_WIDTH / 2, 0.17)
rect("met1", top_x - 0.2, -TAP_WIDTH / 2 - 0.15, top_x + 0.2, BUS_Y)
stack(VSS_X, BUS_Y, 1, 3)
rect("met3", VSS_X - RISER / 2, OUTER, VSS_X + RISER / 2, BUS_Y)
kit.label("VSS", VSS_X, OUTER + 0.2)

# VDD from the PMOS ring's left side straight down to the bottom edge
vdd_y = (yp_ring + p_top) / 2
stack(SIDE_X, vdd_y, 1, 3)
rect("met3", SIDE_X - RISER / 2, OUTER, SIDE_X + RISER / 2, vdd_y)
kit.label("VDD", SIDE_X, OUTER + 0.2)

kit.finish(OUT)
