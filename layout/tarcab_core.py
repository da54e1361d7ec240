import argparse
import math

import gdstk

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

CUT = 0.16         # contact
CUT_PITCH = 0.34
VIA = 0.19
COLUMN = 0.13      # half width of a widened source/drain column
WELL_MARGIN = 0.7  # NWell beyond Activ and ties, over the 0.62 of NW.c1 and NW.e1
STRAP = {1: (1.0, 2.2), 2: (4.4, 5.6), 3: (7.8, 9.0)}  # Metal2 straps over a 10 um device
SUPPLY_X = 85.8    # vdda bus right of the DAC


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x0, y0, x1, y1):
        # a row or column of contacts centred in the box, 0.07 inside its edges
        count_x = max(1, math.floor((x1 - x0 - 0.14 + 0.18) / CUT_PITCH))
        count_y = max(1, math.floor((y1 - y0 - 0.14 + 0.18) / CUT_PITCH))
        start_x = (x0 + x1) / 2 - (count_x - 1) * CUT_PITCH / 2
        start_y = (y0 + y1) / 2 - (count_y - 1) * CUT_PITCH / 2
        for i in range(count_x):
            for j in range(count_y):
                self.square(CONT, start_x + i * CUT_PITCH, start_y + j * CUT_PITCH, CUT)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)

    def label(self, layer, text, x, y):
        layer, texttype = PIN_TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


class Device:
    """One flattened PCell placed with its Activ corner at (x, y)."""

    def __init__(self, canvas, cell, x, y, length, width, fingers):
        self.canvas = canvas
        self.x = x
        self.y = y
        self.length = length
        self.width = width
        self.fingers = fingers
        self.pitch = length + 0.38
        self.top = y + width
        self.right = x + fingers * self.pitch + 0.3
        canvas.cell.add(gdstk.Reference(cell, (x, y)))
        for column in range(fingers + 1):
            centre = self.column(column)
            canvas.rect(METAL1, centre - COLUMN, y, centre + COLUMN, self.top)

    def column(self, index):
        return self.x + index * self.pitch + 0.15

    def gate(self, index):
        start = self.x + index * self.pitch + 0.34
        return start, start + self.length

    def gate_centre(self, index):
        start, end = self.gate(index)
        return (start + end) / 2

    def contact_gate(self, index, side):
        """Poly head and contacts above or below the channel; returns the pad's y range."""
        start, end = self.gate(index)
        if side == "top":
            self.canvas.rect(POLY, start, self.top, end, self.top + 0.49)
            self.canvas.contacts(start + 0.08, self.top + 0.19, end - 0.08, self.top + 0.49)
            pad = (self.top + 0.22, self.top + 0.58)
        else:
            self.canvas.rect(POLY, start, self.y - 0.49, end, self.y)
            self.canvas.contacts(start + 0.08, self.y - 0.49, end - 0.08, self.y - 0.19)
            pad = (self.y - 0.58, self.y - 0.22)
        self.canvas.rect(METAL1, start + 0.1, pad[0], end - 0.1, pad[1])
        return pad

    def gate_strap(self, indices, side):
        """Contacts a set of gates on one side and joins them on Metal1."""
        for index in indices:
            pad = self.contact_gate(index, side)
        first = self.gate(min(indices))[0] + 0.1
        last = self.gate(max(indices))[1] - 0.1
        self.canvas.rect(METAL1, first, pad[0], last, pad[1])
        return first, last, pad

    def extend_column(self, index, y_end):
        centre = self.column(index)
        if y_end > self.top:
            self.canvas.rect(METAL1, centre - COLUMN, self.top, centre + COLUMN, y_end)
        else:
            self.canvas.rect(METAL1, centre - COLUMN, y_end, centre + COLUMN, self.y)

    def column_vias(self, index, level):
        low, high = STRAP[level]
        middle = self.y + (low + high) / 2
        for offset in (-0.21, 0.21):
            self.canvas.via1(self.column(index), middle + offset)

    def end_dummy(self, gate_index, outer_column):
        """Gate of an end dummy tied to its outer column above the channel."""
        pad = self.contact_gate(gate_index, "top")
        start, end = self.gate(gate_index)
        centre = self.column(outer_column)
        self.canvas.rect(METAL1, min(centre - COLUMN, start + 0.1), pad[0], max(centre + COLUMN, end - 0.1), pad[1])
        self.extend_column(outer_column, pad[1])


