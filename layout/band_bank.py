import os

import pya

LIBRARY = "SG13_dev"
OUT = "build/layout/band_bank.gds"

# the bit of each slice column, left to right, each bit centred on the middle column
ORDER = [4] * 8 + [3] * 4 + [2] * 2 + [1] + [0] + [1] + [2] * 2 + [3] * 4 + [4] * 8
PITCH = 7.0
BITS = 5

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29, "Metal3": 30,
    "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopMetal1": 126, "TopVia2": 133,
    "TopMetal2": 134,
}
LABEL = 25

# switch: 15 fingers of 2 um, turned so that its fingers and its 16 strips run along x
SWITCH = {"w": "30u", "l": "0.13u", "ng": "15"}
FINGERS = 15
FINGER_PITCH = 0.51
SWITCH_HEIGHT = FINGERS * FINGER_PITCH + 0.3

CAP = {"w": "5.35u", "l": "5.35u"}
CAP_SIZE = 5.35
CAP_BOTTOM = 5.2
RESISTOR = {"w": "0.5u", "l": "34u"}
RESISTOR_BOTTOM = 13.6
TAP_ROW = 11.5
BANDB_ROW = 48.7
GATE_ROW = -1.2
TRACK = 0.6

# control: one inverter and one buffer a bit, nmos below and pmos above
INVERTER = {"n": "0.5u", "p": "1u"}
BUFFER = {"n": "1.5u", "p": "3u"}
CELL_WIDTH = 3.2
NMOS_BOTTOM = -5.0
PMOS_BOTTOM = -1.5
GATE_PAD = -2.5
TRUNK_VIA = -2.0
VSS_RAIL = -6.5
VDD_RAIL = 2.5

# a failed run must leave no GDS behind for sign-off to read
if os.path.exists(OUT):
    os.remove(OUT)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("band_bank")


def rect(layer, left, bottom, right, upper):
    box = pya.DBox(min(left, right), min(bottom, upper), max(left, right), max(bottom, upper))
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(box)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer], LABEL)).insert(pya.DText(text, x, y))


def device(name, params, x, y, rotation=0, mirror=False):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in {LIBRARY}; KLAYOUT_PATH must name the kit's klayout folder")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, mirror, x, y)))


def cut(layer, x, y, size=0.19):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def strip(j):
    return 0.15 + FINGER_PITCH * j - SWITCH_HEIGHT / 2


def gate_row(bit):
    return GATE_ROW + TRACK * bit


def bandb_row(bit):
    return BANDB_ROW + TRACK * (BITS - 1 - bit)


def switch(x):
    device("nmos", SWITCH, x + 1, -SWITCH_HEIGHT / 2, rotation=90)

    # gate bars on both ends of the fingers
    for side in (-1, 1):
        bar = x + side * 1.33
        rect("GatPoly", bar - 0.15, -SWITCH_HEIGHT / 2 + 0.24, bar + 0.15, SWITCH_HEIGHT / 2 - 0.24)
        rect("Metal1", bar - 0.13, -SWITCH_HEIGHT / 2 + 0.24, bar + 0.13, SWITCH_HEIGHT / 2 - 0.24)
        for finger in range(FINGERS):
            cut("Cont", bar, strip(finger) + FINGER_PITCH / 2, 0.16)

    # sp on the odd strips, collected on the left half, and sn on the even strips, on the right half
    for j in range(FINGERS + 1):
        side = -1 if j % 2 else 1
        rect("Metal1", x + side * 0.895, strip(j) - 0.105, x + side * 0.155, strip(j) + 0.105)
        for offset in (0.3, 0.75):
            cut("Via1", x + side * offset, strip(j))
    top_strip, bottom_strip = strip(FINGERS), strip(0)
    rect("Metal2", x - 0.95, strip(1) - 0.2, x - 0.12, top_strip + 0.6)
    rect("Metal2", x + 0.12, bottom_strip - 0.6, x + 0.95, strip(FINGERS - 1) + 0.2)
    rect("Metal2", x - 0.95, top_strip + 0.3, x + 0.4, top_strip + 0.8)
    rect("Metal2", x - 0.4, bottom_strip - 0.8, x + 0.95, bottom_strip - 0.3)


def gate_tap(x, bit):
    y = gate_row(bit)
    for side in (-1, 1):
        bar = x + side * 1.33
        cut("Via1", bar, y)
        rect("Metal2", bar - 0.15, y - 0.25, bar + 0.15, y + 0.25)
        cut("Via2", bar, y)


def half(x, bit, sign):
    # one side of a slice, whose other side is its mirror about the axis
    def box(layer, left, bottom, right, upper):
        low, high = sorted((sign * bottom, sign * upper))
        rect(layer, left, low, right, high)

    device("cmim", CAP, x - CAP_SIZE / 2, sign * CAP_BOTTOM if sign > 0 else -CAP_BOTTOM - CAP_SIZE)

    # bottom plate, a riser from the switch to the resistor with a stack to metal 5 under the plate's edge
    box("Metal2", x - 0.4, SWITCH_HEIGHT / 2 + 0.1, x + 0.4, RESISTOR_BOTTOM - 0.15)
    for layer, via in (("Metal3", "Via2"), ("Metal4", "Via3"), (None, "Via4")):
        for dx in (-0.21, 0.21):
            for y in (4.8, 5.23):
                cut(via, x + dx, sign * y)
        if layer:
            box(layer, x - 0.4, 4.65, x + 0.4, 5.45)

    # top plate up to the rail
    for dx in (-1.05, 1.05):
        for y in (6.795, 8.955):
            cut("TopVia2", x + dx, sign * y, 0.9)

    device("ptap1", {"w": "1u", "l": "1u"}, x - 2.0, sign * TAP_ROW if sign > 0 else -TAP_ROW - 1)
    device("ptap1", {"w": "1u", "l": "1u"}, x + 1.0, sign * TAP_ROW if sign > 0 else -TAP_ROW - 1)

    device("rhigh", RESISTOR, x - 0.25, sign * RESISTOR_BOTTOM, mirror=sign < 0)
    box("Metal1", x - 0.23, RESISTOR_BOTTOM - 0.7, x + 0.23, RESISTOR_BOTTOM - 0.15)
    cut("Via1", x, sign * (RESISTOR_BOTTOM - 0.5))
    far = RESISTOR_BOTTOM + 34.15
    box("Metal1", x - 0.23, far, x + 0.23, bandb_row(bit) + 0.2)
    cut("Via1", x, sign * bandb_row(bit))


