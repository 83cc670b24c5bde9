import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut size, cut space and worst enclosure for the cut above each metal; via_stack spaces
# the cuts of a large array wider than the least space
CUTS = {"Metal1": (0.19, 0.29, 0.05), "Metal2": (0.19, 0.29, 0.05), "Metal3": (0.19, 0.29, 0.05),
        "Metal4": (0.19, 0.29, 0.05), "Metal5": (0.42, 0.42, 0.42), "TopMetal1": (0.9, 1.06, 0.5)}

layout = pya.Layout()
layout.dbu = 0.001
bias = layout.create_cell("lna_bias")


def rect(layer, x1, y1, x2, y2):
    bias.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    bias.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def label(net, layer, x, y):
    bias.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, x, y))


def cut_count(length, metal):
    size, space, enclosure = CUTS[metal]
    return max(1, int((length - 2 * enclosure + space) / (size + space) + 1e-6))


def stack(bottom, top, x1, y1, x2, y2):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    params = {"b_layer": bottom, "t_layer": top}
    for metal in levels[:-1]:
        key = {"Metal5": "vt1", "TopMetal1": "vt2"}.get(metal, "vn")
        params[f"{key}_columns"] = cut_count(x2 - x1, metal)
        params[f"{key}_rows"] = cut_count(y2 - y1, metal)

    # drop cuts until the stack's own metal fits in the box
    while True:
        cell = layout.create_cell("via_stack", "SG13_dev", params)
        box = cell.dbbox()
        if box.width() <= x2 - x1 + 1e-6 and box.height() <= y2 - y1 + 1e-6:
            break
        for key in [key for key in params if key.endswith("_columns" if box.width() > x2 - x1 else "_rows")]:
            params[key] = max(1, params[key] - 1)
    centre = [round((a + b) / 2 / 0.005) * 0.005 for a, b in ((x1, x2), (y1, y2))]
    bias.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(*centre)))


def via12(x, y, rows=2, columns=1):
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": columns, "vn_rows": rows}, x, y)