def tie(canvas, x, y0, y1, substrate=False):
    """Vertical tie: n+ in a well, or p+ in the substrate; returns its centre x."""
    canvas.rect(ACTIV, x, y0, x + 0.3, y1)
    canvas.contacts(x, y0, x + 0.3, y1)
    canvas.rect(METAL1, x, y0, x + 0.3, y1)
    if substrate:
        canvas.rect(PSD, x - 0.2, y0 - 0.2, x + 0.5, y1 + 0.2)
    return x + 0.15


def strap(canvas, level, y, x0, x1):
    low, high = STRAP[level]
    canvas.rect(METAL2, x0, y + low, x1, y + high)


def tie_via(canvas, x, y, level):
    low, high = STRAP[level]
    middle = y + (low + high) / 2
    for offset in (-0.21, 0.21):
        canvas.via1(x, middle + offset)


def riser(canvas, x, y_from, y_to, via_y):
    """Metal1 riser from a gate strap to a Metal2 line."""
    canvas.rect(METAL1, x - 0.15, y_from, x + 0.15, y_to)
    canvas.via1(x, via_y)


def gate_risers(canvas, device, gates, riser_gate, y, top):
    """Strap the A gates above and the B gates below a pair, and bring both to Metal2 at one column."""
    _, _, pad = device.gate_strap([i for i, g in enumerate(gates) if g == "A"], "top")
    x = device.gate_centre(riser_gate)
    riser(canvas, x, pad[0], top + 1.6, top + 1.4)
    _, _, pad = device.gate_strap([i for i, g in enumerate(gates) if g == "B"], "bottom")
    riser(canvas, x, y - 1.6, pad[1], y - 1.4)
    return x


# DAC PATTERN
# Bit of each two-finger slot, one active row a line. Slots (a, p) and (7 - a, 3 - p)
# carry the same bit, so bits 2 to 5 are centred on the array. The single unit of
# bit 0 sits where bit 1's slot is mirrored, at a row end, because its one finger
# shares its drain with a dummy.
DAC_MAP = [
    [5, 4, 5, 3],
    [4, 5, 2, 5],
    [5, 3, 5, 4],
    [1, 5, 4, 5],
    [5, 4, 5, 0],
    [4, 5, 3, 5],
    [5, 2, 5, 4],
    [3, 5, 4, 5],
]
LSB_ROW = 4
ROW_PITCH = 3.6
DAC_ROWS = len(DAC_MAP) + 2  # a dummy row below and above

# STEERING SWITCHES
# Each fold column is shared by two switches; two-finger switches keep their
# fingers side by side so that one pad serves both gates.
STEER_COLUMNS = ["fold_l", "dac4", "fold_l", "dac0", "fold_r", "dac4", "fold_r", "dac1", "fold_l",
                 "dac5", "fold_l", "dac2", "fold_r", "dac5", "fold_r", "dac3", "fold_l"]
STEER_GATES = ["trimb4", "trimb4", "trimb0", "trim0", "trim4", "trim4", "trim1", "trimb1",
               "trimb5", "trimb5", "trimb2", "trim2", "trim5", "trim5", "trim3", "trimb3"]

# PAIRS
# A gates on vinn, B gates on vin, drains at the ends so that the end dummies
# short to a drain and drop out of LVS
PAIR_COLUMNS = ["fold_l", "fold_l", "tail", "fold_r", "tail", "fold_l", "tail", "fold_r", "tail", "fold_l",
                "fold_l"]
PAIR_GATES = ["dummy", "A", "B", "B", "A", "A", "B", "B", "A", "dummy"]
SRE_COLUMNS = ["sre_l", "sre_l", "sre_tail", "sre_r", "sre_tail", "sre_l", "sre_l"]
SRE_GATES = ["dummy", "A", "B", "B", "A", "dummy"]


