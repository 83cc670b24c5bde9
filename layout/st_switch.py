import math

import pya

# unit counts, fingers and decap sides as in the netlist
UNITS = {"xrser": 16, "xrsh": 98, "xrd1": 8, "xrd2": 6, "xrd3": 6, "xrd4": 6}
SERIES_FINGERS = 200
SHUNT_FINGERS = 50
TRACK_FINGERS = 30
SERIES_GATE_CAP = 36.8
TRACK_GATE_CAP = 26.0
ROWS = 3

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

FINGER = 4.0
PITCH = 0.51

# 2 um rppd units at the salicide block's least gap (Sal.b)
SLOT = 2.82
ROW_PITCH = 3.76

# nets at each unit's lower and upper head
ENDS = {"xrser": ("tone", "att"), "xrsh": ("vss", "att"), "xrd1": ("dt", "ref"), "xrd2": ("d2", "ref"),
        "xrd3": ("d2", "d3"), "xrd4": ("vss", "d3"), "dummy": ("vss", "vss")}

layout = pya.Layout()
layout.dbu = 0.001
switch = layout.create_cell("st_switch")


def rect(layer, x1, y1, x2, y2):
    switch.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    switch.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def label(net, layer, x, y):
    switch.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, x, y))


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
    switch.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(*centre)))


def via12(x, y, rows=2, columns=1):
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": columns, "vn_rows": rows}, x, y)