def control(x, bit):
    # inverter at x drives bandb, buffer at x + 1.6 drives the switch gates
    for offset, sizes in ((0.0, INVERTER), (1.6, BUFFER)):
        left = x + offset
        n_width, p_width = float(sizes["n"][:-1]), float(sizes["p"][:-1])
        device("nmos", {"w": sizes["n"], "l": "0.13u", "ng": "1"}, left, NMOS_BOTTOM)
        device("pmos", {"w": sizes["p"], "l": "0.13u", "ng": "1"}, left, PMOS_BOTTOM)
        rect("GatPoly", left + 0.34, NMOS_BOTTOM + n_width, left + 0.47, PMOS_BOTTOM)
        rect("GatPoly", left - 0.2, GATE_PAD - 0.15, left + 0.47, GATE_PAD + 0.15)
        cut("Cont", left - 0.05, GATE_PAD, 0.16)
        rect("Metal1", left - 0.3, GATE_PAD - 0.15, left + 0.08, GATE_PAD + 0.15)
        rect("Metal1", left + 0.58, NMOS_BOTTOM, left + 0.84, PMOS_BOTTOM + p_width)
        rect("Metal1", left + 0.07, VSS_RAIL + 0.5, left + 0.23, NMOS_BOTTOM)
        rect("Metal1", left + 0.07, PMOS_BOTTOM + p_width, left + 0.23, VDD_RAIL + 0.5)
    label("Metal1", f"band{bit}", x - 0.05, GATE_PAD)

    # bandb to the buffer's gate and to both resistor rows
    rect("Metal1", x + 0.58, GATE_PAD - 0.13, x + 1.6 + 0.08, GATE_PAD + 0.13)
    cut("Via1", x + 0.71, TRUNK_VIA)
    rect("Metal2", x + 0.51, -bandb_row(bit) - 0.15, x + 0.91, bandb_row(bit) + 0.15)
    for sign in (-1, 1):
        rect("Metal2", x + 0.51, sign * bandb_row(bit) - 0.15, LAST + 0.4, sign * bandb_row(bit) + 0.15)

    # gate row from the buffer
    y = gate_row(bit)
    cut("Via1", x + 2.31, y)
    rect("Metal2", x + 2.11, y - 0.25, x + 2.51, y + 0.25)
    cut("Via2", x + 2.31, y)
    rect("Metal3", x + 2.11, y - 0.15, LAST + 1.6, y + 0.15)


FIRST = 0.0
LAST = FIRST + PITCH * (len(ORDER) - 1)
CONTROL = FIRST - 4.5 - BITS * CELL_WIDTH
VSS_STRAP = CONTROL - 1.5

for column, bit in enumerate(ORDER):
    x = FIRST + PITCH * column
    switch(x)
    gate_tap(x, bit)
    for sign in (-1, 1):
        half(x, bit, sign)

for bit in range(BITS):
    control(CONTROL + CELL_WIDTH * bit, bit)

# control supplies
control_right = CONTROL + CELL_WIDTH * (BITS - 1) + 2.41
device("ptap1", {"w": f"{control_right - CONTROL + 0.4:.2f}u", "l": "1u"}, CONTROL - 0.2, VSS_RAIL)
rect("Metal1", VSS_STRAP - 0.2, VSS_RAIL + 0.08, control_right + 0.2, VSS_RAIL + 0.92)
device("ntap1", {"w": "1u", "l": f"{control_right - CONTROL + 0.4:.2f}u"}, control_right + 0.2, VDD_RAIL, rotation=90)
rect("Metal1", CONTROL - 0.2, VDD_RAIL + 0.08, control_right + 0.2, VDD_RAIL + 0.92)
rect("NWell", CONTROL - 0.6, PMOS_BOTTOM - 0.31, control_right + 0.6, VDD_RAIL + 1.3)
label("Metal1", "vdd", CONTROL + 0.5, VDD_RAIL + 0.5)
label("Metal1", "vss", CONTROL + 0.5, VSS_RAIL + 0.5)

# substrate tap rows, tied to the control's rail
for sign in (-1, 1):
    row = sign * TAP_ROW + (0 if sign > 0 else -1)
    rect("Metal1", VSS_STRAP - 0.2, row + 0.08, LAST + 2.1, row + 0.92)
    cut("Via1", VSS_STRAP, row + 0.5)
cut("Via1", VSS_STRAP, VSS_RAIL + 0.5)
rect("Metal2", VSS_STRAP - 0.2, -TAP_ROW - 0.7, VSS_STRAP + 0.2, TAP_ROW + 0.7)

# tank rails over the plates
for sign, name in ((1, "outp"), (-1, "outn")):
    low, high = sorted((sign * (CAP_BOTTOM - 0.6), sign * (CAP_BOTTOM + CAP_SIZE + 0.6)))
    rect("TopMetal2", FIRST - 3.275, low, LAST + 3.275, high)
    label("TopMetal2", name, (FIRST + LAST) / 2, (low + high) / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