def check_dac_map():
    for active_row, slots in enumerate(DAC_MAP):
        for slot, bit in enumerate(slots):
            mirror = DAC_MAP[len(DAC_MAP) - 1 - active_row][len(slots) - 1 - slot]
            if bit != mirror and {bit, mirror} != {0, 1}:
                raise ValueError(f"DAC slot {active_row},{slot} has no mirror of bit {bit}")
    fingers = [0] * 6
    for slots in DAC_MAP:
        for bit in slots:
            fingers[bit] += 1 if bit == 0 else 2
    if fingers != [2 ** bit for bit in range(6)]:
        raise ValueError(f"DAC fingers per bit are {fingers}")


def bus_y(row_y, bit):
    return row_y + 0.25 + (bit - 2.5) * 0.5


def draw_dac(canvas, cells, switch_x, switch_y):
    check_dac_map()
    rows = []
    for row in range(DAC_ROWS):
        y = row * ROW_PITCH
        rows.append(Device(canvas, cells["dac_row"], 0.0, y, 8.0, 0.5, 10))
    width = rows[0].right
    lines = {}

    # switch block above the array
    steer = Device(canvas, cells["steer"], switch_x, switch_y, 0.5, 0.5, 16)
    fold_y = {"fold_l": switch_y + 1.4, "fold_r": switch_y + 2.2}
    for index, net in enumerate(STEER_COLUMNS):
        centre = steer.column(index)
        canvas.via1(centre, switch_y + 0.25)
        if net in fold_y:
            canvas.rect(METAL2, centre - COLUMN, switch_y + 0.1, centre + COLUMN, fold_y[net] + 0.25)
            canvas.via2(centre, fold_y[net])
        else:
            lines.setdefault(int(net[3:]), []).append(centre)
    index = 0
    while index < len(STEER_GATES):
        net = STEER_GATES[index]
        group = [index]
        if index + 1 < len(STEER_GATES) and STEER_GATES[index + 1] == net:
            group.append(index + 1)
        _, _, pad = steer.gate_strap(group, "top")
        canvas.label(METAL1, net, steer.gate_centre(group[0]), (pad[0] + pad[1]) / 2)
        index += len(group)

    lowest = {}
    for row, device in enumerate(rows):
        y = device.y
        active = 1 <= row <= len(DAC_MAP)
        slots = DAC_MAP[row - 1] if active else []
        lsb_row = active and row - 1 == LSB_ROW

        # well tie and vdda strap below the row
        canvas.rect(ACTIV, 0.0, y - 1.2, width, y - 0.9)
        canvas.contacts(0.0, y - 1.2, width, y - 0.9)
        canvas.rect(METAL1, -0.9, y - 1.25, SUPPLY_X + 0.5, y - 0.22)

        if not active:
            for column in range(11):
                device.extend_column(column, y - 0.22)
            for gate in range(10):
                device.contact_gate(gate, "bottom")
            continue

        sources = [0, 1, 3, 5, 7, 9, 10]
        if lsb_row:
            sources = [0, 1, 3, 5, 7]
        for column in sources:
            device.extend_column(column, y - 0.22)
        device.contact_gate(0, "bottom")
        if lsb_row:
            # the LSB's partner finger and the end dummy short to dac0
            _, last, pad = device.gate_strap(list(range(1, 8)), "top")
            canvas.rect(METAL1, -1.8, pad[0], last, pad[1])
            dummy_start, _, _ = device.gate_strap([8, 9], "top")
            canvas.rect(METAL1, dummy_start, pad[0], device.column(10) + COLUMN, pad[1])
            device.extend_column(9, pad[1])
            device.extend_column(10, pad[1])
            canvas.via1(device.column(9), y + 0.25)
            canvas.rect(METAL2, device.column(8) - COLUMN, y + 0.12, device.column(9) + 0.2, y + 0.38)
        else:
            device.contact_gate(9, "bottom")
            _, last, pad = device.gate_strap(list(range(1, 9)), "top")
            canvas.rect(METAL1, -1.8, pad[0], last, pad[1])

        # drains to the bit buses
        span = {}
        for slot, bit in enumerate(slots):
            centre = device.column(2 * slot + 2)
            target = bus_y(y, bit)
            canvas.via1(centre, y + 0.25)
            canvas.rect(METAL2, centre - COLUMN, min(y + 0.25, target) - 0.25,
                        centre + COLUMN, max(y + 0.25, target) + 0.25)
            canvas.via2(centre, target)
            span.setdefault(bit, []).append(centre)
        for bit, xs in span.items():
            xs = xs + lines[bit]
            target = bus_y(y, bit)
            canvas.rect(METAL3, min(xs) - 0.3, target - 0.13, max(xs) + 0.3, target + 0.13)
            for x in lines[bit]:
                canvas.via2(x, target)
            lowest[bit] = min(lowest.get(bit, target), target)

    for bit, xs in lines.items():
        for x in xs:
            canvas.rect(METAL2, x - COLUMN, lowest[bit] - 0.25, x + COLUMN, switch_y + 0.4)

    # vdac and vdda buses at the sides
    top_row = rows[len(DAC_MAP)].y
    canvas.rect(METAL1, -1.8, rows[1].y + 0.72, -1.3, top_row + 1.08)
    canvas.label(METAL1, "vdac", -1.55, rows[1].y + 1.0)
    canvas.rect(METAL1, SUPPLY_X - 0.5, -1.25, SUPPLY_X + 0.5, rows[-1].y - 0.22)
    canvas.label(METAL1, "vdda", SUPPLY_X, rows[0].y - 0.7)
    for device in rows:
        canvas.via1(SUPPLY_X, device.y - 0.7)
        canvas.rect(METAL2, SUPPLY_X - 0.3, device.y - 0.95, SUPPLY_X + 0.3, device.y - 0.45)
        canvas.via2(SUPPLY_X, device.y - 0.7)

    canvas.rect(NWELL, -0.8, -1.2 - WELL_MARGIN, width + WELL_MARGIN, switch_y + 0.5 + WELL_MARGIN)
    return steer, fold_y