def capacitor(x, y, width, length):
    place("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, x + 0.6, y + 0.6)
    return x, y, x + width + 1.2, y + length + 1.2


def device(kind, x, y, finger, number):
    place(kind, {"w": f"{finger * number:g}u", "l": "0.13u", "ng": number}, x, y)
    return x + 0.30 + PITCH * number


def strip_x(x, k):
    return x + 0.15 + PITCH * k


def strip(x, k, y1, y2):
    centre = strip_x(x, k)
    rect("Metal1", centre - 0.08, y1, centre + 0.08, y2)


def gate_bar(x, y, number, finger, top=True):
    # the PCell leaves its gates bare, so a poly bar with a contact on each finger is drawn
    # past one end of the fingers, with Metal1 over the contacts
    first, last = x + 0.405, x + 0.405 + PITCH * (number - 1)
    bar = y + finger + 0.18 if top else y - 0.48
    rect("GatPoly", first - 0.15, bar, last + 0.15, bar + 0.30)
    for j in range(number):
        rect("Cont", first + PITCH * j - 0.08, bar + 0.07, first + PITCH * j + 0.08, bar + 0.23)
    rect("Metal1", first - 0.15, bar + 0.01, last + 0.15, bar + 0.29)
    return bar + 0.01, bar + 0.29


def gate_ring(x1, number):
    # poly bars above and below, tied around the ends
    x2 = x1 + 0.30 + PITCH * number
    gate_bar(x1, BAND, number, FINGER, top=True)
    gate_bar(x1, BAND, number, FINGER, top=False)
    rect("Metal1", x1 - 0.53, BAND + 4.19, x2 + 0.53, BAND + 4.47)
    rect("Metal1", x1 - 0.53, BAND - 0.47, x2 + 0.53, BAND - 0.19)
    rect("Metal1", x1 - 0.53, BAND - 0.47, x1 - 0.25, BAND + 4.47)
    rect("Metal1", x2 + 0.25, BAND - 0.47, x2 + 0.53, BAND + 4.47)


def bars(x, number, upper, lower=True):
    # source and drain bars on Metal2
    right = x + 0.30 + PITCH * number
    for k in range(upper, number + 1, 2):
        via12(strip_x(x, k), BAND + 3.0, rows=3)
    rect("Metal2", x + 0.05, BAND + 2.3, right - 0.05, BAND + 3.7)
    if lower:
        for k in range(1 - upper, number + 1, 2):
            via12(strip_x(x, k), BAND + 1.0, rows=3)
        rect("Metal2", x + 0.05, BAND + 0.3, right - 0.05, BAND + 1.7)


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


def segments(nets):
    runs = []
    for k, net in enumerate(nets):
        if runs and runs[-1][0] == net:
            runs[-1][2] = k
        else:
            runs.append([net, k, k])
    return runs


# decaps at the sides, switches under the array, drivers on top
BAND = 1.8
MIDDLE = BAND + 4.75
ROW0 = BAND + 6.6
TOP = ROW0 + ROW_PITCH * (ROWS - 1) + 3.0
UPPER = TOP + 0.78

series_gate_cap = capacitor(0.0, 0.0, SERIES_GATE_CAP, SERIES_GATE_CAP)
ens_x = series_gate_cap[2] + 1.0
enb_x = ens_x + 1.0
ring_left = enb_x + 1.2

# switch row
shunt_x = ring_left + 1.8
shunt_right = shunt_x + 0.30 + PITCH * SHUNT_FINGERS
series_x = shunt_right + 1.4
series_right = series_x + 0.30 + PITCH * SERIES_FINGERS
track_x = series_right + 1.4
track_right = track_x + 0.30 + PITCH * TRACK_FINGERS

# half the series units at the right end of the bottom row and half over them, so that tone and dt
# sit over the tracking switch; spare places at the end of the last row are dummies
lead = math.ceil(UNITS["xrser"] / 2)
divider = [name for name in ("xrd1", "xrd2", "xrd3", "xrd4") for _ in range(UNITS[name])]
columns = max(math.ceil(sum(UNITS.values()) / ROWS), lead + len(divider))
first_row = ["xrser"] * lead + divider
first_row += ["xrsh"] * (columns - len(first_row))
rest = ["xrser"] * (UNITS["xrser"] - lead) + ["xrsh"] * (UNITS["xrsh"] - first_row.count("xrsh"))
rest += ["dummy"] * (columns * (ROWS - 1) - len(rest))
assert len(rest) == columns * (ROWS - 1) and first_row.count("xrsh") <= UNITS["xrsh"]
rows = [first_row] + [rest[columns * r:columns * (r + 1)] for r in range(ROWS - 1)]
slots = [["dummy"] + row[::-1] + ["dummy"] for row in rows]

boundary = (track_x + track_right) / 2
array_x = round(boundary + 0.41 - SLOT * (columns - lead + 1), 2)
array_right = array_x + SLOT * (columns + 1) + 2.0
assert array_x > ring_left + 1.3, "the array runs past the switch row's left end"
ring_right = round(max(array_right + 1.3, track_right + 1.8), 2) + 0.78


def slot_x(k):
    return array_x + SLOT * k


def line(r, upper):
    y = ROW0 + ROW_PITCH * r
    return (y + 2.13, y + 2.73) if upper else (y - 0.73, y - 0.13)


def drop(strap, r, upper, top="Metal3"):
    # strap onto a line's Metal2
    y1, y2 = line(r, upper)
    stack("Metal2", top, strap[0], y1, strap[1], y2)


guard_ring(ring_left, 0.0, ring_right, TOP + 0.78)
place("ptap1", {"w": f"{ring_right - ring_left - 1.56:g}u", "l": "0.78u"}, ring_left + 0.78, MIDDLE)
rect("Metal1", ring_left + 0.14, MIDDLE + 0.14, ring_right - 0.14, MIDDLE + 0.64)

# resistor units and their lines
for r, row in enumerate(slots):
    for k in range(columns + 2):
        place("rppd", {"w": "2u", "l": "2u", "b": "0"}, slot_x(k), ROW0 + ROW_PITCH * r)
    for upper in (False, True):
        for net, k1, k2 in segments([ENDS[name][upper] for name in row]):
            x1, x2 = slot_x(k1) + 0.02, slot_x(k2) + 1.98
            y1, y2 = line(r, upper)
            stack("Metal1", "Metal2", x1, y1, x2, y2)
            if net == "vss":
                # out to the ring on Metal1 alone, clear of the ring's via stacks
                assert k1 == 0 or k2 == columns + 1, f"vss inside row {r}"
                left = ring_left + 0.3 if k1 == 0 else x1
                right = ring_right - 0.3 if k2 == columns + 1 else x2
                rect("Metal1", left, y1, right, y2)

# straps: att at each column's left, tone, dt and ref at its right
plate = (shunt_x + 0.05, series_right - 0.05)
track = (track_x + 0.3, boundary - 0.3)
reference, tones, dts = [], 0, 0
taken = {}
for k in range(1, columns + 1):
    a = (slot_x(k) - 0.1, slot_x(k) + 0.7)
    b = (slot_x(k) + 1.3, slot_x(k) + 2.1)
    taken[k] = []

    attenuated = [r for r in range(ROWS) if ENDS[slots[r][k]][1] == "att"]
    if attenuated:
        low = BAND + 2.3 if plate[0] <= a[0] and a[1] <= plate[1] else line(attenuated[0], True)[0]
        rect("Metal3", a[0], low, a[1], line(attenuated[-1], True)[1])
        for r in attenuated:
            drop(a, r, True)

    lower, upper = ENDS[slots[0][k]]
    if lower == "tone":
        rows_up = 1
        while rows_up < ROWS and ENDS[slots[rows_up][k]][0] == "tone":
            rows_up += 1
        rect("Metal3", b[0], BAND + 2.3, b[1], line(rows_up - 1, False)[1])
        taken[k].append((BAND + 2.3, line(rows_up - 1, False)[1]))
        for r in range(rows_up):
            drop(b, r, False)
        tones += 1
    if lower == "dt" and track[0] <= b[0] and b[1] <= track[1]:
        rect("Metal3", b[0], BAND + 0.3, b[1], line(0, False)[1])
        taken[k].append((BAND + 0.3, line(0, False)[1]))
        drop(b, 0, False)
        stack("Metal2", "Metal3", b[0], BAND + 0.3, b[1], BAND + 1.7)
        dts += 1
    if upper == "ref":
        rect("Metal3", b[0], line(0, True)[0], b[1], UPPER + 0.8)
        taken[k].append((line(0, True)[0], UPPER + 0.8))
        drop(b, 0, True)
        reference.append(b)
assert tones and dts, "tone or dt has no strap to the tracking switch"

# ref over the ring
rect("Metal3", reference[0][0], UPPER + 0.2, reference[-1][1], UPPER + 0.8)
label("ref", "Metal3", reference[0][0] + 0.4, UPPER + 0.5)

# vss plane on Metal4, reached wherever a column's right place is free, because the lines alone
# would add tenths of an ohm to the shunt leg's 3 ohm
for k in range(1, columns + 1):
    b = (slot_x(k) + 1.3, slot_x(k) + 2.1)
    for r in range(ROWS):
        y1, y2 = line(r, False)
        if ENDS[slots[r][k]][0] == "vss" and all(y2 + 0.3 < low or high < y1 - 0.3 for low, high in taken[k]):
            drop(b, r, False, top="Metal4")
rect("Metal4", ring_left + 0.1, line(0, False)[0], ring_right - 0.1, line(ROWS - 1, True)[1])
for x in (ring_left + 0.1, ring_right - 0.7):
    stack("Metal1", "Metal4", x, line(0, False)[0], x + 0.6, line(ROWS - 1, True)[1])

# ground pin on a TopMetal2 plate over the plane, because the shunt leg's return to wherever vss
# is picked up adds to its 3 ohm as well
low, high = line(0, False)[0], line(ROWS - 1, True)[1]
rect("TopMetal2", ring_left + 0.1, low, ring_right - 0.1, high)
for x in [ring_left + 3.0 + 6.0 * j for j in range(int((ring_right - ring_left - 7.0) / 6.0) + 1)]:
    stack("Metal4", "TopMetal2", x, low, x + 3.0, high)
label("vss", "TopMetal2", (ring_left + ring_right) / 2, (low + high) / 2)

# shunt switch, sources down to the ring
device("nmos", shunt_x, BAND, FINGER, SHUNT_FINGERS)
gate_bar(shunt_x, BAND, SHUNT_FINGERS, FINGER, top=True)
bars(shunt_x, SHUNT_FINGERS, upper=1, lower=False)
for k in range(0, SHUNT_FINGERS + 1, 2):
    strip(shunt_x, k, 0.5, BAND)

# series switch, rfin on the inner strips
device("nmos", series_x, BAND, FINGER, SERIES_FINGERS)
gate_ring(series_x, SERIES_FINGERS)
bars(series_x, SERIES_FINGERS, upper=0)
stack("Metal2", "Metal3", series_x + 0.05, BAND + 0.3, series_right - 0.05, BAND + 1.7)
rect("Metal3", series_x + 0.05, 0.1, series_right - 0.05, BAND + 1.7)
label("rfin", "Metal3", (series_x + series_right) / 2, 0.6)

# att plate
stack("Metal2", "Metal3", shunt_x + 0.05, BAND + 2.3, series_right - 0.05, BAND + 3.7)
rect("Metal3", plate[0], BAND + 2.3, plate[1], BAND + 4.6)

# tracking switch and tone plate
device("nmos", track_x, BAND, FINGER, TRACK_FINGERS)
gate_ring(track_x, TRACK_FINGERS)
bars(track_x, TRACK_FINGERS, upper=1)
stack("Metal2", "Metal3", boundary + 0.3, BAND + 2.3, track_right - 0.05, BAND + 3.7)
rect("Metal3", boundary + 0.3, BAND + 2.3, ring_right + 2.0, BAND + 4.6)
label("tone", "Metal3", ring_right + 1.5, BAND + 3.0)

# gate lines
rect("Metal2", enb_x, BAND + 3.95, shunt_right - 0.3, BAND + 4.55)
for x in [shunt_x + 1.0 + 2.55 * j for j in range(int((shunt_right - shunt_x - 1.5) / 2.55) + 1)]:
    via12(x, BAND + 4.33, rows=1)
rect("Metal2", ens_x, BAND - 0.7, series_right, BAND - 0.1)
for x in [series_x + 1.0 + 2.55 * j for j in range(int((series_right - series_x - 1.5) / 2.55) + 1)]:
    via12(x, BAND - 0.33, rows=1)

# gate drivers
n_low = UPPER + 0.6
p_low = n_low + 5.6
first_x = ring_left + 4.0
second_x = first_x + 3.0
device("nmos", first_x, n_low, 2.0, 1)
device("nmos", second_x, n_low, FINGER, 4)
device("pmos", first_x, p_low, 2.0, 2)
second_right = device("pmos", second_x, p_low, FINGER, 8)
gate_bar(first_x, n_low, 1, 2.0, top=True)
gate_bar(second_x, n_low, 4, FINGER, top=True)
gate_bar(first_x, p_low, 2, 2.0, top=False)
gate_bar(second_x, p_low, 8, FINGER, top=False)
rect("Metal1", first_x - 1.0, n_low + 2.19, first_x + 1.065, p_low - 0.19)
rect("Metal1", second_x + 0.255, n_low + 4.19, second_x + 4.125, p_low - 0.19)
for x, number in ((first_x, 1), (second_x, 4)):
    for k in range(0, number + 1, 2):
        strip(x, k, TOP + 0.5, n_low)

tap_low = p_low + 4.7
place("ntap1", {"w": f"{second_right + 1.0 - (first_x - 1.0):g}u", "l": "1u"}, first_x - 1.0, tap_low)
rect("NWell", first_x - 1.24, p_low - 0.8, second_right + 1.24, tap_low + 1.24)
rect("pSD", first_x - 0.18, p_low - 0.6, second_right + 0.18, p_low + 4.3)
for x, number, finger in ((first_x, 2, 2.0), (second_x, 8, FINGER)):
    for k in range(0, number + 1, 2):
        strip(x, k, p_low + finger, tap_low + 0.5)
label("vdd", "Metal1", first_x, tap_low + 0.5)

# en
stack("Metal1", "Metal3", first_x - 1.0, n_low + 2.9, first_x - 0.3, n_low + 3.5)
rect("Metal3", series_gate_cap[2] - 1.5, n_low + 2.9, first_x - 0.3, n_low + 3.5)
label("en", "Metal3", series_gate_cap[2] - 1.0, n_low + 3.2)

# enb to the shunt gate
via12(strip_x(first_x, 1), n_low + 1.0)
via12(strip_x(first_x, 1), p_low + 1.0)
rect("Metal2", strip_x(first_x, 1) - 0.1, n_low + 0.65, strip_x(first_x, 1) + 0.1, p_low + 1.35)
rect("Metal2", enb_x, n_low + 4.6, second_x + 1.2, n_low + 5.0)
via12(second_x + 0.9, n_low + 4.8, rows=1)
rect("Metal2", enb_x, BAND + 3.95, enb_x + 0.6, n_low + 5.0)

# ens to the series gate and its decap
for k in (1, 3):
    via12(strip_x(second_x, k), n_low + 2.0)
for k in (1, 3, 5, 7):
    via12(strip_x(second_x, k), p_low + 2.0)
rect("Metal2", strip_x(second_x, 1) - 0.1, n_low + 1.65, strip_x(second_x, 3) + 0.1, n_low + 2.35)
rect("Metal2", ens_x, p_low + 1.65, strip_x(second_x, 7) + 0.1, p_low + 2.35)
rect("Metal2", strip_x(second_x, 3) - 0.1, n_low + 1.65, strip_x(second_x, 3) + 0.1, p_low + 2.35)
rect("Metal2", ens_x, BAND - 0.7, ens_x + 0.6, p_low + 2.35)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"}, ens_x + 0.3, 16.0)
rect("TopMetal1", series_gate_cap[2] - 3.0, 15.18, ens_x + 1.12, 16.82)

# decap's lower plate to the ring
stack("Metal1", "Metal5", ring_left + 0.1, 0.1, ring_left + 0.7, 0.7)
rect("Metal5", series_gate_cap[2] - 1.0, 0.1, ring_left + 0.7, 0.7)

# tg feed and decap
tg_x = ring_right + 0.6
feed_x = second_right + 3.0
feed_y = UPPER + 1.0
place("rppd", {"w": "0.5u", "l": "38u", "b": "0"}, feed_x + 38.0, feed_y, 1)
rect("Metal1", second_right + 0.5, tap_low + 0.2, feed_x - 0.13, tap_low + 0.8)
rect("Metal1", feed_x - 0.43, feed_y + 0.02, feed_x - 0.13, tap_low + 0.8)
stack("Metal1", "Metal2", feed_x + 38.13, feed_y + 0.02, feed_x + 38.43, feed_y + 0.48)
rect("Metal2", feed_x + 38.13, feed_y + 0.02, tg_x + 0.6, feed_y + 0.48)
rect("Metal2", tg_x, BAND + 3.95, tg_x + 0.6, feed_y + 0.48)
rect("Metal2", track_x, BAND + 3.95, tg_x + 0.6, BAND + 4.55)
for x in [track_x + 1.0 + 2.55 * j for j in range(int((track_right - track_x - 1.5) / 2.55) + 1)]:
    via12(x, BAND + 4.33, rows=1)

track_gate_cap = capacitor(tg_x + 1.6, 0.0, TRACK_GATE_CAP, TRACK_GATE_CAP)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"}, tg_x + 0.3, 16.0)
rect("TopMetal1", tg_x - 0.52, 15.18, track_gate_cap[0] + 3.0, 16.82)
stack("Metal4", "Metal5", ring_right - 0.7, 10.0, ring_right - 0.1, 11.0)
rect("Metal5", ring_right - 0.7, 10.0, track_gate_cap[0] + 1.0, 11.0)

layout.write(output)