def capacitor(x, y, width, length):
    place("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, x + 0.6, y + 0.6)
    return x, y, x + width + 1.2, y + length + 1.2


def pitch(length):
    return length + 0.38


def device(kind, x, y, finger, number, length):
    place(kind, {"w": f"{finger * number:g}u", "l": f"{length:g}u", "ng": number}, x, y)
    return x + 0.30 + pitch(length) * number


def strip_x(x, k, length):
    return x + 0.15 + pitch(length) * k


def strip(x, k, length, y1, y2):
    centre = strip_x(x, k, length)
    rect("Metal1", centre - 0.08, y1, centre + 0.08, y2)


def gate_bar(columns, y, number, length, finger, top=True):
    # the PCell leaves its gates bare, so a poly bar with a contact on each finger is drawn
    # past one end of the fingers, with Metal1 over the contacts
    centres = [x + 0.34 + length / 2 + pitch(length) * j for x in columns for j in range(number)]
    half = max(0.15, length / 2)
    bar = y + finger + 0.18 if top else y - 0.48
    rect("GatPoly", centres[0] - half, bar, centres[-1] + half, bar + 0.30)
    for centre in centres:
        rect("Cont", centre - 0.08, bar + 0.07, centre + 0.08, bar + 0.23)
    rect("Metal1", centres[0] - 0.15, bar + 0.01, centres[-1] + 0.15, bar + 0.29)
    return bar + 0.01, bar + 0.29


def resistor(x, y, width, length, horizontal=False):
    # the Metal1 heads of an rppd bar whose body starts at x, y
    if horizontal:
        place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"}, x + length, y, 1)
        return (x - 0.43, y + 0.02, x - 0.13, y + width - 0.02), \
            (x + length + 0.13, y + 0.02, x + length + 0.43, y + width - 0.02)
    place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"}, x, y)
    return (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13), \
        (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)


def ntap_ring(x1, y1, x2, y2):
    place("ntap1", {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y1)
    place("ntap1", {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y2 - 1.0)
    place("ntap1", {"w": "1u", "l": f"{y2 - y1 - 2.0:g}u"}, x1, y1 + 1.0)
    place("ntap1", {"w": "1u", "l": f"{y2 - y1 - 2.0:g}u"}, x2 - 1.0, y1 + 1.0)
    rect("Metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y1 + 0.92)
    rect("Metal1", x1 + 0.08, y2 - 0.92, x2 - 0.08, y2 - 0.08)
    rect("Metal1", x1 + 0.08, y1 + 0.08, x1 + 0.92, y2 - 0.08)
    rect("Metal1", x2 - 0.92, y1 + 0.08, x2 - 0.08, y2 - 0.08)
    rect("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)


def guard_ring(x1, y1, x2, y2):
    place("ptap1", {"w": f"{x2 - x1:g}u", "l": "0.78u"}, x1, y1)
    place("ptap1", {"w": f"{x2 - x1:g}u", "l": "0.78u"}, x1, y2 - 0.78)
    place("ptap1", {"w": "0.78u", "l": f"{y2 - y1 - 1.56:g}u"}, x1, y1 + 0.78)
    place("ptap1", {"w": "0.78u", "l": f"{y2 - y1 - 1.56:g}u"}, x2 - 0.78, y1 + 0.78)

    # abutted ptap1 bars do not meet on Metal1, so the ring's Metal1 runs over the joints
    rect("Metal1", x1 + 0.14, y1 + 0.14, x2 - 0.14, y1 + 0.64)
    rect("Metal1", x1 + 0.14, y2 - 0.64, x2 - 0.14, y2 - 0.14)
    rect("Metal1", x1 + 0.14, y1 + 0.14, x1 + 0.64, y2 - 0.14)
    rect("Metal1", x2 - 0.64, y1 + 0.14, x2 - 0.14, y2 - 0.14)


def dummy_column(kind, x, low, high, finger, number, length):
    # a dummy at the end of each row, gates and diffusions tied together in the gap between the rows
    device(kind, x, low, finger, number, length)
    device(kind, x, high, finger, number, length)
    gate_bar([x], low, number, length, finger, top=True)
    gate_bar([x], high, number, length, finger, top=False)
    rect("Metal1", x + 0.02, low + finger + 0.19, x + 0.28 + pitch(length) * number, high - 0.19)
    for k in range(number + 1):
        strip(x, k, length, low + finger, high)


def plate(x, width, low, high, finger, length, lower_strips, upper_strips):
    # one row's drains meet the other row's sources on a plate between the rows
    rect("Metal1", x + 0.02, low + finger + 0.4, x + width - 0.02, high - 0.4)
    for k in lower_strips:
        strip(x, k, length, low + finger, low + finger + 0.4)
    for k in upper_strips:
        strip(x, k, length, high - 0.4, high)


def drop(net, x, top, width=0.3):
    # Metal2 from a device down to its channel track
    low, high = TRACKS[net]
    rect("Metal2", x - width / 2, low, x + width / 2, top)
    stack("Metal2", "Metal3", x - max(width, 0.4) / 2, low, x + max(width, 0.4) / 2, high)


def lift(net, x, width=0.4):
    # Metal4 from the stack band under the pmos ring down to a channel track
    low, high = TRACKS[net]
    stack("Metal2", "Metal4", x - width / 2, STACK_BAND[0], x + width / 2, STACK_BAND[1])
    rect("Metal4", x - width / 2, low, x + width / 2, STACK_BAND[1])
    stack("Metal3", "Metal4", x - width / 2, low, x + width / 2, high)


# nmos area
nmos_right = 66.8
nmos_top = 13.18
guard_ring(0.0, 0.0, nmos_right, nmos_top)
label("vss", "Metal1", 0.4, 6.0)

source_track = (1.5, 2.1)
nsrc_track = (1.1, 2.3)
TRACKS = {net: (14.0 + i, 14.5 + i) for i, net in
          enumerate(["dsense", "sense", "ndet", "pdet", "pcasc", "pgate", "ngate", "ibias_lna"])}
STACK_BAND = (25.0, 25.8)

# main pair under its cascodes, 1:4 in a common-centroid row. each unit's two fingers sit between
# two dummy fingers on one active at the fingers' pitch, so that no finger is an edge finger. the
# dummies are tied to the unit's source, the lower ones through a gate pad under the gate line and
# the cascode's onto the plate
pair_low, pair_high, pair_finger, pair_length = 3.4, 8.1, 3.0, 0.13
pair_unit = 0.30 + 4 * pitch(pair_length)
pair_columns = [6.7 + (pair_unit + 0.35) * j for j in range(5)]
pair_roles = ["xm2", "xm2", "xm1", "xm2", "xm2"]
pair_main = list(pair_columns)

for x, role in zip(pair_columns, pair_roles):
    device("nmos", x, pair_low, pair_finger, 4, pair_length)
    device("nmos", x, pair_high, pair_finger, 4, pair_length)
    plate(x, pair_unit, pair_low, pair_high, pair_finger, pair_length, [2], [0, 1, 3, 4])

    # dummy gates
    for k in (0, 3):
        gate_bar([x + pitch(pair_length) * k], pair_high, 1, pair_length, pair_finger, top=False)
        rect("Metal1", strip_x(x, k, pair_length) - 0.08, pair_high - 0.47, strip_x(x, k + 1, pair_length) + 0.08,
             pair_high - 0.19)
        centre = x + 0.34 + pair_length / 2 + pitch(pair_length) * k
        rect("GatPoly", centre - pair_length / 2, pair_low - 0.75, centre + pair_length / 2, pair_low - 0.1)
        rect("GatPoly", centre - 0.15, pair_low - 1.0, centre + 0.15, pair_low - 0.7)
        rect("Cont", centre - 0.08, pair_low - 0.93, centre + 0.08, pair_low - 0.77)
        rect("Metal1", centre - 0.18, pair_low - 0.99, centre + 0.18, pair_low - 0.71)
        via12(centre, pair_low - 0.85, rows=1)

    # cascode drains up to ngate (xm11) and pgate (xm12)
    via12(strip_x(x, 2, pair_length), pair_high + 2.3)
    drop("ngate" if role == "xm1" else "pgate", strip_x(x, 2, pair_length), pair_high + 2.65, 0.2)

    # sources of the pair down to the ring (xm1) or to r1's track (xm2)
    for k in (0, 1, 3, 4):
        via12(strip_x(x, k, pair_length), pair_low + 0.8)
    if role == "xm2":
        rect("Metal2", x + 0.05, nsrc_track[0], x + pair_unit - 0.05, pair_low + 1.15)
        for x1, x2 in ((x + 0.05, x + pair_unit / 2 - 0.25), (x + pair_unit / 2 + 0.25, x + pair_unit - 0.05)):
            stack("Metal2", "Metal3", x1, nsrc_track[0], x2, nsrc_track[1])
    else:
        rect("Metal2", x + 0.05, 0.14, x + pair_unit - 0.05, pair_low + 1.15)
        for x1, x2 in ((x + 0.05, x + pair_unit / 2 - 0.25), (x + pair_unit / 2 + 0.25, x + pair_unit - 0.05)):
            stack("Metal1", "Metal2", x1, 0.14, x2, 0.64)

# nright, the drains of xm2 under xm12
right_bus = (pair_low + 3.65, pair_low + 4.05)
rect("Metal2", pair_main[0] + 0.3, right_bus[0], pair_main[-1] + 1.0, right_bus[1])
for x, role in zip(pair_columns, pair_roles):
    if role == "xm2":
        via12(x + pair_unit / 2, sum(right_bus) / 2, rows=1, columns=2)

# gate bars unit by unit, clear of the dummy fingers, joined on Metal1
ngate_line = [gate_bar([x + pitch(pair_length)], pair_low, 2, pair_length, pair_finger, top=False) for x in pair_main][0]
ncasc_line = [gate_bar([x + pitch(pair_length)], pair_high, 2, pair_length, pair_finger, top=True) for x in pair_main][0]
rect("Metal1", 5.8, ngate_line[0], pair_main[-1] + 1.0, ngate_line[1])
rect("Metal1", 5.8, ngate_line[0] - 0.13, 6.2, ngate_line[1] + 0.13)
stack("Metal1", "Metal2", 5.8, ngate_line[0] - 0.13, 6.2, ngate_line[1] + 0.13)
drop("ngate", 6.0, ngate_line[1] + 0.13, 0.4)

# clamp copy: xmk1 under xmk2, their joint nclamp on the gap between the rows
clamp_x = pair_columns[-1] + pair_unit + 0.6
device("nmos", clamp_x, pair_low, pair_finger, 1, pair_length)
device("nmos", clamp_x, pair_high, pair_finger, 1, pair_length)
nclamp_line = gate_bar([clamp_x], pair_low, 1, pair_length, pair_finger, top=True)
gate_bar([clamp_x], pair_high, 1, pair_length, pair_finger, top=True)
rect("Metal1", clamp_x + 0.255, nclamp_line[0], clamp_x + 0.79, pair_high - 0.8)
rect("Metal1", clamp_x + 0.07, pair_high - 0.8, clamp_x + 0.79, pair_high - 0.25)
strip(clamp_x, 1, pair_length, pair_low + 3.0, nclamp_line[0] + 0.1)
strip(clamp_x, 0, pair_length, pair_high - 0.3, pair_high)
strip(clamp_x, 1, pair_length, pair_high + 3.0, ncasc_line[0] + 0.1)
via12(strip_x(clamp_x, 0, pair_length), pair_low + 0.8)
rect("Metal2", clamp_x + 0.05, 0.14, clamp_x + 0.25, pair_low + 1.15)
stack("Metal1", "Metal2", clamp_x - 0.05, 0.14, clamp_x + 0.35, 0.64)

# start-up switches on nclamp: xm9 (sense, ngate) and xm26 (dsense, ndet)
xm9_x, xm26_x = 22.4, 24.6
device("nmos", xm9_x, pair_low + 2.0, 1.0, 1, 0.5)
device("nmos", xm26_x, pair_low + 2.7, 0.3, 1, 4.0)
gate_bar([xm9_x], pair_low + 2.0, 1, 0.5, 1.0, top=True)
gate_bar([xm26_x], pair_low + 2.7, 1, 4.0, 0.3, top=True)
rect("Metal1", clamp_x + 0.255, nclamp_line[0], xm26_x + 2.5, nclamp_line[1])
via12(strip_x(xm9_x, 0, 0.5), pair_low + 2.5)
via12(strip_x(xm9_x, 1, 0.5), pair_low + 2.5)
drop("ngate", strip_x(xm9_x, 0, 0.5), pair_low + 2.85, 0.2)
drop("sense", strip_x(xm9_x, 1, 0.5), pair_low + 2.85, 0.2)

# xm26's strips are only 0.3 um long, so each gets a Metal1 pad to meet the least area (M1.d)
for k in (0, 1):
    centre = strip_x(xm26_x, k, 4.0)
    via12(centre, pair_low + 2.85, rows=1)
    rect("Metal1", centre - 0.145, pair_low + 2.45, centre + 0.145, pair_low + 3.0)
drop("ndet", strip_x(xm26_x, 0, 4.0), pair_low + 2.95, 0.2)
drop("dsense", strip_x(xm26_x, 1, 4.0), pair_low + 2.95, 0.2)

# pmos cascode gate current, on ncasc beside the cascodes
xm15_x = 29.6
device("nmos", xm15_x, pair_high + 2.0, 1.0, 1, 4.5)
gate_bar([xm15_x], pair_high + 2.0, 1, 4.5, 1.0, top=True)
rect("Metal1", pair_main[0], ncasc_line[0], xm15_x + 2.6, ncasc_line[1])
via12(strip_x(xm15_x, 0, 4.5), pair_high + 2.5)
via12(strip_x(xm15_x, 1, 4.5), pair_high + 2.5)
rect("Metal2", xm15_x + 0.05, 0.14, xm15_x + 0.25, pair_high + 2.85)
stack("Metal1", "Metal2", xm15_x - 0.05, 0.14, xm15_x + 0.35, 0.64)
drop("pcasc", strip_x(xm15_x, 1, 4.5), pair_high + 2.85, 0.2)

# ncasc up to the feed resistor
ncasc_x = 19.32
stack("Metal1", "Metal2", ncasc_x - 0.2, ncasc_line[0], ncasc_x + 0.2, ncasc_line[1])

# r1: five bars up the left edge, from nsrc at the lowest to the ring at the top. magic gives each
# head 15 ohm per cut of its bar contact, against the 4.5 ohm um that the kit's model takes off
# each head in a resistance extraction, so bars 1.03 um wide (three cuts) keep the excess near 5 ohm
r1_heads = [resistor(2.0, 1.73 + 1.9 * i, 1.03, 0.5, horizontal=True) for i in range(5)]
for i in (0, 2):
    rect("Metal1", 1.0, r1_heads[i][0][1], r1_heads[i + 1][0][2], r1_heads[i + 1][0][3])
for i in (1, 3):
    rect("Metal1", r1_heads[i][1][0], r1_heads[i][1][1], 3.3, r1_heads[i + 1][1][3])
rect("Metal1", 0.14, r1_heads[4][0][1], r1_heads[4][0][2], r1_heads[4][0][3])

# nsrc from the lowest head onto a wide Metal3 track, through separate via stacks; the track runs
# over both stacks of the last unit
rect("Metal1", r1_heads[0][1][0], nsrc_track[0], 5.6, r1_heads[0][1][3])
stack("Metal1", "Metal3", *r1_heads[0][1])
for metal in ("Metal2", "Metal3"):
    rect(metal, r1_heads[0][1][0], nsrc_track[0], 5.2, r1_heads[0][1][3])
for x1, x2 in ((3.1, 4.0), (4.3, 5.2)):
    stack("Metal1", "Metal3", x1, nsrc_track[0], x2, r1_heads[0][1][3])
rect("Metal3", r1_heads[0][1][0], nsrc_track[0], pair_main[-1] + pair_unit - 0.05, nsrc_track[1])

# detector pair, 1:4 common centroid with dummies, and xm6 at its end
det_low, det_finger, det_length = 3.4, 5.0, 1.0
det_unit = 0.30 + 2 * pitch(det_length)
det_columns = [35.85 + (det_unit + 0.6) * j for j in range(7)]
det_roles = ["dummy", "xm22", "xm22", "xm21", "xm22", "xm22", "dummy"]
det_main = [x for x, role in zip(det_columns, det_roles) if role != "dummy"]
for x, role in zip(det_columns, det_roles):
    device("nmos", x, det_low, det_finger, 2, det_length)
    for k in (0, 2):
        via12(strip_x(x, k, det_length), det_low + 0.8)
    if role == "xm22":
        rect("Metal2", x + 0.05, source_track[0], x + det_unit - 0.05, det_low + 1.15)
        stack("Metal2", "Metal3", x + 0.05, source_track[0], x + det_unit - 0.05, source_track[1])
    else:
        rect("Metal2", x + 0.05, 0.14, x + det_unit - 0.05, det_low + 1.15)
        stack("Metal1", "Metal2", x + 0.05, 0.14, x + det_unit - 0.05, 0.64)
    if role == "dummy":
        gate_bar([x], det_low, 2, det_length, det_finger, top=True)
        top = det_low + det_finger
        rect("Metal1", x + 0.07, top + 0.19, x + det_unit - 0.07, top + 0.47)
        for k in range(3):
            strip(x, k, det_length, top, top + 0.3)
    else:
        via12(strip_x(x, 1, det_length), det_low + 4.0)
        drop("ndet" if role == "xm21" else "pdet", strip_x(x, 1, det_length), det_low + 4.35, 0.2)

xm6_x = det_columns[-1] + det_unit + 0.6
device("nmos", xm6_x, det_low, 2.2, 1, det_length)
ndet_line = gate_bar(det_main, det_low, 2, det_length, det_finger, top=False)
gate_bar([xm6_x], det_low, 1, det_length, 2.2, top=False)
rect("Metal1", det_main[-1], ndet_line[0], xm6_x + 1.0, ndet_line[1])
via12(strip_x(xm6_x, 0, det_length), det_low + 0.8)
rect("Metal2", xm6_x + 0.05, 0.14, xm6_x + 0.25, det_low + 1.15)
stack("Metal1", "Metal2", xm6_x - 0.05, 0.14, xm6_x + 0.35, 0.64)
via12(strip_x(xm6_x, 1, det_length), det_low + 1.6)
ibias_det_x = strip_x(xm6_x, 1, det_length)

rect("Metal1", 35.1, ndet_line[0], det_main[0] + 1.0, ndet_line[1])
rect("Metal1", 35.1, ndet_line[0] - 0.13, 35.5, ndet_line[1] + 0.13)
stack("Metal1", "Metal2", 35.1, ndet_line[0] - 0.13, 35.5, ndet_line[1] + 0.13)
drop("ndet", 35.3, ndet_line[1] + 0.13, 0.4)

# xr21 beside the detector pair, ndsrc at its foot
xr21_heads = resistor(64.2, 1.73, 1.0, 7.6)
stack("Metal1", "Metal3", *xr21_heads[0])
rect("Metal3", det_main[0], source_track[0], xr21_heads[0][2], source_track[1])
rect("Metal1", xr21_heads[1][0], xr21_heads[1][1], xr21_heads[1][2], nmos_top - 0.3)

# channel between the rings: cascode feed and pmos cascode resistors over the tracks
xrcl_heads = resistor(19.6, 22.4, 0.5, 40.0, horizontal=True)
xr3_heads = resistor(47.4, 23.9, 0.5, 13.0, horizontal=True)
stack("Metal1", "Metal2", *xrcl_heads[0])
rect("Metal2", ncasc_x - 0.15, ncasc_line[0], ncasc_x + 0.15, xrcl_heads[0][3])

pmos_bottom = 26.6
rect("Metal1", xrcl_heads[1][0], xrcl_heads[1][1], xrcl_heads[1][2], pmos_bottom + 0.5)
rect("Metal1", xr3_heads[0][0], xr3_heads[0][1], xr3_heads[0][2], pmos_bottom + 0.5)
stack("Metal1", "Metal2", *xr3_heads[1])

# pmos area: main mirror over its cascodes, xm7 on top, the detector mirror and start-up at the right
pmos_right = 79.0
pmos_height = 29.3
ntap_ring(0.0, pmos_bottom, pmos_right, pmos_bottom + pmos_height)
label("vdd", "Metal1", 0.5, pmos_bottom + 6.0)

# one pSD over the whole area, because the PCells' own pSD leave slivers between neighbours (pSD.b)
rect("pSD", 1.6, pmos_bottom + 1.6, pmos_right - 1.6, pmos_bottom + pmos_height - 1.6)

cascode_low = pmos_bottom + 2.2
mirror_low = cascode_low + 10.7
xm7_low = mirror_low + 9.2
mirror_length, mirror_finger = 0.5, 8.0
mirror_unit = 0.30 + 4 * pitch(mirror_length)
mirror_columns = [4.98 + (mirror_unit + 0.6) * j for j in range(12)]
legs = "ABCCBAABCCBA"

dummy_column("pmos", 3.2, cascode_low, mirror_low, mirror_finger, 1, mirror_length)
dummy_column("pmos", mirror_columns[-1] + mirror_unit + 0.6, cascode_low, mirror_low, mirror_finger, 1,
             mirror_length)
for x in (3.2, mirror_columns[-1] + mirror_unit + 0.6):
    for k in (0, 1):
        via12(strip_x(x, k, mirror_length), mirror_low + 6.6, rows=4)

# legs pleft, pright and pout on three Metal2 buses over the plates
leg_bus = {leg: (cascode_low + 8.5 + 0.65 * i, cascode_low + 8.9 + 0.65 * i) for i, leg in enumerate("ABC")}
for bus in leg_bus.values():
    rect("Metal2", mirror_columns[0] + 0.5, bus[0], mirror_columns[-1] + 3.3, bus[1])

cascode_net = {"A": "ngate", "B": "pgate", "C": "ibias_lna"}
for x, leg in zip(mirror_columns, legs):
    device("pmos", x, cascode_low, mirror_finger, 4, mirror_length)
    device("pmos", x, mirror_low, mirror_finger, 4, mirror_length)
    plate(x, mirror_unit, cascode_low, mirror_low, mirror_finger, mirror_length, [0, 2, 4], [1, 3])
    via12(x + mirror_unit / 2, sum(leg_bus[leg]) / 2, rows=1, columns=2)

    # mirror sources onto the vdd bar
    for k in (0, 2, 4):
        via12(strip_x(x, k, mirror_length), mirror_low + 6.6, rows=4)

    # cascode drains down through the ring to their tracks
    for k in (1, 3):
        via12(strip_x(x, k, mirror_length), cascode_low + 1.0, rows=3)
    rect("Metal2", x + 0.93, STACK_BAND[0], x + 2.89, cascode_low + 1.55)
    lift(cascode_net[leg], x + 1.91, 1.0)

rect("Metal2", 0.08, mirror_low + 5.8, mirror_columns[-1] + mirror_unit + 1.8, mirror_low + 7.4)
stack("Metal1", "Metal2", 0.08, mirror_low + 5.8, 0.92, mirror_low + 7.4)

# pmos cascode bias, xm16 at the end of the cascode row
xm16_x = mirror_columns[-1] + mirror_unit + 0.6 + 1.18 + 0.6
device("pmos", xm16_x, cascode_low, mirror_finger, 1, mirror_length)
gate_bar([xm16_x], cascode_low, 1, mirror_length, mirror_finger, top=False)
pcasc_line = gate_bar(mirror_columns, cascode_low, 4, mirror_length, mirror_finger, top=False)
rect("Metal1", mirror_columns[0], pcasc_line[0], 62.0, pcasc_line[1])
strip(xm16_x, 1, mirror_length, pcasc_line[1] - 0.1, cascode_low)
stack("Metal1", "Metal2", 61.5, pcasc_line[0] - 0.1, 62.0, pcasc_line[1] + 0.1)
drop("pcasc", 61.75, pcasc_line[1] + 0.1, 0.4)

via12(strip_x(xm16_x, 0, mirror_length), cascode_low + 1.0, rows=3)
pdrop_x = strip_x(xm16_x, 0, mirror_length)
rect("Metal2", pdrop_x - 0.15, xr3_heads[1][1], pdrop_x + 0.15, cascode_low + 1.5)
rect("Metal2", pdrop_x - 0.15, xr3_heads[1][1], xr3_heads[1][2], xr3_heads[1][3])

# pgate: mirror gates, down the left edge on Metal4 to its track
pgate_line = gate_bar(mirror_columns, mirror_low, 4, mirror_length, mirror_finger, top=True)
rect("Metal1", 1.4, pgate_line[0], mirror_columns[-1], pgate_line[1])
stack("Metal1", "Metal4", 1.4, pgate_line[0] - 0.2, 2.2, pgate_line[1] + 0.2)
rect("Metal4", 1.4, TRACKS["pgate"][0], 2.2, pgate_line[1])
stack("Metal3", "Metal4", 1.4, TRACKS["pgate"][0], 2.2, TRACKS["pgate"][1])

# xm7, the detector line's diode, with srep on top to xr7 and ibias_det below
xm7_x = 3.45
xm7_right = device("pmos", xm7_x, xm7_low, 5.0, 40, 1.0)
xm7_line = gate_bar([xm7_x], xm7_low, 40, 1.0, 5.0, top=False)
for k in range(41):
    via12(strip_x(xm7_x, k, 1.0), xm7_low + (3.8 if k % 2 == 0 else 1.2), rows=3)
rect("Metal2", xm7_x + 0.05, xm7_low + 3.25, xm7_right - 0.05, xm7_low + 4.35)
rect("Metal2", xm7_x + 1.43, xm7_low + 0.65, ibias_det_x + 0.2, xm7_low + 1.75)
rect("Metal1", xm7_x + 0.2, xm7_line[0], xm7_right + 0.75, xm7_line[1])
rect("Metal1", xm7_right + 0.35, xm7_line[0], xm7_right + 0.75, xm7_low + 1.55)
via12(xm7_right + 0.55, xm7_low + 1.2)
rect("Metal2", ibias_det_x - 0.2, det_low + 1.25, ibias_det_x + 0.2, xm7_low + 1.75)
label("ibias_det", "Metal2", ibias_det_x, 20.0)

pmos_top = pmos_bottom + pmos_height
xr7_heads = resistor(6.0, pmos_top + 1.2, 5.0, 30.7, horizontal=True)
stack("Metal1", "Metal2", *xr7_heads[0])
rect("Metal2", xr7_heads[0][0] - 0.1, xm7_low + 3.25, xr7_heads[0][2] + 0.1, xr7_heads[0][3])
rect("Metal1", xr7_heads[1][0], pmos_top - 0.5, xr7_heads[1][2], xr7_heads[1][3])

# substrate tap over xr7, tied to the guard ring by a strap outside the left edge
xr7_tap = pmos_top + 6.75
place("ptap1", {"w": "40u", "l": "0.78u"}, -1.8, xr7_tap)
rect("Metal1", -1.8, 5.0, 0.64, 6.0)
stack("Metal1", "Metal2", -1.8, 5.0, -1.2, 6.0)
rect("Metal2", -1.7, 5.0, -1.3, xr7_tap + 0.69)
stack("Metal1", "Metal2", -1.7, xr7_tap + 0.09, -1.3, xr7_tap + 0.69)

# detector mirror, xm23 beside xm24, above the start-up devices
det_mirror_low = pmos_bottom + 5.8
xm23_x, xm24_x = 64.4, 70.82
device("pmos", xm23_x, det_mirror_low, 10.0, 4, 1.0)
device("pmos", xm24_x, det_mirror_low, 10.0, 4, 1.0)
pdet_line = gate_bar([xm23_x, xm24_x], det_mirror_low, 4, 1.0, 10.0, top=False)
for x in (xm23_x, xm24_x):
    for k in (0, 2, 4):
        via12(strip_x(x, k, 1.0), det_mirror_low + 8.0, rows=4)
    for k in (1, 3):
        via12(strip_x(x, k, 1.0), det_mirror_low + 1.4, rows=3)
rect("Metal2", xm23_x + 0.05, det_mirror_low + 7.2, pmos_right - 0.08, det_mirror_low + 8.8)
stack("Metal1", "Metal2", pmos_right - 0.92, det_mirror_low + 7.2, pmos_right - 0.08, det_mirror_low + 8.8)

# start-up devices: xm8 and xm10 for the main loop, xm27 and xm25 for the detector loop
small_low = pmos_bottom + 2.2
small = {"xm8": (64.4, 0.5), "xm10": (66.6, 0.5), "xm27": (69.0, 0.5), "xm25": (71.4, 1.0)}
pads = {}
for name, (x, length) in small.items():
    device("pmos", x, small_low, 1.0, 1, length)
    pads[name] = gate_bar([x], small_low, 1, length, 1.0, top=True)
    strip(x, 0, length, pmos_bottom + 0.5, small_low)


def gate_x(name):
    x, length = small[name]
    return x + 0.34 + length / 2


def drain_x(name):
    x, length = small[name]
    return strip_x(x, 1, length)


tie = (small_low + 1.75, small_low + 2.03)

# pgate to xm8's gate
rect("Metal1", 63.95, pads["xm8"][0], gate_x("xm8") + 0.15, pads["xm8"][1])
via12(64.1, sum(pads["xm8"]) / 2, rows=1)
rect("Metal2", 64.0, STACK_BAND[0], 64.2, sum(pads["xm8"]) / 2 + 0.1)
lift("pgate", 64.1)

# sense: xm8's drain to xm10's gate
rect("Metal1", drain_x("xm8") - 0.08, small_low + 1.0, drain_x("xm8") + 0.08, tie[1])
rect("Metal1", drain_x("xm8") - 0.08, tie[0], gate_x("xm10") + 0.15, tie[1])
rect("Metal1", gate_x("xm10") - 0.15, pads["xm10"][0], gate_x("xm10") + 0.15, tie[1])
via12(66.05, sum(tie) / 2, rows=1)
rect("Metal2", 65.95, STACK_BAND[0], 66.15, sum(tie) / 2 + 0.1)
lift("sense", 66.05)

# ngate from xm10's drain
via12(drain_x("xm10"), small_low + 0.5)
rect("Metal2", drain_x("xm10") - 0.1, STACK_BAND[0], drain_x("xm10") + 0.1, small_low + 0.85)
lift("ngate", drain_x("xm10"))

# ndet from xm27's drain and xm23's drains
via12(drain_x("xm27"), small_low + 0.5)
rect("Metal2", drain_x("xm27") - 0.1, STACK_BAND[0], drain_x("xm27") + 0.1, det_mirror_low + 1.95)
rect("Metal2", strip_x(xm23_x, 1, 1.0) - 0.1, det_mirror_low + 0.85, drain_x("xm27") + 0.1,
     det_mirror_low + 1.95)
lift("ndet", drain_x("xm27"))

# dsense: xm25's drain to xm27's gate
rect("Metal1", drain_x("xm25") - 0.08, small_low + 1.0, drain_x("xm25") + 0.08, tie[1])
rect("Metal1", gate_x("xm27") - 0.15, tie[0], drain_x("xm25") + 0.08, tie[1])
rect("Metal1", gate_x("xm27") - 0.15, pads["xm27"][0], gate_x("xm27") + 0.15, tie[1])
via12(71.0, sum(tie) / 2, rows=1)
rect("Metal2", 70.9, STACK_BAND[0], 71.1, sum(tie) / 2 + 0.1)
lift("dsense", 71.0)

# pdet: xm24's drains, both mirror gates and xm25's gate
pdet_x = gate_x("xm25")
rect("Metal1", pdet_x - 0.24, pads["xm25"][0], pdet_x + 0.24, pads["xm25"][1])
via12(pdet_x, sum(pads["xm25"]) / 2, rows=1)
rect("Metal2", strip_x(xm24_x, 1, 1.0) - 0.1, det_mirror_low + 0.85, strip_x(xm24_x, 3, 1.0) + 0.1,
     det_mirror_low + 1.95)
rect("Metal2", pdet_x - 0.1, STACK_BAND[0], pdet_x + 0.1, det_mirror_low + 1.95)
stack("Metal1", "Metal2", pdet_x - 0.2, pdet_line[0], pdet_x + 0.2, pdet_line[1])
lift("pdet", pdet_x)

# tracks across the channel
extent = {"dsense": (28.9, 71.3), "sense": (23.2, 66.3), "ndet": (24.5, 70.3), "pdet": (40.8, 72.5),
          "pcasc": (34.4, 62.0), "pgate": (1.4, 64.4), "ngate": (5.8, 67.9), "ibias_lna": (6.0, 57.0)}
for net, (x1, x2) in extent.items():
    rect("Metal3", x1, TRACKS[net][0], x2, TRACKS[net][1])
label("ibias_lna", "Metal3", 30.0, sum(TRACKS["ibias_lna"]) / 2)

# sense node capacitors over the nmos area, top plates up from the sense tracks, bottom plates to the ring
sense_cap = capacitor(21.0, 4.6, 5.0, 5.0)
dsense_cap = capacitor(28.0, 4.6, 5.0, 5.0)
rect("Metal5", sense_cap[2], sense_cap[1], dsense_cap[0], sense_cap[3])
rect("Metal5", 25.0, 0.14, 29.0, sense_cap[1])
stack("Metal1", "Metal5", 25.0, 0.14, 29.0, 0.64)
for net, x, cap in (("sense", 26.0, sense_cap), ("dsense", 31.0, dsense_cap)):
    centre = sum(TRACKS[net]) / 2
    place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"}, x, centre)
    rect("TopMetal1", x - 0.82, cap[3] - 2.6, x + 0.82, centre + 0.82)

# decoupling capacitors over the mirrors, top plates to the ring
pgate_cap = capacitor(1.5, pmos_bottom + 3.0, 15.0, 15.0)
stack("Metal4", "Metal5", 1.4, pmos_bottom + 5.0, 2.2, pmos_bottom + 6.0)
rect("Metal1", -0.8, pmos_bottom + 8.0, 0.92, pmos_bottom + 12.0)
stack("Metal1", "TopMetal1", -0.8, pmos_bottom + 8.0, 0.85, pmos_bottom + 12.0)
rect("TopMetal1", -0.8, pmos_bottom + 8.0, pgate_cap[0] + 2.0, pmos_bottom + 12.0)

pdet_cap = capacitor(61.3, pmos_bottom + 3.0, 15.0, 15.0)
stack("Metal2", "Metal5", strip_x(xm24_x, 2, 1.0) - 0.6, det_mirror_low + 0.85, strip_x(xm24_x, 3, 1.0) + 0.1,
      det_mirror_low + 1.95)
rect("Metal1", pmos_right - 0.92, pmos_bottom + 8.0, pmos_right + 1.2, pmos_bottom + 12.0)
stack("Metal1", "TopMetal1", pmos_right - 0.85, pmos_bottom + 8.0, pmos_right + 1.2, pmos_bottom + 12.0)
rect("TopMetal1", pdet_cap[2] - 2.0, pmos_bottom + 8.0, pmos_right + 1.2, pmos_bottom + 12.0)

layout.write(output)