def draw_top(canvas, cells, y):
    """Tails, pairs and the SRE enable along one row of 10 um fingers."""
    top = y + 10.0
    pair_x = 12.0

    # XMtail in a vdda well
    tail_width = 6 * 2.38 + 0.3
    tail_x = pair_x - 3.6 - WELL_MARGIN - tail_width
    tail = Device(canvas, cells["tail"], tail_x, y, 2.0, 10.0, 6)
    tail_tie = tie(canvas, tail_x - 0.9, y + 0.3, top - 0.3)
    tie_via(canvas, tail_tie, y, 1)
    for column in range(7):
        tail.column_vias(column, 1 if column % 2 == 0 else 2)
    strap(canvas, 1, y, tail_tie - 0.3, tail.column(6) + 0.3)
    _, _, pad = tail.gate_strap(list(range(6)), "top")
    tail_riser = tail.gate_centre(3)
    riser(canvas, tail_riser, pad[0], top + 2.6, top + 2.4)
    canvas.rect(NWELL, tail_x - 1.6, y - WELL_MARGIN, tail.right + WELL_MARGIN, top + WELL_MARGIN)

    # input pair in a well tied to tail
    pair = Device(canvas, cells["pair"], pair_x, y, 1.0, 10.0, len(PAIR_GATES))
    left_tie = tie(canvas, pair_x - 0.9, y + 0.3, top - 0.3)
    right_tie = tie(canvas, pair.right + 0.6, y + 0.3, top - 0.3)
    for x in (left_tie, right_tie):
        tie_via(canvas, x, y, 2)
    levels = {"fold_l": 1, "tail": 2, "fold_r": 3}
    for column, net in enumerate(PAIR_COLUMNS):
        pair.column_vias(column, levels[net])
    strap(canvas, 2, y, tail.column(1) - 0.3, right_tie + 0.3)
    strap(canvas, 1, y, pair_x - 0.2, pair.right + 0.2)
    strap(canvas, 3, y, pair_x - 0.2, pair.right + 0.2)
    canvas.label(METAL2, "fold_l", pair.column(5), y + 1.6)
    canvas.label(METAL2, "fold_r", pair.column(5), y + 8.4)
    pair.end_dummy(0, 0)
    pair.end_dummy(len(PAIR_GATES) - 1, len(PAIR_GATES))
    pair_riser = gate_risers(canvas, pair, PAIR_GATES, 4, y, top)
    canvas.rect(NWELL, pair_x - 1.6, y - WELL_MARGIN, pair.right + 1.6, top + WELL_MARGIN)

    # SRE pair in a well tied to sre_tail; its 2 um fingers take three narrow straps
    sre_x = pair.right + 1.6 + 2.0 + 1.6
    sre_y = y + 1.2
    sre = Device(canvas, cells["sre_pair"], sre_x, sre_y, 2.0, 2.0, 6)
    sre_levels = {"sre_l": sre_y + 0.3, "sre_tail": sre_y + 1.0, "sre_r": sre_y + 1.7}
    sre_tie = tie(canvas, sre_x - 0.9, sre_y, sre.top)
    canvas.via1(sre_tie, sre_levels["sre_tail"])
    for column, net in enumerate(SRE_COLUMNS):
        canvas.via1(sre.column(column), sre_levels[net])
    canvas.rect(METAL2, sre_tie - 0.3, sre_y + 0.8, sre.right + 0.7, sre_y + 1.2)
    for net in ("sre_l", "sre_r"):
        canvas.rect(METAL2, sre_x - 0.2, sre_levels[net] - 0.2, sre.right + 0.1, sre_levels[net] + 0.2)
        canvas.label(METAL2, net, sre.column(3), sre_levels[net])
    sre.end_dummy(0, 0)
    sre.end_dummy(5, 6)
    sre_riser = gate_risers(canvas, sre, SRE_GATES, 2, y, top)
    canvas.rect(NWELL, sre_x - 1.6, sre_y - WELL_MARGIN, sre.right + WELL_MARGIN, sre.top + WELL_MARGIN)

    canvas.rect(METAL2, pair_riser - 0.3, top + 1.2, sre_riser + 0.3, top + 1.6)
    canvas.label(METAL2, "vinn", pair_riser, top + 1.4)
    canvas.rect(METAL2, pair_riser - 0.3, y - 1.6, sre_riser + 0.3, y - 1.2)
    canvas.label(METAL2, "vin", pair_riser, y - 1.4)

    # XMstail in a well tied to sre_src
    stail_x = sre.right + WELL_MARGIN + 2.0 + 1.6
    stail = Device(canvas, cells["sre_tail"], stail_x, y, 2.0, 10.0, 4)
    stail_tie = tie(canvas, stail_x - 0.9, y + 0.3, top - 0.3)
    tie_via(canvas, stail_tie, y, 2)
    for column in range(5):
        stail.column_vias(column, 2 if column % 2 == 0 else 1)
    strap(canvas, 1, y, sre.right + 0.5, stail.column(3) + 0.3)
    _, _, pad = stail.gate_strap(list(range(4)), "top")
    stail_riser = stail.gate_centre(1)
    riser(canvas, stail_riser, pad[0], top + 2.6, top + 2.4)
    canvas.rect(NWELL, stail_x - 1.6, y - WELL_MARGIN, stail.right + WELL_MARGIN, top + WELL_MARGIN)

    canvas.rect(METAL2, tail_riser - 0.3, top + 2.2, stail_riser + 0.3, top + 2.6)
    canvas.label(METAL2, "vbp", tail_riser, top + 2.4)

    # SRE switch and enable inverter; XMsw and XMsep share a vdda well
    switch_x = stail.right + WELL_MARGIN + 2.0 + 1.6
    switch = Device(canvas, cells["sre_switch"], switch_x, y, 0.5, 10.0, 1)
    enable_p = Device(canvas, cells["enable_p"], switch.right + 0.8, y + 7.5, 0.5, 2.0, 1)
    supply_tie = tie(canvas, switch_x - 0.9, y + 0.3, top - 0.3)
    tie_via(canvas, supply_tie, y, 3)
    switch.column_vias(0, 2)
    switch.column_vias(1, 3)
    tie_via(canvas, enable_p.column(1), y, 3)
    strap(canvas, 2, y, stail_tie - 0.3, switch.column(0) + 0.3)
    strap(canvas, 3, y, supply_tie - 0.3, enable_p.column(1) + 0.3)
    canvas.rect(NWELL, switch_x - 1.6, y - WELL_MARGIN, enable_p.right + WELL_MARGIN, top + WELL_MARGIN)

    enable_n = Device(canvas, cells["enable_n"], enable_p.right + WELL_MARGIN + 0.9, y + 7.5, 0.6, 1.0, 1)
    ground_tie = tie(canvas, enable_n.right + 0.9, y + 6.0, top, substrate=True)
    canvas.rect(METAL1, enable_n.column(1) - COLUMN, y + 7.8, ground_tie, y + 8.2)
    canvas.label(METAL1, "vss", ground_tie, y + 9.0)

    # sre_enb from the inverter drains to the switch gate
    pad = switch.contact_gate(0, "top")
    enable_p.extend_column(0, pad[1])
    enable_n.extend_column(0, pad[1])
    canvas.rect(METAL1, switch.gate(0)[0] + 0.1, pad[0], enable_n.column(0) + COLUMN, pad[1])

    # sre_en on both inverter gates
    pad = enable_p.contact_gate(0, "bottom")
    enable_n.contact_gate(0, "bottom")
    canvas.rect(METAL1, enable_p.gate(0)[0] + 0.1, pad[0], enable_n.gate(0)[1] - 0.1, pad[1])
    canvas.label(METAL1, "sre_en", enable_n.gate_centre(0), (pad[0] + pad[1]) / 2)

    # vdda on Metal3 above the row, down to the DAC's vdda bus at the right
    rail = (top + 3.2, top + 3.8)
    for x, level in ((0.0, 1), (supply_tie + 0.6, 3)):
        low, high = STRAP[level]
        canvas.via2(x, y + (low + high) / 2)
        canvas.rect(METAL3, x - 0.3, y + low, x + 0.3, rail[1])
    canvas.rect(METAL3, -0.3, rail[0], SUPPLY_X + 0.3, rail[1])
    return pair, rail


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", required=True, help="GDS of the flattened PCells")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    devices = gdstk.read_gds(args.devices)
    cells = {cell.name: cell for cell in devices.cells}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("tarcab_core")
    for cell in cells.values():
        library.add(cell)
    canvas = Canvas(top)

    # FLOORPLAN
    # DAC rows from y = 0, switches above them, the pairs and tails on top
    switch_x, switch_y = 18.2, 35.4
    row_y = 40.0
    steer, fold_y = draw_dac(canvas, cells, switch_x, switch_y)
    pair, rail = draw_top(canvas, cells, row_y)

    # fold nodes from the pair's straps down to the switches
    fold_l_x = 13.0
    fold_r_x = pair.right - 1.1
    low, high = STRAP[1]
    canvas.via2(fold_l_x, row_y + (low + high) / 2)
    canvas.rect(METAL3, fold_l_x - 0.25, fold_y["fold_l"] - 0.2, fold_l_x + 0.25, row_y + high)
    canvas.rect(METAL3, fold_l_x - 0.25, fold_y["fold_l"] - 0.2, steer.column(16) + 0.3, fold_y["fold_l"] + 0.2)
    low, high = STRAP[3]
    canvas.via2(fold_r_x, row_y + (low + high) / 2)
    canvas.rect(METAL3, fold_r_x - 0.25, fold_y["fold_r"] - 0.2, fold_r_x + 0.25, row_y + high)
    canvas.rect(METAL3, steer.column(4) - 0.3, fold_y["fold_r"] - 0.2, max(fold_r_x + 0.25, steer.column(14) + 0.3),
                fold_y["fold_r"] + 0.2)

    canvas.rect(METAL3, SUPPLY_X - 0.3, -1.0, SUPPLY_X + 0.3, rail[1])

    # one thick-oxide region over the whole core
    (x0, y0), (x1, y1) = top.bounding_box()
    canvas.rect(THICK_OXIDE, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)

    library.write_gds(args.out)


if __name__ == "__main__":
    main()
