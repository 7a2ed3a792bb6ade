import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Common-centroid order of the sink stripes (A is the input, 1 to 4 the ramps); every
# device's centroid sits on the middle stripe.
SINK_ORDER = "4A321A31421423A21234A143A3A14A24321"
SINK_DUMMIES = 2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ramp_generator")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
label_index = {name: layout.layer(*spec) for name, spec in LABELS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.shapes(index[layer]).insert(db.DBox(x0, y0, x1, y1))


def label(layer, text, x, y):
    top.shapes(label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cuts(layer, size, space, x0, y0, x1, y1):
    """Centred array of square cuts that fits in the given box."""
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap((x0 + x1 - width) / 2)
    bottom = snap((y0 + y1 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(layer, x, y, x + size, y + size)


# VIAS

# cut layer, cut half size, lower metal and its half size, upper metal and its half size
VIAS = {
    "via1": (0.075, "met1", 0.16, "met2", 0.16),
    "via2": (0.1, "met2", 0.19, "met3", 0.19),
    "via3": (0.1, "met3", 0.2, "met4", 0.2),
    "via4": (0.4, "met4", 0.6, "met5", 0.8),
}


def via(name, x, y):
    cut, lower, lower_half, upper, upper_half = VIAS[name]
    box(name, x - cut, y - cut, x + cut, y + cut)
    box(lower, x - lower_half, y - lower_half, x + lower_half, y + lower_half)
    box(upper, x - upper_half, y - upper_half, x + upper_half, y + upper_half)


def stack(x, y, upto):
    """Vias from met1 up to the named metal."""
    steps = {"met2": ["via1"], "met3": ["via1", "via2"], "met4": ["via1", "via2", "via3"]}[upto]
    for step in steps:
        via(step, x, y)


def diff_contacts(x0, y0, x1, y1):
    """Licons, li and mcons along a vertical contact strip, with met1 on top."""
    cuts("licon", 0.17, 0.17, x0, y0 + 0.08, x1, y1 - 0.08)
    box("li", x0, y0, x1, y1)
    cuts("mcon", 0.17, 0.19, x0, y0 + 0.08, x1, y1 - 0.08)
    box("met1", x0 - 0.06, y0 - 0.03, x1 + 0.06, y1 + 0.03)


def poly_contact(x, y):
    """Poly pad with one licon, ending in a met1 pad at (x, y)."""
    box("poly", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def tap_strip(kind, x0, y0, x1, y1):
    """Substrate (p) or well (n) tap with its met1 strap."""
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts("licon", 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    box("li", x0, y0, x1, y1)
    cuts("mcon", 0.17, 0.19, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    box("met1", x0, y0, x1, y1)


# TRANSISTORS
# Gates are vertical. Source strips (even columns) end in a met1 bar on the far side of the
# diffusion, drain strips (odd columns) in a bar beyond the gate bar. A flipped device
# mirrors about y0, so a pmos row faces the nmos row across the routing channel.

SD = 0.53


def mos(kind, x0, y0, w, l, nf, flip=False):
    sign = -1 if flip else 1

    def ybox(layer, xa, ya, xb, yb):
        box(layer, xa, y0 + sign * ya, xb, y0 + sign * yb)

    x1 = x0 + nf * l + (nf + 1) * SD
    ybox("diff", x0, 0, x1, w)
    implant = "nsdm" if kind == "n" else "psdm"
    ybox(implant, x0 - 0.125, -0.125, x1 + 0.125, w + 0.125)
    gates = [x0 + SD + i * (l + SD) for i in range(nf)]
    columns = [x0 + SD / 2 + i * (l + SD) for i in range(nf + 1)]
    for gate in gates:
        ybox("poly", gate, -0.13, gate + l, w + 0.4)
    bar_low, bar_high = w + 0.3, w + 0.65
    ybox("poly", x0 - 0.9, bar_low, gates[-1] + l, bar_high)
    if kind == "plvt":
        ybox("lvtn", gates[0] - 0.18, -0.18, gates[-1] + l + 0.18, w + 0.18)
    gate_pin = (x0 - 0.6, y0 + sign * (bar_low + bar_high) / 2)
    poly_contact(*gate_pin)

    source_bar = (-0.65, -0.35)
    drain_bar = (w + 0.95, w + 1.25)
    for i, x in enumerate(columns):
        if flip:
            cuts("licon", 0.17, 0.17, x - 0.085, y0 - w + 0.06, x + 0.085, y0 - 0.06)
            box("li", x - 0.085, y0 - w - 0.05, x + 0.085, y0 + 0.05)
            cuts("mcon", 0.17, 0.19, x - 0.085, y0 - w + 0.06, x + 0.085, y0 - 0.06)
        else:
            cuts("licon", 0.17, 0.17, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06)
            box("li", x - 0.085, y0 - 0.05, x + 0.085, y0 + w + 0.05)
            cuts("mcon", 0.17, 0.19, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06)
        if i % 2 == 0:
            ybox("met1", x - 0.145, source_bar[0], x + 0.145, w)
        else:
            ybox("met1", x - 0.145, 0.0, x + 0.145, drain_bar[1])
    sources = columns[0::2]
    drains = columns[1::2]
    ybox("met1", sources[0] - 0.145, source_bar[0], sources[-1] + 0.145, source_bar[1])
    ybox("met1", drains[0] - 0.145, drain_bar[0], drains[-1] + 0.145, drain_bar[1])
    return {
        "gate": gate_pin,
        "sources": sources, "drains": drains,
        "source_y": y0 + sign * sum(source_bar) / 2,
        "drain_y": y0 + sign * sum(drain_bar) / 2,
        "right": x1,
    }


# SINK ARRAY
# Each stripe is one unit finger (W=1) of a sink: VSS contact, two L=18 gates with the mid
# node between them, the cascode node, the L=1 cascode gate and the drain. Both long gates
# and the cascode gate are one poly bar each across all stripes, since they share a net.

PITCH = 1.6
Y_GATE1 = (0.9, 18.9)
Y_MID = (18.9, 21.9)
Y_GATE2 = (21.9, 39.9)
Y_CASCODE = (39.9, 42.9)
Y_GATE3 = (42.9, 43.9)
Y_DRAIN = (43.9, 46.9)
TRACK_PITCH = 0.5


def track_y(region, slot):
    return region[0] + 0.5 + slot * TRACK_PITCH


stripes = "D" * SINK_DUMMIES + SINK_ORDER + "D" * SINK_DUMMIES
devices = "A1234"
last_of = {name: stripes.rindex(name) for name in devices}
sink_left = 0.0
# Substrate tap columns split the array into three groups of 13 stripes, placed
# symmetrically so that the centroids stay put. Without them the middle of each 18 um gate
# lies more than 15 um from a tap (latch-up rule LU.2).
TAP_GAP = 3.0
GROUP = 13
stripe_x = [sink_left + i * PITCH + (i // GROUP) * (TAP_GAP - PITCH) for i in range(len(stripes))]
sink_right = stripe_x[-1]
tap_columns = ([sink_left - 1.5] + [stripe_x[GROUP * g] - TAP_GAP / 2 for g in (1, 2)]
               + [sink_right + 1.5])

drain_gate_y = track_y(Y_DRAIN, devices.index("A"))
for i, (name, x) in enumerate(zip(stripes, stripe_x)):
    full = name != "D" and i != last_of[name]
    top_y = Y_DRAIN[1] if full else Y_CASCODE[1] - 0.15
    box("diff", x - 0.5, 0.0, x + 0.5, top_y)
    regions = [(0.0, Y_GATE1[0]), Y_MID, Y_CASCODE] + ([Y_DRAIN] if full else [])
    for ya, yb in regions:
        diff_contacts(x - 0.085, ya + 0.1 if ya > 0 else 0.06, x + 0.085,
                      yb - 0.1 if ya > 0 else yb - 0.15)
    if name == "D":
        # dummy: every terminal on the gate net, so that it drops out of the match
        box("met1", x - 0.145, 0.03, x + 0.145, drain_gate_y + 0.16)
        via("via1", x, drain_gate_y)
        continue
    box("met1", x - 0.145, -0.8, x + 0.145, 0.8)
    slot = devices.index(name)
    for region in (Y_MID, Y_CASCODE) + ((Y_DRAIN,) if full else ()):
        via("via1", x, track_y(region, slot))
for g in range(3):
    box("nsdm", stripe_x[GROUP * g] - 0.625, -0.125, stripe_x[GROUP * g + GROUP - 1] + 0.625,
        Y_DRAIN[1] + 0.125)
for x in tap_columns:
    for ya, yb in ((-1.9, 0.75), (Y_MID[0] + 0.15, Y_MID[1] - 0.15),
                   (Y_CASCODE[0] + 0.15, Y_CASCODE[1] - 0.15), (Y_GATE3[1] + 0.15, Y_DRAIN[1] + 1.0)):
        tap_strip("p", x - 0.25, ya, x + 0.25, yb)
    box("met1", x - 0.25, -1.4, x + 0.25, Y_DRAIN[1] + 1.0)

# poly bars, with contacts at the left end
for (ya, yb) in (Y_GATE1, Y_GATE2, Y_GATE3):
    box("poly", sink_left - 4.2, ya, sink_right + 0.63, yb)
GATE_SPINE = sink_left - 3.0
IREF_SPINE = sink_left - 5.4
RES_X = sink_left - 8.0
RES_Y = 32.0
for ya, yb in (Y_GATE1, Y_GATE2):
    for y in (ya + 1.0, (ya + yb) / 2, yb - 1.0):
        poly_contact(GATE_SPINE, y)
box("poly", IREF_SPINE - 0.25, Y_GATE3[0], sink_left - 4.0, Y_GATE3[1])
poly_contact(IREF_SPINE, (Y_GATE3[0] + Y_GATE3[1]) / 2)

# channel tracks
for region in (Y_MID, Y_CASCODE, Y_DRAIN):
    for slot in range(len(devices)):
        y = track_y(region, slot)
        box("met2", sink_left - 0.16, y - 0.13, sink_right + 0.16, y + 0.13)

# VSS bar and substrate tap under the array
box("met1", sink_left - 2.0, -1.4, sink_right + 1.0, -0.6)
tap_strip("p", sink_left - 2.0, -2.6, sink_right + 2.0, -1.9)
box("met1", sink_left - 2.0, -2.6, sink_right + 1.0, -0.6)
tap_strip("p", sink_left - 2.0, Y_DRAIN[1] + 1.0, sink_right + 2.5, Y_DRAIN[1] + 1.6)

# gate net: poly pads, the input's drain track and the resistor's lower end
box("met1", GATE_SPINE - 0.16, RES_Y - 36.15, GATE_SPINE + 0.16, drain_gate_y + 0.16)
box("met2", GATE_SPINE - 0.16, drain_gate_y - 0.13, sink_left, drain_gate_y + 0.13)
via("via1", GATE_SPINE, drain_gate_y)

# RESISTOR
# res_high_po_0p35 of L=70, drawn as the kit's generator draws it: rpm and psdm over the
# body, 0.19 x 2.0 contacts at each head.


def resistor(x, y):
    box("poly", x - 0.175, y - 37.08, x + 0.175, y + 37.08)
    box("rpm", x - 0.635, y - 37.28, x + 0.635, y + 37.28)
    box("psdm", x - 0.285, y - 37.19, x + 0.285, y + 37.19)
    box("npc", x - 0.27, y - 37.175, x + 0.27, y + 37.175)
    box("polyres", x - 0.175, y - 35.0, x + 0.175, y + 35.0)
    for sign in (1, -1):
        box("licon", x - 0.095, y + sign * 35.0, x + 0.095, y + sign * 37.0)
        box("li", x - 0.175, y + sign * 34.92, x + 0.175, y + sign * 37.08)
        for k in range(6):
            ym = y + sign * (35.01 + 0.36 * k)
            box("mcon", x - 0.085, ym, x + 0.085, ym + sign * 0.17)
        box("met1", x - 0.125, y + sign * 34.945, x + 0.125, y + sign * 37.05)
    return (x, y + 36.0), (x, y - 36.0)


res_top, res_bottom = resistor(RES_X, RES_Y)
box("met1", RES_X - 0.125, res_bottom[1] - 0.15, GATE_SPINE + 0.16, res_bottom[1] + 0.15)
iref_y = (Y_GATE3[0] + Y_GATE3[1]) / 2
box("met1", IREF_SPINE - 0.16, iref_y - 0.16, IREF_SPINE + 0.16, res_top[1] + 0.15)
box("met1", RES_X - 0.125, res_top[1] - 0.15, IREF_SPINE + 0.16, res_top[1] + 0.15)
label("met1", "IREF", IREF_SPINE, res_top[1])
label("met1", "VSS", sink_left + 2.0, -1.0)

# SLICES
# One slice per ramp: the RUN and RST drivers, the steering pair and the reset gate, with
# nmos below and pmos above a channel of met3 tracks.

SLICE_Y = Y_DRAIN[1] + 12.0
SLICE_X = sink_left
SLICE_WIDTH = 34.0
NROW = SLICE_Y
CHANNEL = ["drain", "run_d", "run_n", "rst_d", "rst_n", "RUN", "RST", "VSTART", "RAMP"]
CHANNEL_Y = {net: NROW + 7.2 + 0.75 * i for i, net in enumerate(CHANNEL)}
PROW = NROW + 31.0
slices = []


def stub(x, y_from, net_y):
    box("met2", x - 0.13, min(y_from, net_y) - 0.13, x + 0.13, max(y_from, net_y) + 0.13)
    via("via2", x, net_y)


for k in range(4):
    x = SLICE_X + k * SLICE_WIDTH + 1.5
    inverters = [("RUN", "run_n", 0.42, 0.84), ("run_n", "run_d", 0.42, 0.84),
                 ("RST", "rst_n", 1.0, 2.0), ("rst_n", "rst_d", 0.42, 0.84)]
    for net_in, net_out, wn, wp in inverters:
        n = mos("n", x, NROW, wn, 0.15, 1)
        p = mos("p", x, PROW, wp, 0.15, 1, flip=True)
        gate_x = n["gate"][0]
        box("met2", gate_x - 0.13, n["gate"][1] - 0.13, gate_x + 0.13, p["gate"][1] + 0.13)
        via("via1", *n["gate"]), via("via1", *p["gate"])
        via("via2", gate_x, CHANNEL_Y[net_in])
        out_x = n["drains"][0]
        box("met2", out_x - 0.13, n["drain_y"] - 0.13, out_x + 0.13, p["drain_y"] + 0.13)
        via("via1", out_x, n["drain_y"]), via("via1", out_x, p["drain_y"])
        via("via2", out_x, CHANNEL_Y[net_out])
        source_x = n["sources"][0]
        box("met1", source_x - 0.13, NROW - 2.0, source_x + 0.13, n["source_y"])
        box("met1", source_x - 0.13, p["source_y"], source_x + 0.13, PROW + 2.0)
        x = n["right"] + 1.6

    steer_ramp = mos("n", x, NROW, 1.0, 0.15, 1)
    x = steer_ramp["right"] + 1.6
    steer_start = mos("n", x, NROW, 1.0, 0.15, 1)
    x = steer_start["right"] + 1.6
    reset_n = mos("n", x, NROW, 5.0, 0.15, 2)
    x = reset_n["right"] + 1.6
    reset_p = mos("plvt", x, PROW, 15.0, 0.35, 10, flip=True)

    for device, gate_net, drain_net, source_net in (
            (steer_ramp, "run_d", "RAMP", "drain"), (steer_start, "run_n", "VSTART", "drain"),
            (reset_n, "rst_d", "RAMP", "VSTART"), (reset_p, "rst_n", "RAMP", "VSTART")):
        via("via1", *device["gate"])
        stub(device["gate"][0], device["gate"][1], CHANNEL_Y[gate_net])
        via("via1", device["drains"][0], device["drain_y"])
        stub(device["drains"][0], device["drain_y"], CHANNEL_Y[drain_net])
        via("via1", device["sources"][0], device["source_y"])
        stub(device["sources"][0], device["source_y"], CHANNEL_Y[source_net])

    left = SLICE_X + k * SLICE_WIDTH
    right = left + SLICE_WIDTH - 1.0
    for net, y in CHANNEL_Y.items():
        box("met3", left + 0.5, y - 0.2, right, y + 0.2)
    slices.append({"left": left, "right": right})
    label("met3", f"RUN{k + 1}", left + 1.0, CHANNEL_Y["RUN"])
    label("met3", f"RST{k + 1}", left + 1.0, CHANNEL_Y["RST"])
    label("met3", f"VSTART{k + 1}", left + 1.0, CHANNEL_Y["VSTART"])

slices_right = SLICE_X + 4 * SLICE_WIDTH

# rails and taps: VSS under the nmos row, VDD over the pmos row in one nwell
box("met1", SLICE_X, NROW - 2.6, slices_right, NROW - 1.4)
tap_strip("p", SLICE_X, NROW - 2.5, slices_right, NROW - 1.5)
box("met1", SLICE_X, PROW + 1.4, slices_right, PROW + 2.6)
tap_strip("n", SLICE_X + 0.4, PROW + 1.5, slices_right - 0.4, PROW + 2.5)
box("nwell", SLICE_X - 0.2, PROW - 17.6, slices_right + 0.2, PROW + 2.9)

# a second well tap under the pmos row keeps the 15 um reset pfets within 15 um of a tap
tap_strip("n", SLICE_X + 0.4, PROW - 17.2, slices_right - 0.4, PROW - 16.8)
for k in range(5):
    x = SLICE_X + k * SLICE_WIDTH - 0.6 if k else SLICE_X + 0.2
    box("met1", x - 0.2, PROW - 17.2, x + 0.2, PROW + 2.6)
label("met1", "VDD", SLICE_X + 2.0, PROW + 2.0)

# VSS from the sink array to the slice rail, outside the tracks on the right
spine_x = sink_right + 2.0
box("met1", spine_x - 0.5, -2.6, spine_x + 0.5, NROW - 1.4)
box("met1", sink_right + 1.0, -2.6, spine_x + 0.5, -0.6)

# drains from the sink array to the slices: up, across, up, nesting so that no two cross
for k in range(4):
    slot = devices.index(str(k + 1))
    tap_x = sink_left + 4.0 + PITCH * k
    band_y = Y_DRAIN[1] + 9.0 - 1.2 * k
    via("via2", tap_x, track_y(Y_DRAIN, slot))
    box("met3", tap_x - 0.2, track_y(Y_DRAIN, slot), tap_x + 0.2, band_y + 0.2)
    end_x = slices[k]["left"] + 0.9 if k else tap_x
    box("met3", min(tap_x, end_x) - 0.2, band_y - 0.2, max(tap_x, end_x) + 0.2, band_y + 0.2)
    box("met3", end_x - 0.2, band_y - 0.2, end_x + 0.2, CHANNEL_Y["drain"] + 0.2)

# CAPACITOR ARRAY
# 8 x 10 units of 22 x 22 um inside a ring of dummies. Units pair through the array's
# centre, so each ramp's 20 units share one centroid. Each column has a channel of four
# met4 tracks on its left, each between VSS shields; a met5 hop joins a unit's top plate
# to its ramp's track. Unshielded tracks coupled neighbouring ramps by 0.25 pF, and the
# first channel's ramp 1 track sat beside the dummy column.

UNIT = 22.0
CAP_COLUMNS, CAP_ROWS = 10, 12
COLUMN_PITCH = UNIT + 10.4
ROW_PITCH = UNIT + 1.6
CAP_X = SLICE_X + 2.5
CAP_Y = PROW + 20.0
TRACK_WIDTH = 1.2
TRACK_STEP = 2.4
SHIELD = 0.4


def ramp_of(row, column):
    """Ramp (1 to 4) of an inner unit, or 0 for the dummy ring."""
    if row in (0, CAP_ROWS - 1) or column in (0, CAP_COLUMNS - 1):
        return 0
    r, c = row - 1, column - 1
    inner_rows, inner_columns = CAP_ROWS - 2, CAP_COLUMNS - 2
    if r >= inner_rows // 2:
        r, c = inner_rows - 1 - r, inner_columns - 1 - c
    return (r + c) % 4 + 1


def unit_origin(row, column):
    return CAP_X + 8.0 + column * COLUMN_PITCH, CAP_Y + row * ROW_PITCH


def channel_x(column, ramp):
    x, _ = unit_origin(0, column)
    return x - 1.6 - (4 - ramp) * TRACK_STEP


def shield_x(column):
    """Centres of the VSS shields left of a column: its own, then one left of each track."""
    x, _ = unit_origin(0, column)
    own = [x - 0.4]
    if column == 0:
        return own
    return own + [channel_x(column, ramp) - 1.2 for ramp in range(1, 5)]


plane_x0 = CAP_X + 8.0 - 0.2 - 10.8
plane_x1 = unit_origin(0, CAP_COLUMNS - 1)[0] + UNIT + 2.0
plane_y0 = CAP_Y - 0.2 - 1.0
plane_y1 = CAP_Y + (CAP_ROWS - 1) * ROW_PITCH + UNIT + 2.0
box("met3", plane_x0, plane_y0, plane_x1, plane_y1)

for row in range(CAP_ROWS):
    for column in range(CAP_COLUMNS):
        x, y = unit_origin(row, column)
        ramp = ramp_of(row, column)
        box("capm", x, y, x + UNIT, y + UNIT)
        box("met4", x + 0.2, y + 0.2, x + UNIT - 0.2, y + UNIT - 0.2)
        cuts("via3", 0.2, 2.0, x + 0.6, y + 0.6, x + UNIT - 0.6, y + UNIT - 0.6)
        if ramp == 0:
            # dummy: top plate bridged to its own VSS shield
            box("met4", x - 0.6, y + 0.2, x + 1.0, y + UNIT - 0.2)
            continue
        hop_y = y + UNIT / 2
        track = channel_x(column, ramp)
        box("met5", track - 0.8, hop_y - 0.8, x + 2.0, hop_y + 0.8)
        box("via4", x + 0.8, hop_y - 0.4, x + 1.6, hop_y + 0.4)
        via("via4", track, hop_y)

# ramp risers sit where no channel track runs
track_spans = [(min(shield_x(column)) - 1.2, max(shield_x(column)) + 1.2)
               for column in range(CAP_COLUMNS)]
for entry in slices:
    x = entry["right"] - 1.5
    while any(a < x < b for a, b in track_spans):
        x -= 0.5
    entry["ramp_x"] = x

# tracks run down to four met5 trunks under the array
TRUNK_Y = [CAP_Y - 6.0 - 6.4 * (ramp - 1) for ramp in range(1, 5)]
trunk_x1 = unit_origin(0, CAP_COLUMNS - 1)[0]
for column in range(1, CAP_COLUMNS - 1):
    top_y = CAP_Y + (CAP_ROWS - 1) * ROW_PITCH
    for ramp in range(1, 5):
        track = channel_x(column, ramp)
        box("met4", track - TRACK_WIDTH / 2, TRUNK_Y[ramp - 1] - 0.6, track + TRACK_WIDTH / 2, top_y)
        via("via4", track, TRUNK_Y[ramp - 1])
trunk_x0 = min(entry["ramp_x"] for entry in slices) - 0.8
for ramp in range(1, 5):
    y = TRUNK_Y[ramp - 1]
    box("met5", trunk_x0, y - 0.8, trunk_x1, y + 0.8)
    label("met5", f"RAMP{ramp}", trunk_x1 - 2.0, y)
for column in range(CAP_COLUMNS):
    for x in shield_x(column):
        box("met4", x - SHIELD / 2, TRUNK_Y[3] - 0.6, x + SHIELD / 2, plane_y1 - 1.0)
        cuts("via3", 0.2, 4.8, x - 0.1, plane_y0 + 0.5, x + 0.1, plane_y1 - 1.5)

# shields between rows: side by side, units of different ramps coupled 0.5 to 1 fF each
for row in range(CAP_ROWS - 1):
    y = CAP_Y + row * ROW_PITCH + UNIT + (ROW_PITCH - UNIT) / 2
    for column in range(CAP_COLUMNS):
        x, _ = unit_origin(0, column)
        box("met4", x - 0.6, y - SHIELD / 2, x + UNIT + 0.2, y + SHIELD / 2)
        cuts("via3", 0.2, 4.8, x + 1.0, y - 0.1, x + UNIT - 1.0, y + 0.1)

# ramp risers from each slice's RAMP track up to its trunk
for ramp in range(1, 5):
    x = slices[ramp - 1]["ramp_x"]
    y = CHANNEL_Y["RAMP"]
    via("via3", x, y)
    box("met4", x - 0.6, y - 0.2, x + 0.6, TRUNK_Y[ramp - 1])
    via("via4", x, TRUNK_Y[ramp - 1])

# VSS: the plane down the left edge to the sink array's bar
spine_left = plane_x0 + 0.5
box("met4", spine_left - 0.5, -2.6, spine_left + 1.5, plane_y1 - 1.0)
for y in (plane_y0 + 1.0, plane_y1 - 2.0):
    cuts("via3", 0.2, 0.2, spine_left - 0.3, y - 0.6, spine_left + 1.3, y + 0.6)
box("met1", spine_left - 0.5, -2.6, sink_left - 1.0, -1.4)
for y in (-2.3, -1.7):
    for dx in (0.0, 1.0):
        stack(spine_left + dx, y, "met4")
box("met2", spine_left - 0.3, -2.6, spine_left + 1.3, -1.4)
box("met3", spine_left - 0.3, -2.6, spine_left + 1.3, -1.4)

# met5 shields between the trunks and outside them, from the spine
for ramp in range(0, 5):
    y = TRUNK_Y[0] + 3.2 - 6.4 * ramp
    box("met5", spine_left - 0.3, y - 0.8, trunk_x1, y + 0.8)
    via("via4", spine_left + 0.5, y)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ramp_generator.gds"
layout.write(out)
