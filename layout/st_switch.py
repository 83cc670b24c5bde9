import pya

# unit counts, fingers and decap sides as in the netlist
UNITS = {"xrser": 16, "xrsh": 98, "xrd1": 10, "xrd2": 6, "xrd3": 6, "xrd4": 6}
SERIES_FINGERS = 200
SHUNT_FINGERS = 50
TRACK_FINGERS = 30
SERIES_GATE_CAP = 36.8
TRACK_GATE_CAP = 26.0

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

PIECE = 5.0

FINGER = 4.0
PITCH = 0.51

# 2 um rppd units at the salicide block's least gap (Sal.b)
SLOT = 2.82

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

    # a long array goes in pieces 0.3 apart, because Magic's resistance extraction joins the layers
    # of one array at a single point, which would send a bar's whole current along its lower metal
    across, up = max(1, round((x2 - x1) / PIECE)), max(1, round((y2 - y1) / PIECE))
    width = (x2 - x1 + 0.3) / across if across > 1 else x2 - x1 + 0.3
    height = (y2 - y1 + 0.3) / up if up > 1 else y2 - y1 + 0.3
    for i in range(across):
        for j in range(up):
            cuts(bottom, top, x1 + i * width, y1 + j * height, x1 + (i + 1) * width - 0.3, y1 + (j + 1) * height - 0.3)


def cuts(bottom, top, x1, y1, x2, y2):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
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

# three rows of attenuator units between lines att, vss, att, vss and tone from the bottom, so that
# every series unit's att head faces shunt heads across one line and the lowest att line sits on
# the series switch. the line heights buy via cuts for vss and width for att
COLUMNS = 38
HEIGHTS = (2.0, 6.0, 4.0, 3.0)
BUS = 6.0
ROW_Y = (10.0, 18.26, 24.52)
LINES = [(ROW_Y[0] - 0.13 - HEIGHTS[0], ROW_Y[0] - 0.13), (ROW_Y[0] + 2.13, ROW_Y[1] - 0.13),
         (ROW_Y[1] + 2.13, ROW_Y[2] - 0.13), (ROW_Y[2] + 2.13, ROW_Y[2] + 2.13 + HEIGHTS[3])]
assert all(abs(y2 - y1 - h) < 1e-6 for (y1, y2), h in zip(LINES, HEIGHTS))
TONE_BUS = (LINES[3][1] + 0.6, LINES[3][1] + 0.6 + BUS)

# the divider in four rows of its own at the right, dt at the bottom over the tracking switch
DIVIDER_COLUMNS = 10
DIVIDER_Y = [10.0 + 3.76 * r for r in range(4)]
DIVIDER_LINES = [(DIVIDER_Y[0] - 2.13, DIVIDER_Y[0] - 0.13)]
DIVIDER_LINES += [(DIVIDER_Y[r] + 2.13, DIVIDER_Y[r + 1] - 0.13) for r in range(3)]
DIVIDER_LINES += [(DIVIDER_Y[3] + 2.13, DIVIDER_Y[3] + 3.13)]

TOP = TONE_BUS[1] + 0.6
RFIN_LOW = 0.1
ENS_BUS = (-6.0, -0.5)
UPPER = TOP + 0.78

series_gate_cap = capacitor(0.0, 0.0, SERIES_GATE_CAP, SERIES_GATE_CAP)
ens_x = series_gate_cap[2] + 1.0
enb_x = ens_x + 1.0
ring_left = enb_x + 1.2

# switch row, the attenuator centred over the series switch and the divider over the tracking switch
shunt_x = ring_left + 1.8
shunt_right = shunt_x + 0.30 + PITCH * SHUNT_FINGERS
series_x = shunt_right + 1.4
series_right = series_x + 0.30 + PITCH * SERIES_FINGERS
array_x = round((series_x + series_right) / 2 - (SLOT * (COLUMNS - 1) + 2.0) / 2, 2)


def slot_x(k):
    return array_x + SLOT * k


