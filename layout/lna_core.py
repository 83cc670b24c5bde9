import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut size, cut space and worst enclosure for the cut above each metal; via_stack spaces
# the cuts of a large array wider than the least space
CUTS = {"Metal1": (0.19, 0.29, 0.05), "Metal2": (0.19, 0.29, 0.05), "Metal3": (0.19, 0.29, 0.05),
        "Metal4": (0.19, 0.29, 0.05), "Metal5": (0.42, 0.42, 0.42), "TopMetal1": (0.9, 1.06, 0.5)}

FINGER = 3.0
PITCH = 0.51

layout = pya.Layout()
layout.dbu = 0.001
core = layout.create_cell("lna_core")


def rect(layer, x1, y1, x2, y2):
    core.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(net, layer, x, y):
    core.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, x, y))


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
    for _ in range(400):
        cell = layout.create_cell("via_stack", "SG13_dev", params)
        box = cell.dbbox()
        if box.width() <= x2 - x1 + 1e-6 and box.height() <= y2 - y1 + 1e-6:
            break
        for key in [key for key in params if key.endswith("_columns" if box.width() > x2 - x1 else "_rows")]:
            params[key] = max(1, params[key] - 1)
    else:
        raise ValueError(f"no {bottom} to {top} stack fits in {x2 - x1:.2f} by {y2 - y1:.2f} um")
    # the cuts sit on the kit's 5 nm grid only if the stack's centre is on a 10 nm one
    centre_x, centre_y = round((x1 + x2) / 0.02) * 0.01, round((y1 + y2) / 0.02) * 0.01
    core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(centre_x, centre_y)))


# long bars get a row of separate stacks, because Magic's resistance extraction puts one node
# at the middle of a merged array of cuts and so misses a bar's parallel layers
def islands(bottom, top, x1, y1, x2, y2, width=4.0, space=0.8):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    count = max(1, int((x2 - x1 + space) / (width + space)))
    step = (x2 - x1 - width) / max(1, count - 1)
    for n in range(count):
        stack(bottom, top, x1 + step * n, y1, x1 + step * n + width, y2)


def via12(x, y, rows=2):
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": rows}, x, y)