# the tracking switch's dt half under the divider, its tone half under the tone riser
first_divider = COLUMNS + 1
divider_right = slot_x(first_divider + DIVIDER_COLUMNS - 1) + 1.98
track_x = round(divider_right - (0.30 + PITCH * TRACK_FINGERS) / 2, 2)
track_right = track_x + 0.30 + PITCH * TRACK_FINGERS
boundary = (track_x + track_right) / 2
riser = (divider_right + 0.6, track_right - 0.05)
ring_right = round(max(riser[1] + 1.3, track_right + 1.8), 2) + 0.78
assert slot_x(-1) > ring_left + 1.3 and track_x > series_right + 1.4

guard_ring(ring_left, 0.0, ring_right, TOP + 0.78)
place("ptap1", {"w": f"{ring_right - ring_left - 1.56:g}u", "l": "0.78u"}, ring_left + 0.78, MIDDLE)
rect("Metal1", ring_left + 0.14, MIDDLE + 0.14, ring_right - 0.14, MIDDLE + 0.64)

# series units spread along the top row among its shunt units, the two rows below all shunt
series_at = sorted({round((i + 0.5) * COLUMNS / UNITS["xrser"]) for i in range(UNITS["xrser"])})
assert len(series_at) == UNITS["xrser"] and 3 * COLUMNS - UNITS["xrser"] == UNITS["xrsh"]
top_nets = ["tone" if k in series_at else "vss" for k in range(COLUMNS)]

for k in range(-1, COLUMNS + 1):
    for y in ROW_Y:
        place("rppd", {"w": "2u", "l": "2u", "b": "0"}, slot_x(k), y)


def span(k1, k2):
    return slot_x(k1) + 0.02, slot_x(k2) + 1.98


# att lines, joined by a strap in every gap between columns through the vss line
for y1, y2 in (LINES[0], LINES[2]):
    stack("Metal1", "Metal3", span(0, COLUMNS - 1)[0], y1, span(0, COLUMNS - 1)[1], y2)
for k in range(COLUMNS - 1):
    centre = slot_x(k) + 2.41
    for metal in ("Metal1", "Metal2", "Metal3"):
        rect(metal, centre - 0.15, LINES[0][0], centre + 0.15, LINES[2][1])

# vss line cut into one island per column, each up to the Metal4 plate
for k in range(COLUMNS):
    x1, x2 = span(k, k)
    stack("Metal1", "Metal4", x1, LINES[1][0], x2, LINES[1][1])

# top line: vss islands up to the plate, tone islands up into the tone bus
for net, k1, k2 in segments(top_nets):
    x1, x2 = span(k1, k2)
    if net == "vss":
        stack("Metal1", "Metal4", x1, LINES[3][0], x2, LINES[3][1])
    else:
        stack("Metal1", "Metal3", x1, LINES[3][0], x2, TONE_BUS[0] + 0.5)

# end columns are dummies with both heads on vss
for k in (-1, COLUMNS):
    x1, x2 = span(k, k)
    for y1, y2 in LINES:
        stack("Metal1", "Metal4", x1, y1, x2, y2)

# att down to the series and shunt switches over the guard strip
stack("Metal2", "Metal3", shunt_x + 0.05, BAND + 2.3, series_right - 0.05, BAND + 3.7)
rect("Metal3", shunt_x + 0.05, BAND + 2.3, series_right - 0.05, BAND + 4.6)
rect("Metal3", span(0, 0)[0], BAND + 2.3, series_right - 0.05, LINES[0][1])
rect("Metal2", series_x + 0.05, BAND + 2.3, series_right - 0.05, LINES[0][1])

# divider units: xrd1 in the bottom row, the other legs over it, spare places dummies on ref
divider_rows = [["xrd1"] * UNITS["xrd1"]] + [[name] * UNITS[name] for name in ("xrd2", "xrd3", "xrd4")]
divider_rows = [row + ["dummy"] * (DIVIDER_COLUMNS - len(row)) for row in divider_rows]
assert all(len(row) == DIVIDER_COLUMNS for row in divider_rows)
DIVIDER_ENDS = {"xrd1": ("dt", "ref"), "xrd2": ("ref", "d2"), "xrd3": ("d2", "d3"), "xrd4": ("d3", "vss"),
                "dummy": ("ref", "ref")}
for r, row in enumerate(divider_rows):
    for j in range(DIVIDER_COLUMNS):
        place("rppd", {"w": "2u", "l": "2u", "b": "0"}, slot_x(first_divider + j), DIVIDER_Y[r])
for i, (y1, y2) in enumerate(DIVIDER_LINES):
    below = divider_rows[i - 1] if i else None
    above = divider_rows[i] if i < 4 else None
    nets = [DIVIDER_ENDS[above[j]][0] if above else DIVIDER_ENDS[below[j]][1] for j in range(DIVIDER_COLUMNS)]
    if below and above:
        assert all(DIVIDER_ENDS[below[j]][1] == nets[j] for j in range(DIVIDER_COLUMNS))
    for net, j1, j2 in segments(nets):
        x1, x2 = span(first_divider + j1, first_divider + j2)
        stack("Metal1", "Metal4" if net in ("vss", "dt") else "Metal2", x1, y1, x2, y2)

# the dummies' islands tied to ref
dummy_strap = span(first_divider + UNITS["xrd2"], first_divider + DIVIDER_COLUMNS - 1)
rect("Metal3", dummy_strap[0], DIVIDER_LINES[1][0], dummy_strap[1], DIVIDER_LINES[4][1])
for y1, y2 in DIVIDER_LINES[1:]:
    stack("Metal2", "Metal3", dummy_strap[0], y1, dummy_strap[1], y2)
label("ref", "Metal2", span(first_divider, first_divider)[0] + 0.5, sum(DIVIDER_LINES[1]) / 2)

# dt down to the tracking switch's lower bar on a Metal4 plate over the whole switch, and the tone
# on Metal3 over its upper bar, so that no strip reaches its net along a bar's Metal2
dt_plate = (slot_x(first_divider) + 0.02, track_right - 0.05)
rect("Metal4", dt_plate[0], BAND + 0.3, dt_plate[1], DIVIDER_LINES[0][1])
assert track_x > dt_plate[0] and divider_right < dt_plate[1]


def tiles(bottom, top, x1, y1, x2, y2, size=10.0):
    # via arrays in tiles, 0.3 apart so that neighbouring arrays keep their cut space
    across = max(1, round((x2 - x1) / size))
    up = max(1, round((y2 - y1) / size))
    width, height = (x2 - x1 + 0.3) / across, (y2 - y1 + 0.3) / up
    for i in range(across):
        for j in range(up):
            stack(bottom, top, x1 + i * width, y1 + j * height, x1 + (i + 1) * width - 0.3,
                  y1 + (j + 1) * height - 0.3)


# vss plates from Metal4 to TopMetal2 over both blocks, pin at the centre, because every 0.01 ohm
# of the shunt leg's return moves the injected level by 0.02 db. the TopMetal2 plate stops 5 um
# short of the tone bus, the space recommended beside two wide TopMetal2 lines (TM2.bR)
plate_top = TONE_BUS[0] - 2.0
plate_top2 = TONE_BUS[0] - 5.0
plate_low = DIVIDER_LINES[0][1] + 0.6
rect("Metal4", ring_left + 0.1, LINES[0][0], dt_plate[0] - 0.86, LINES[3][1])
rect("Metal4", ring_left + 0.1, plate_low, divider_right, LINES[3][1])
rect("Metal5", ring_left + 0.1, LINES[0][0], divider_right, LINES[3][1])
rect("TopMetal1", ring_left + 1.7, LINES[0][0], divider_right, plate_top)
rect("TopMetal2", ring_left + 1.7, LINES[0][0], divider_right, plate_top2)
tiles("Metal4", "TopMetal1", ring_left + 1.7, plate_low, divider_right, plate_top)
tiles("TopMetal1", "TopMetal2", ring_left + 1.7, plate_low, divider_right, plate_top2)
stack("Metal1", "Metal4", ring_left + 0.1, LINES[0][0], ring_left + 0.7, LINES[3][1])
label("vss", "TopMetal2", (slot_x(0) + slot_x(COLUMNS - 1)) / 2, (LINES[0][0] + plate_top2) / 2)