def capacitor(x, y, width, length):
    place("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, x + 0.6, y + 0.6)
    return x, y, x + width + 1.2, y + length + 1.2


def poly_bar(first, last, bar, rows=1):
    rect("GatPoly", first - 0.15, bar, last + 0.15, bar + 0.30 + 0.34 * (rows - 1))
    for j in range(round((last - first) / PITCH) + 1):
        for row in range(rows):
            low = bar + 0.07 + 0.34 * row
            rect("Cont", first + PITCH * j - 0.08, low, first + PITCH * j + 0.08, low + 0.16)


def fingers(x, y, number, straps=True, bottom_bar=True, source_metal="Metal3", source_rows=2, gate_rows=1):
    width = 0.30 + PITCH * number
    place("nmos", {"w": f"{FINGER * number:g}u", "l": "0.13u", "ng": number}, x, y)

    # the PCell leaves its gates bare, so poly bars and their contacts are drawn here
    first, last = x + 0.405, x + 0.405 + PITCH * (number - 1)
    poly_bar(first, last, y + 3.18)
    if bottom_bar:
        poly_bar(first, last, y - 0.14 - 0.34 * gate_rows, rows=gate_rows)

    # sources on the even strips, drains on the odd ones, each side on its own Metal2 bar
    if straps:
        (source_low, source_high), (drain_low, drain_high) = BARS[source_rows]
        for k in range(number + 1):
            if k % 2 == 0:
                via12(x + 0.15 + PITCH * k, y + (source_low + source_high) / 2, rows=source_rows)
            else:
                via12(x + 0.15 + PITCH * k, y + (drain_low + drain_high) / 2)
        drain_end = x + width - 0.05 - (PITCH if number % 2 == 0 else 0)
        islands("Metal2", source_metal, x + 0.05, y + source_low, x + width - 0.05, y + source_high)
        islands("Metal2", "Metal3", x + 0.56, y + drain_low, drain_end, y + drain_high)
    return x + width


# source and drain bars against the Via1 rows on each source strip. beside the wide source bar of
# four rows the drain bar keeps 0.24 um (Mn.e), the room taken from the drain bar, whose
# resistance is in series with the cascode's source and not with M1's
BARS = {2: ((0.25, 1.15), (1.85, 2.75)), 4: ((0.10, 1.83), (2.07, 2.95))}


def strip(x, k, y1, y2):
    rect("Metal1", x + 0.07 + PITCH * k, y1, x + 0.23 + PITCH * k, y2)


def gate_ring(x1, x2, y, bottom=True):
    rect("Metal1", x1 - 0.53, y + 3.19, x2 + 0.53, y + 3.47)
    if bottom:
        rect("Metal1", x1 - 0.53, y - 0.47, x2 + 0.53, y - 0.19)
    low = y - 0.47 if bottom else y - 0.1
    rect("Metal1", x1 - 0.53, low, x1 - 0.25, y + 3.47)
    rect("Metal1", x2 + 0.25, low, x2 + 0.53, y + 3.47)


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


# input device and cascode, inside one guard ring
ring_bottom = 2.0
row1 = ring_bottom + 5.0
row2 = row1 + 4.5
m1_left = 86.0
m1_parts = 3
m1_fingers = 46
m2_fingers = 65
gap = 1.2

# three sections of the input device
sections = [round(m1_left + (0.30 + PITCH * m1_fingers + gap) * n, 2) for n in range(m1_parts)]
for x in sections:
    fingers(x, row1, m1_fingers, source_metal="Metal5", source_rows=4, gate_rows=2)
m1_right = sections[-1] + 0.30 + PITCH * m1_fingers
last_gate = m1_right - 0.405

# the replica shares the last section's active at m1's pitch, between dummy gates tied to vss
run = sections[-1] + PITCH * m1_fingers
place("nmos", {"w": "3u", "l": "0.13u", "ng": 1}, run, row1)
replica_left = run + PITCH
place("nmos", {"w": "6u", "l": "0.13u", "ng": 2}, replica_left, row1)
place("nmos", {"w": "3u", "l": "0.13u", "ng": 1}, replica_left + 2 * PITCH, row1)
run_right = replica_left + 3 * PITCH + 0.30
replica_right = replica_left + 0.30 + 2 * PITCH
poly_bar(replica_left + 0.405, replica_left + 0.405 + PITCH, row1 + 3.18)

# the lower gate rail is wide, strapped up to top metal and fed from the bus along its length.
# its upper metals keep 1 um from the source bar and the upper rail stays Metal1 only, because
# straps beside the source and drain bars added 55 fF to cgs and 20 fF to cgd, 0.7 dB of gain.
# its Metal1 keeps 0.23 um from the ring's, the space beside a wide line (M1.e)
rail_left = m1_left - 0.53
rail_right = last_gate + 0.13
rail_bottom = ring_bottom + 0.92
rect("Metal1", rail_left, row1 + 3.19, rail_right, row1 + 3.47)
rect("Metal1", rail_left, rail_bottom, rail_right, row1 - 0.19)
islands("Metal1", "Metal5", rail_left, rail_bottom, rail_right, row1 - 0.9)
islands("Metal5", "TopMetal1", rail_left, ring_bottom + 0.9, rail_right, row1 - 0.9)
rect("Metal1", rail_left, rail_bottom, m1_left - 0.25, row1 + 3.47)
for x in sections[1:]:
    rect("Metal1", x - gap + 0.45, row1 - 0.19, x - gap + 0.75, row1 + 3.19)

# dummy gates, contacted below the active onto the replica's source strips
for gate, left, right in ((run + 0.405, run + 0.405 - 0.13, run + 0.405 + 0.335),
                          (run + 0.405 + 3 * PITCH, run + 0.405 + 3 * PITCH - 0.335, run + 0.405 + 3 * PITCH + 0.335)):
    rect("GatPoly", gate - 0.065, row1 - 0.76, gate + 0.065, row1)
    rect("GatPoly", gate - 0.15, row1 - 0.76, gate + 0.15, row1 - 0.46)
    rect("Cont", gate - 0.08, row1 - 0.69, gate + 0.08, row1 - 0.53)
    rect("Metal1", left, row1 - 0.74, right, row1 - 0.48)
for k in (1, 3, 4):
    strip(run, k, ring_bottom + 0.3, row1)

m2_left = round((m1_left + m1_right) / 2 - (0.30 + PITCH * m2_fingers) / 2, 2)
m2_right = fingers(m2_left, row2, m2_fingers, source_metal="Metal4")
gate_ring(m2_left, m2_right, row2)

# mid and drain plates, and the source plate in Metal5 under a top metal strap with its pin at the centre
mid_low, mid_high = BARS[4][1]
rect("Metal4", m1_left - 0.1, row1 + mid_low, m1_right + 0.1, row2 + 1.15)
for x in sections:
    islands("Metal3", "Metal4", x + 0.56, row1 + mid_low, x + 0.30 + PITCH * m1_fingers - 0.56, row1 + mid_high)
rect("Metal3", m2_left - 0.1, row2 + 1.85, m2_right + 0.1, row2 + 7.1)
rect("Metal5", m1_left - 0.1, row1 + 0.10, m1_right + 0.1, row2 + 1.15)
islands("Metal5", "TopMetal1", m1_left, row1 + 2.0, m1_right, row2 + 1.15)
label("src", "TopMetal1", round((m1_left + m1_right) / 2, 2), row1 + 3.2)

# room for the replica's cascode above the replica
replica_cascode_fingers = 1
cascode_left = replica_left + PITCH
cascode_right = cascode_left + 0.30 + PITCH * replica_cascode_fingers
ring_right = run_right + 2.2
ring_top = row2 + 6.1
guard_ring(81.0, ring_bottom, ring_right, ring_top)
label("vss", "Metal1", 81.4, ring_bottom + 5.0)

# gate bus from the dc block under the input row, and the gate-source pad capacitor
bus_bottom = ring_bottom
dc_block = capacitor(0.0, 0.0, 63.0, 63.0)
label("gate_in", "TopMetal1", 31.5, 31.5)
rect("Metal5", 63.0, bus_bottom, 70.0, row1 - 0.9)

# the dc block's plate leaves along its side as well as at its corner
rect("Metal5", 63.0, bus_bottom, 69.4, ring_top + 5.7)
for n in range(6):
    stack("Metal5", "TopMetal1", 65.4, bus_bottom + 0.2 + 3.4 * n, 69.3, bus_bottom + 2.6 + 3.4 * n)
islands("TopMetal1", "TopMetal2", 65.3, bus_bottom, rail_right, row1 - 0.9, width=3.0, space=2.0)

pad = capacitor(66.0, ring_top + 6.0, 14.0, 14.0)
rect("Metal5", 70.0, row1 + 0.1, 78.0, pad[1])
stack("Metal3", "Metal5", 70.0, row1 + 0.1, 84.5, row2 + 1.15)
rect("Metal5", 84.0, row1 + 0.1, m1_left, row2 + 1.15)
rect("TopMetal1", 65.3, bus_bottom, 69.8, pad[1] + 2.0)

# cascode gate: decoupling capacitor and feed resistor
casc_left = m2_left - 3.2
rect("Metal1", casc_left, row2 - 0.47, m2_left - 0.25, row2 + 3.47)
stack("Metal1", "Metal2", casc_left + 0.1, row2 - 0.4, m2_left - 0.5, row2 + 3.4)
rect("Metal2", casc_left + 0.1, row2 - 0.4, m2_left - 0.5, ring_top + 2.5)
casc_cap = capacitor(84.0, ring_top + 3.0, 36.0, 36.0)
stack("Metal2", "TopMetal1", casc_left - 2.0, ring_top - 1.0, m2_left - 0.5, ring_top + 2.5)
rect("TopMetal1", casc_left - 2.0, ring_top - 1.0, m2_left - 0.5, casc_cap[1] + 2.0)

casc_feed_x = casc_cap[2] + 1.8
casc_feed_length = 40.0
casc_feed_top = casc_cap[1] + 1.0 + casc_feed_length
place("rppd", {"w": "0.5u", "l": f"{casc_feed_length:g}u", "b": "0"}, casc_feed_x, casc_cap[1] + 1.0)
rect("Metal2", casc_left + 0.1, ring_top + 1.6, casc_feed_x + 0.5, ring_top + 2.4)
rect("Metal2", casc_feed_x, ring_top + 1.6, casc_feed_x + 0.5, casc_cap[1] + 0.9)
via12(casc_feed_x + 0.25, casc_cap[1] + 0.72, rows=1)

# cascode gate clamp, two diodes beside the cascode
clamp_upper = m2_right + 1.6
clamp_upper_right = fingers(clamp_upper, row2, 1, straps=False, bottom_bar=False)
clamp_lower = clamp_upper_right + 1.4
clamp_lower_right = fingers(clamp_lower, row2, 1, straps=False, bottom_bar=False)
gate_ring(clamp_upper, clamp_upper_right, row2, bottom=False)
gate_ring(clamp_lower, clamp_lower_right, row2, bottom=False)
strip(clamp_upper, 1, row2 + 3.0, row2 + 3.19)
strip(clamp_lower, 0, row2 + 3.0, row2 + 3.19)
via12(clamp_upper + 0.15, row2 + 0.70)
via12(clamp_lower + 0.15, row2 + 0.70)
rect("Metal2", clamp_upper + 0.05, row2 + 0.35, clamp_lower + 0.25, row2 + 1.05)
via12(clamp_lower + 0.66, row2 + 2.30)
rect("Metal2", clamp_lower + 0.56, row2 + 1.95, clamp_lower + 0.76, ring_top - 0.2)
via12(clamp_lower + 0.66, ring_top - 0.39, rows=1)

# cascode gate line along the top of the cascode row, to the clamp and the replica's cascode
rect("Metal1", m2_right + 0.25, row2 + 3.19, m2_right + 0.53, row2 + 4.05)
rect("Metal1", m2_right + 0.25, row2 + 3.75, cascode_right + 0.53, row2 + 4.05)
rect("Metal1", clamp_upper - 0.53, row2 + 3.19, clamp_upper_right + 0.53, row2 + 4.05)

# tank capacitor, out to vdd
tank_cap = capacitor(casc_feed_x + 2.2, casc_cap[1], 32.0, 32.0)
stack("Metal3", "TopMetal1", tank_cap[0] + 1.0, ring_top - 1.6, m2_right + 0.1, tank_cap[1] - 0.7)
rect("TopMetal1", tank_cap[0] + 1.0, ring_top - 1.6, m2_right + 0.1, tank_cap[1] + 2.0)
label("out", "TopMetal1", round((tank_cap[0] + 1.0 + m2_right) / 2, 2), ring_top)

# the drain plate's far end reaches the tank through Metal5, so that no drain is far from the pin
rect("Metal4", m2_left + 0.5, ring_top - 1.6, tank_cap[0] + 1.0, ring_top + 0.9)
rect("Metal5", m2_left + 0.5, ring_top - 1.6, tank_cap[0] + 1.0, ring_top + 0.9)
islands("Metal3", "Metal5", m2_left + 0.5, ring_top - 1.6, tank_cap[0] + 0.4, ring_top + 0.9)
rect("Metal5", tank_cap[0] + 5.0, tank_cap[3], tank_cap[2] - 5.0, tank_cap[3] + 4.7)
rect("Metal5", casc_feed_x - 0.4, tank_cap[3] + 2.2, tank_cap[0] + 6.0, casc_feed_top + 2.25)
stack("Metal1", "Metal5", casc_feed_x - 0.3, casc_feed_top + 0.15, casc_feed_x + 0.8, casc_feed_top + 2.15)

# ground strap between the pad and cascode capacitors, up to the taps under the bank
strap = (82.0, 83.4)
rect("Metal1", strap[0], ring_top - 0.6, strap[1], 66.0)
rect("Metal5", strap[0], casc_cap[1] + 18.0, casc_cap[0], casc_cap[1] + 28.0)
stack("Metal1", "Metal5", strap[0] + 0.1, casc_cap[1] + 18.1, strap[1] - 0.1, casc_cap[1] + 27.9)

# bias feed: gate line from the lower rail's far end to the 20 kohm resistor
gate_line = last_gate - 0.8
rect("Metal2", gate_line - 0.1, 0.5, gate_line + 0.1, row1 - 2.3)
feed_x = ring_right + 1.8
rect("Metal2", gate_line - 0.1, 0.5, feed_x + 0.45, 0.9)
rect("Metal2", feed_x + 0.05, 0.5, feed_x + 0.45, 1.9)
rect("Metal1", feed_x + 0.02, 1.35, feed_x + 0.48, 1.87)
via12(feed_x + 0.25, 1.6, rows=1)
place("rppd", {"w": "0.5u", "l": "38u", "b": "0"}, feed_x, ring_bottom)

# replica decoupling capacitor, ibias to vss
bias_cap = capacitor(feed_x + 1.5, ring_bottom, 36.0, 36.0)
rect("TopMetal1", bias_cap[0] + 1.5, bias_cap[3] - 1.5, bias_cap[0] + 7.5, bias_cap[3] + 4.8)
stack("Metal1", "TopMetal1", bias_cap[0] + 1.5, bias_cap[3] + 0.4, bias_cap[0] + 7.5, bias_cap[3] + 4.4)
rect("Metal1", feed_x + 0.02, ring_bottom + 38.0, bias_cap[0] + 1.7, ring_bottom + 38.6)
rect("Metal1", ring_right - 0.64, row1 - 1.0, ring_right + 1.2, row2 + 3.0)
stack("Metal1", "Metal5", ring_right - 0.6, row1 - 0.9, ring_right + 1.1, row2 + 2.9)
rect("Metal5", ring_right - 0.6, row1 - 0.9, bias_cap[0], row2 + 2.9)

# decoupling bank over substrate taps, with its damping resistor under it
bank_bottom = dc_block[3] + 1.8
width, length = 103.65, 46.31
bank_right = 2 * width + 2.4
bank = [capacitor(x, y, width, length) for y in (bank_bottom, bank_bottom + length + 1.2)
        for x in (0.0, width + 1.2)]
rect("TopMetal1", width - 1.0, bank_bottom + 0.6, width + 3.4, bank[-1][3] - 0.6)
rect("TopMetal1", 0.6, bank_bottom + length - 1.0, bank_right - 0.6, bank_bottom + length + 3.4)

# vdd from the bank down to the tank capacitor's plate
stack("Metal5", "TopMetal1", tank_cap[0] + 5.0, tank_cap[3] + 1.2, tank_cap[2] - 5.0, tank_cap[3] + 4.5)
rect("TopMetal1", tank_cap[0] + 5.0, tank_cap[3] + 1.2, tank_cap[2] - 5.0, bank_bottom + 4.0)

# the vdd pin sits where the tank's circulating current turns, beside the tank capacitor
label("vdd", "TopMetal1", round((tank_cap[0] + tank_cap[2]) / 2, 2), tank_cap[3] + 3.0)

taps = [bank_bottom - 0.6 + 24.0 * n for n in range(5)] + [bank[-1][3] - 1.5]
for y in taps:
    place("ptap1", {"w": f"{bank_right - 2.0:g}u", "l": "0.78u"}, 1.0, y)
for x in (1.0, bank_right - 1.6):
    rect("Metal1", x, taps[0] + 0.14, x + 0.6, taps[-1] + 0.64)
damping_x = 86.0
place("rppd", {"w": "50u", "l": "1u", "b": "0"}, damping_x, taps[0] + 1.8)
rect("Metal1", damping_x, taps[0] + 0.14, damping_x + 50.0, taps[0] + 1.67)
stack("Metal1", "Metal5", damping_x + 0.05, taps[0] + 2.93, damping_x + 49.95, taps[0] + 3.23)

# replica's gate, and its cascode above it in the cascode row
ibias_x = replica_right + 0.96
rect("Metal1", replica_left + 0.275, row1 + 3.19, ibias_x + 0.105, row1 + 3.47)
via12(ibias_x, row1 + 3.33, rows=1)

# the cascode's source strip sits over the replica's drain strip
fingers(cascode_left, row2, replica_cascode_fingers, straps=False, bottom_bar=False)
gate_ring(cascode_left, cascode_right, row2, bottom=False)
rect("Metal1", cascode_left - 0.53, row2 + 3.19, cascode_right + 0.53, row2 + 4.05)

via12(replica_left + 0.66, row1 + 2.30)
via12(cascode_left + 0.15, row2 + 0.70)
rect("Metal2", replica_left + 0.56, row1 + 1.95, replica_left + 0.76, row2 + 1.05)

# ibias: the cascode's drain and the replica's gate, over the ring to the resistor and the capacitor
via12(cascode_left + 0.66, row2 + 2.30)
rect("Metal2", cascode_left + 0.56, row2 + 1.95, ibias_x + 0.1, row2 + 2.65)
rect("Metal2", ibias_x - 0.1, row1 + 3.19, ibias_x + 0.1, row2 + 4.3)
stack("Metal2", "Metal3", ibias_x - 0.49, row2 + 4.3, ibias_x + 0.51, row2 + 5.3)
rect("Metal3", ibias_x - 0.49, row2 + 4.3, ibias_x + 0.51, ring_top + 1.4)
rect("Metal3", ibias_x - 0.49, ring_top + 0.4, bias_cap[0] + 5.5, ring_top + 1.4)
rect("Metal3", bias_cap[0] + 3.5, ring_top + 0.4, bias_cap[0] + 5.5, bias_cap[3] + 4.4)
label("ibias", "Metal3", ibias_x + 2.2, ring_top + 0.9)

layout.write(output)