# tone bus from Metal1 to TopMetal2 over the top line, and a riser down to the tracking switch
rect("Metal1", span(0, 0)[0], TONE_BUS[0], riser[1], TONE_BUS[1])
tiles("Metal1", "TopMetal2", span(0, 0)[0], TONE_BUS[0], riser[1], TONE_BUS[1])
for metal in METALS[1:]:
    rect(metal, span(0, 0)[0], TONE_BUS[0], riser[1], TONE_BUS[1])
rect("Metal3", riser[0], BAND + 2.3, riser[1], TONE_BUS[0])
stack("Metal3", "Metal5", riser[0], plate_low, riser[1], TONE_BUS[0] - 0.3)
for metal in ("Metal3", "Metal4", "Metal5"):
    rect(metal, riser[0], TONE_BUS[0] - 0.5, riser[1], TONE_BUS[0])
label("tone", "TopMetal2", (slot_x(0) + slot_x(COLUMNS - 1)) / 2, sum(TONE_BUS) / 2)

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

# rfin on Metal3 alone, pin at the centre, because plates up to TopMetal2 added 0.04 pf to the lna
# input (0.04 db of noise figure) to save 0.1 ohm
rect("Metal3", series_x + 0.05, RFIN_LOW, series_right - 0.05, BAND + 1.7)
label("rfin", "Metal3", (series_x + series_right) / 2, (RFIN_LOW + BAND + 1.7) / 2)

# tracking switch and tone plate
device("nmos", track_x, BAND, FINGER, TRACK_FINGERS)
gate_ring(track_x, TRACK_FINGERS)
bars(track_x, TRACK_FINGERS, upper=1)
stack("Metal2", "Metal3", track_x + 0.05, BAND + 2.3, track_right - 0.05, BAND + 3.7)
rect("Metal3", track_x + 0.05, BAND + 2.3, riser[1], BAND + 4.6)
stack("Metal2", "Metal4", track_x + 0.05, BAND + 0.3, track_right - 0.05, BAND + 1.7)

# gate lines
rect("Metal2", enb_x, BAND + 3.95, shunt_right - 0.3, BAND + 4.55)
for x in [shunt_x + 1.0 + 2.55 * j for j in range(int((shunt_right - shunt_x - 1.5) / 2.55) + 1)]:
    via12(x, BAND + 4.33, rows=1)
# the series gate line fed every 5 um from a bus below the ring, and the bus from the decap on
# TopMetal1, because with the line's resistance in series the decap no longer holds the gate at
# rf. only the line and its teeth lie under the rfin plate, which keeps their coupling to rfin low
rect("Metal2", ens_x, BAND - 0.7, series_right, BAND - 0.1)
for x in [series_x + 1.0 + 1.02 * j for j in range(int((series_right - series_x - 1.5) / 1.02) + 1)]:
    via12(x, BAND - 0.33, rows=1)
for x in [series_x + 0.5 + 5.0 * j for j in range(int((series_right - series_x - 1.0) / 5.0) + 1)]:
    rect("Metal2", x, ENS_BUS[1] - 0.3, x + 0.6, BAND - 0.1)
rect("Metal2", ens_x, ENS_BUS[0], series_right, ENS_BUS[1])
rect("TopMetal1", ens_x, ENS_BUS[0], series_right, RFIN_LOW - 1.64)
rect("TopMetal1", ens_x, ENS_BUS[0], ens_x + 1.64, 16.82)
stack("Metal2", "TopMetal1", ens_x, ENS_BUS[0], series_right, RFIN_LOW - 2.0)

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

# decap's lower plate to the vss plate
rect("Metal5", series_gate_cap[2] - 1.0, LINES[0][0] + 0.2, ring_left + 0.7, LINES[0][0] + 0.8)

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
stack("Metal1", "Metal5", ring_right - 0.7, 10.0, ring_right - 0.1, 11.0)
rect("Metal5", ring_right - 0.7, 10.0, track_gate_cap[0] + 1.0, 11.0)

layout.write(output)
