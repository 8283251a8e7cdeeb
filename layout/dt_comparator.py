# DAPPLE-TRIP reconfigurable first stage (dt_comparator), drawn with klayout.db and the kit's SG13_dev PCells.
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=FILE.gds -r layout/dt_comparator.py
# (add -rd png=FILE.png for a picture of the result)
import os
import struct
import zlib

import pya

# device sizes of circuits/dt_comparator.sp, in um
UNIT_W, UNIT_L, UNIT_FINGERS = 1.6, 0.25, 2
DRAIN_SWITCH_W = 0.8
GATE_SWITCH_N_W, GATE_SWITCH_P_W = 2.0, 2.4
INVERTER_N_W, INVERTER_P_W = 0.5, 1.0
TAIL_W, TAIL_FINGERS = 16.0, 8
PRECHARGE_W = 1.0
L_MIN = 0.13
RG_KIND, RG_W, RG_L = "rhigh", 0.5, 4.2  # xrg0 to xrg7
INPUT_RESISTORS = False  # xrinp and xrinn, of RESISTOR_W by RESISTOR_L
RESISTOR_W, RESISTOR_L = 0.5, 3.0

# unit placement, top row then bottom row, left to right. Units 0 to 3 take inp in the reset word
# 00001111, and each unit's image through the array centre is on the same side, so the word and its
# complement share one centroid.
TOP_ROW = (0, 4, 1, 5)
BOTTOM_ROW = (6, 2, 7, 3)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0),
    "metal2_text": (10, 25), "metal3_pin": (30, 2),
}

output = globals().get("output", "build/layout/dt_comparator.gds")
layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return f"{value:.3f}u"


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(cell, x, y, vertical=True):
    # Metal1 pad 0.21 x 0.29 with the long side along the strip, Metal2 pad of minimum area
    if vertical is None:
        # on a lone contact, where the pad needs the Metal1 minimum area
        box(cell, "metal1", x - 0.2, y - 0.125, x + 0.2, y + 0.125)
    elif vertical:
        box(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        box(cell, "metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def metal2_pad(cell, x, y):
    box(cell, "metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(cell, x, y):
    box(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_stack(cell, x, y, vertical=True):
    via1(cell, x, y, vertical)
    metal2_pad(cell, x, y)
    via2(cell, x, y)


def metal4_stack(cell, x, y):
    # Metal2 to Metal4, pads of 0.3 um by 0.5 um to clear the s line on Metal3
    for name in ("metal2", "metal3"):
        box(cell, name, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    box(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def flat_via_stack(cell, x, y):
    # Metal2 pad no taller than a track, and long enough for the minimum area
    via1(cell, x, y)
    box(cell, "metal2", x - 0.38, y - 0.1, x + 0.38, y + 0.1)
    via2(cell, x, y)


def poly_contact(cell, x, y, width=0.3):
    box(cell, "poly", x - width / 2, y - 0.15, x + width / 2, y + 0.15)
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def tie_contacts(cell, x1, x2, y):
    # contacts 0.07 um inside the active's ends
    x1, x2 = x1 + 0.07, x2 - 0.07
    count = int((x2 - x1 - 0.16) / 0.36) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for index in range(count):
        box(cell, "cont", start + 0.36 * index - 0.08, y - 0.08, start + 0.36 * index + 0.08, y + 0.08)


def tie_row(cell, y):
    """A substrate tie across the array on Metal1, tied to both vss trunks."""
    box(cell, "activ", -array_half, y - 0.2, array_half, y + 0.2)
    box(cell, "psd", -array_half - 0.03, y - 0.23, array_half + 0.03, y + 0.23)
    tie_contacts(cell, -array_half, array_half, y)
    box(cell, "metal1", -trunk["vss"] - 0.2, y - RAIL / 2, trunk["vss"] + 0.2, y + RAIL / 2)
    for side in (-1, 1):
        via_stack(cell, side * trunk["vss"], y)


class Device:
    """One PCell variant: its active box, source/drain strips and gates, in its own coordinates."""

    cache = {}

    def __init__(self, kind, width, length, fingers):
        key = (kind, width, length, fingers)
        if key not in Device.cache:
            Device.cache[key] = layout.create_cell(kind, "SG13_dev", {"w": um(width), "l": um(length), "ng": fingers})
        self.cell = Device.cache[key]

        def shapes(name):
            found = set()
            for item in self.cell.begin_shapes_rec(layer[name]):
                if item.shape().is_box() or item.shape().is_polygon():
                    b = item.shape().dbbox().transformed(item.dtrans())
                    found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
            return sorted(found)

        self.active = max((pya.DBox(*b) for b in shapes("activ")), key=lambda b: b.area())
        self.strips = [pya.DBox(*b) for b in shapes("metal1") if b[3] - b[1] >= self.active.height() - 1e-6]
        self.strips = sorted({(b.left, b.right): b for b in self.strips}.values(), key=lambda b: b.left)
        self.gates = sorted({(b[0], b[2]): pya.DBox(*b) for b in shapes("poly")}.values(), key=lambda b: b.left)

    def place(self, cell, x, y):
        cell.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))
        moved = pya.DTrans(x, y)
        return Placed(self.active.transformed(moved), [s.transformed(moved) for s in self.strips],
                      [g.transformed(moved) for g in self.gates])


class Placed:
    def __init__(self, active, strips, gates):
        self.active, self.strips, self.gates = active, strips, gates

    def strip_x(self, index):
        return self.strips[index].center().x

    def gate_x(self, index):
        return self.gates[index].center().x


# devices
unit = Device("nmos", UNIT_W, UNIT_L, UNIT_FINGERS)
drain_switch = Device("nmos", 2 * DRAIN_SWITCH_W, L_MIN, 2)
gate_switch_n = Device("nmos", 2 * GATE_SWITCH_N_W, L_MIN, 2)
gate_switch_p = Device("pmos", 2 * GATE_SWITCH_P_W, L_MIN, 2)
inverter_n = Device("nmos", INVERTER_N_W, L_MIN, 1)
inverter_p = Device("pmos", INVERTER_P_W, L_MIN, 1)
tail = Device("nmos", TAIL_W, L_MIN, TAIL_FINGERS)
precharge = Device("pmos", 2 * PRECHARGE_W, L_MIN, 2)
resistor = layout.create_cell("rppd", "SG13_dev", {"w": um(RESISTOR_W), "l": um(RESISTOR_L)})
gate_resistor = layout.create_cell(RG_KIND, "SG13_dev", {"w": um(RG_W), "l": um(RG_L)})


def resistor_heads(cell):
    # Metal1 heads, lower one first
    return sorted((item.shape().dbbox().transformed(item.dtrans())
                   for item in cell.begin_shapes_rec(layer["metal1"])), key=lambda head: head.bottom)


# unit column, in the top row's orientation: y = 0 is the array's centre line
stack_width = drain_switch.active.width()
middle = stack_width / 2
unit_finger = UNIT_W / UNIT_FINGERS
RAIL = 0.4

# The gate resistors stand upright in a band between the centre tie and the units, one in the middle
# of each column, s below and g above. A longer RG_L only makes the band taller, and a tie row above
# it keeps the units within the latch-up distance of a substrate tie.
gate_heads = resistor_heads(gate_resistor)
y_gate_resistor = 0.23 + 0.4 - gate_resistor.dbbox().bottom
y_s_head = y_gate_resistor + gate_heads[0].center().y
y_g_head = y_gate_resistor + gate_heads[-1].center().y
y_tie_row = y_gate_resistor + gate_resistor.dbbox().top + 0.4 + 0.23
y_unit = y_tie_row + 0.85
unit_top = y_unit + unit_finger
# The drain switch stands 1 um higher than the units need, which leaves room for a vss shield between
# the tail track and the dip and din track.
y_switch = unit_top + 1.56
switch_top = y_switch + DRAIN_SWITCH_W
y_gate_n = switch_top + 0.30
gate_n_top = y_gate_n + GATE_SWITCH_N_W
y_gate_p = gate_n_top + 1.2
gate_p_top = y_gate_p + GATE_SWITCH_P_W
y_tie_n = gate_p_top + 0.85
well_top = y_tie_n + 0.44

# The gap between the gate switches carries the two switch phases on Metal2 lines, one a side of
# the well edge; the stack's s link therefore climbs to Metal3 in both gate switches.
y_far = gate_n_top + 0.36
y_near = y_gate_p - 0.36

# Tracks and their nets in the left half, on Metal2 except switch_high on Metal4. The right half is its
# mirror image with dip and din, inpr and innr, and a and ab exchanged, so both nets of each pair see the
# same neighbours. Each pair of tracks crosses over at the centre. The inpr track of the NMOS gate
# switches starts 0.5 um into the switch to keep it off the drain switches' Metal4 track.
tracks = {
    "tail": y_unit + 0.22,
    "switch_low": y_switch - 0.4, "switch_high": switch_top - 0.2,
    "gate_n_low": y_gate_n + 0.5, "gate_n_high": gate_n_top - 0.2,
    "gate_p_low": y_gate_p + 0.2, "gate_p_high": y_gate_p + 0.7,
}
track_nets = {"tail": "tail", "switch_low": "dip", "switch_high": "din", "gate_n_low": "inpr",
              "gate_n_high": "innr", "gate_p_low": "innr", "gate_p_high": "inpr"}

# s vias between the NMOS switch tracks and above the PMOS switch tracks, a's contact above both
s_via_n = (tracks["gate_n_low"] + tracks["gate_n_high"]) / 2
s_via_p = tracks["gate_p_high"] + 0.41
y_a_input = max(y_gate_p + INVERTER_P_W + 0.32, tracks["gate_p_high"] + 0.51)

# sizes that this column can be drawn at
unfit = [reason for reason, broken in (
    ("units of other than two fingers, which keep d on the middle strip", UNIT_FINGERS != 2),
    ("drain switches under 0.6 um", DRAIN_SWITCH_W < 0.6),
    ("NMOS gate switches under 1.52 um", tracks["gate_n_high"] - tracks["gate_n_low"] < 0.82),
    ("PMOS gate switches under 1.255 um", s_via_p + 0.145 > gate_p_top),
    ("inverter NMOS within 0.3 um of the NMOS gate switch's width", INVERTER_N_W > GATE_SWITCH_N_W - 0.3),
    ("input resistors longer than the gate resistors", INPUT_RESISTORS and RESISTOR_L > RG_L)) if broken]
if unfit:
    raise RuntimeError("redraw the unit column for " + ", ".join(unfit))

# two local inverters beside the stack, supply strip on the left
x_unit = middle - unit.active.width() / 2
x_inverter = max(stack_width, x_unit + unit.active.width()) + 0.21
inverter_pitch = inverter_n.active.width() + 0.21
cell_left = min(x_unit, 0) - 0.11
cell_right = x_inverter + inverter_pitch + inverter_n.active.width() + 0.11
cell_width = cell_right - cell_left
x_gate_resistor = (cell_left + cell_right) / 2
gate_head_x = gate_heads[0].center().x

# dummy units and dummy resistors at the row ends, the resistors at the gate resistors' pitch
dummy_right = x_unit + unit.strips[-1].right + 0.34
x_dummy_resistor = 2.5 * cell_width
array_half = max(2 * cell_width - cell_left + dummy_right,
                 x_dummy_resistor - gate_head_x + gate_resistor.dbbox().right + 0.3)

# Trunks beside the array, inner to outer, each with its mirror image on the other side. The inp
# column is drawn only with the input resistors and holds the resistor and the port, and the vdd trunk
# lies between the inputs and clkc to keep the clock edge off them. The dip trunk keeps a free track
# between itself and tail.
trunk_names = ("dip", "tail", "inpr") + (("inp",) if INPUT_RESISTORS else ()) + ("vdd", "clkc", "vss")
trunk = {name: array_half + 0.6 + 0.5 * index + 0.5 * (index > 0) for index, name in enumerate(trunk_names)}

# The input resistor stands in the top row's gate resistor band, its lower head level with theirs.
# The lower head carries the port, and the upper one reaches the inpr trunk on Metal2.
heads = resistor_heads(resistor)
head_x = heads[0].center().x
y_resistor = y_gate_resistor
y_port = y_resistor + heads[0].center().y
y_input_head = y_resistor + heads[-1].center().y
tie_half = trunk["inp" if INPUT_RESISTORS else "inpr"] + 0.5

# tail below the bottom row, precharge above the top row
y_tail_top = -well_top - 0.41
y_tail = y_tail_top - TAIL_W / TAIL_FINGERS
y_tie_bottom = y_tail - 0.6
y_precharge = well_top + 0.44
precharge_top = y_precharge + PRECHARGE_W
edge = max(precharge_top + 1.0, -(y_tie_bottom - 0.5))


a_port, g_point = {}, {}


def unit_column(name, dummy=False, exchanged=False):
    cell = layout.create_cell(name)
    device = unit.place(cell, x_unit, y_unit)

    # unit gates joined below, toward the centre tie
    bar_bottom, bar_top = y_unit - 0.40, y_unit - 0.18
    for gate in device.gates:
        box(cell, "poly", gate.left, y_unit - 0.41, gate.right, gate.bottom)
        poly_contact(cell, gate.center().x, y_unit - 0.26, max(0.3, gate.width()))
    box(cell, "metal1", device.gate_x(0) - 0.13, bar_bottom, device.gate_x(-1) + 0.13, bar_top)

    if dummy:
        # gate, source and drain on vss
        box(cell, "metal1", middle - 0.08, y_tie_row, middle + 0.08, bar_top)
        outer = device.strips[-1].right + 0.18
        for strip in device.strips:
            box(cell, "metal1", strip.left, strip.top, strip.right, unit_top + 0.38)
        box(cell, "metal1", device.strips[0].left, unit_top + 0.22, outer + 0.16, unit_top + 0.38)
        box(cell, "metal1", outer, y_tie_row, outer + 0.16, unit_top + 0.38)
        return cell

    # unit: tail on the outer strips, d on the middle one
    for strip in (device.strips[0], device.strips[-1]):
        via1(cell, strip.center().x, tracks["tail"])

    # gate resistor: g from its upper head over the tie row to the gate bar on Metal2
    cell.insert(pya.DCellInstArray(gate_resistor.cell_index(),
                                   pya.DTrans(x_gate_resistor - gate_head_x, y_gate_resistor)))
    y_bar = y_unit - 0.29
    via1(cell, middle, y_bar, vertical=False)
    metal2_pad(cell, middle, y_bar)
    via1(cell, x_gate_resistor, y_g_head, vertical=False)
    metal2_pad(cell, x_gate_resistor, y_g_head)
    box(cell, "metal2", middle, y_bar - 0.1, x_gate_resistor + 0.1, y_bar + 0.1)
    box(cell, "metal2", x_gate_resistor - 0.1, y_g_head, x_gate_resistor + 0.1, y_bar + 0.1)
    g_point[name] = x_gate_resistor, y_tie_row

    # drain switches: dip | at | d | ab | din
    switch = drain_switch.place(cell, 0, y_switch)
    # The low track runs below the switch and the high one climbs to Metal4, which keeps dip and din
    # apart.
    via1(cell, switch.strip_x(0), tracks["switch_low"])
    box(cell, "metal1", switch.strips[0].left, tracks["switch_low"], switch.strips[0].right, y_switch)
    via1(cell, switch.strip_x(2), tracks["switch_high"])
    metal4_stack(cell, switch.strip_x(2), tracks["switch_high"])
    box(cell, "metal1", middle - 0.08, unit_top, middle + 0.08, y_switch)

    # gate switches: inpr | at | s | ab | innr below, innr | at | s | ab | inpr in the well
    gate_n = gate_switch_n.place(cell, 0, y_gate_n)
    gate_p = gate_switch_p.place(cell, 0, y_gate_p)
    via1(cell, gate_n.strip_x(0), tracks["gate_n_low"])
    via1(cell, gate_n.strip_x(2), tracks["gate_n_high"])
    via1(cell, gate_p.strip_x(0), tracks["gate_p_low"])
    via1(cell, gate_p.strip_x(2), tracks["gate_p_high"])
    flat_via_stack(cell, middle, s_via_n)
    flat_via_stack(cell, middle, s_via_p)

    # s down on Metal3 past the unit to the resistor's lower head
    via_stack(cell, x_gate_resistor, y_s_head, vertical=False)
    box(cell, "metal3", middle - 0.1, y_s_head - 0.1, middle + 0.1, s_via_p + 0.15)
    box(cell, "metal3", middle - 0.1, y_s_head - 0.1, x_gate_resistor + 0.15, y_s_head + 0.1)

    # the two phases run in poly through all three switch pairs
    for gate in switch.gates:
        box(cell, "poly", gate.left, switch.active.top, gate.right, y_gate_n)
        box(cell, "poly", gate.left, gate_n_top, gate.right, y_gate_p)
    far_x, near_x = switch.gate_x(0), switch.gate_x(1)

    # local inverters: a to ab, then ab to at
    first_n = inverter_n.place(cell, x_inverter, gate_n_top - INVERTER_N_W)
    first_p = inverter_p.place(cell, x_inverter, y_gate_p)
    second_n = inverter_n.place(cell, x_inverter + inverter_pitch, gate_n_top - INVERTER_N_W)
    second_p = inverter_p.place(cell, x_inverter + inverter_pitch, y_gate_p)
    for lower, upper in ((first_n, first_p), (second_n, second_p)):
        gate = lower.gates[0]
        box(cell, "poly", gate.left, lower.active.top, gate.right, upper.active.bottom)
        supply_n, supply_p = lower.strips[0], upper.strips[0]
        box(cell, "metal1", supply_n.left, y_tie_row, supply_n.right, lower.active.bottom)
        box(cell, "metal1", supply_p.left, upper.active.top, supply_p.right, y_tie_n)
        output = lower.strips[-1]
        box(cell, "metal1", output.left, lower.active.top, output.right, upper.active.bottom)
    ab_strip, at_strip = first_n.strip_x(-1), second_n.strip_x(-1)

    # a contacts the first inverter's gate above its PMOS, past the end of the ab strip, and leaves on
    # Metal3 to the block edge
    gate = first_p.gates[0]
    box(cell, "poly", gate.left, first_p.active.top, gate.right, y_a_input + 0.15)
    box(cell, "poly", gate.left, y_a_input - 0.15, ab_strip + 0.15, y_a_input + 0.15)
    poly_contact(cell, ab_strip, y_a_input)
    via_stack(cell, ab_strip, y_a_input, vertical=None)
    box(cell, "metal3", ab_strip - 0.1, y_a_input - 0.15, ab_strip + 0.1, edge)
    a_port[name] = ab_strip

    # The far gate takes at in the normal unit and ab in the exchanged one, whose tracks carry the
    # other net of each pair.
    far_output, near_output = (ab_strip, at_strip) if exchanged else (at_strip, ab_strip)
    for gate_x, output_x, y in ((far_x, far_output, y_far), (near_x, near_output, y_near)):
        poly_contact(cell, gate_x, y)
        via1(cell, gate_x, y, vertical=None)
        via1(cell, output_x, y)
        box(cell, "metal2", gate_x - 0.15, y - 0.1, output_x + 0.15, y + 0.1)

    # ab into the second inverter, whose gate jogs left over its supply strip, in line with ab's via
    y_second = y_far if far_output == ab_strip else y_near
    gate = second_n.gates[0]
    supply_x = second_n.strip_x(0)
    box(cell, "poly", supply_x - 0.15, y_second - 0.15, gate.right, y_second + 0.15)
    poly_contact(cell, supply_x, y_second)
    box(cell, "metal1", ab_strip - 0.08, y_second - 0.08, supply_x, y_second + 0.08)

    return cell


def crossover(cell, hop, other, hop_end, other_end):
    # The net on track hop in the left half climbs to Metal3 and crosses to track other in the right
    # half, over the other net's Metal2 step at the centre. The two rows hop opposite nets, so both nets
    # of each pair carry one Metal3 crossing.
    box(cell, "metal2", -hop_end, hop - 0.1, -0.355, hop + 0.1)
    via2(cell, -0.5, hop)
    box(cell, "metal3", -0.645, hop - 0.1, 0.1, hop + 0.1)
    box(cell, "metal3", -0.1, min(hop, other) - 0.1, 0.1, max(hop, other) + 0.1)
    box(cell, "metal3", -0.1, other - 0.1, 0.645, other + 0.1)
    via2(cell, 0.5, other)
    box(cell, "metal2", 0.355, other - 0.1, other_end, other + 0.1)
    box(cell, "metal2", -other_end, other - 0.1, 0.1, other + 0.1)
    box(cell, "metal2", -0.1, min(hop, other) - 0.1, 0.1, max(hop, other) + 0.1)
    box(cell, "metal2", -0.1, hop - 0.1, hop_end, hop + 0.1)


def metal4_crossover(cell, low, high, low_end, high_end, side):
    # The high track is on Metal4, so each net takes Metal2 in one half and Metal4 in the other. The
    # net that climbs does it at side * 0.3 and the other drops to Metal2 at side * 0.8 and steps down
    # at -side * 0.3. The rows take opposite sides, so dip and din each climb once.
    inner, outer = side * 0.3, side * 0.8
    box(cell, "metal2", side * low_end, low - 0.1, inner - side * 0.15, low + 0.1)
    metal4_stack(cell, inner, low)
    box(cell, "metal4", inner - 0.1, low - 0.25, inner + 0.1, high + 0.1)
    box(cell, "metal4", inner + side * 0.1, high - 0.1, -side * high_end, high + 0.1)
    box(cell, "metal4", side * high_end, high - 0.1, outer - side * 0.15, high + 0.1)
    metal4_stack(cell, outer, high)
    box(cell, "metal2", outer, high - 0.1, -inner - side * 0.1, high + 0.1)
    box(cell, "metal2", -inner - 0.1, low - 0.1, -inner + 0.1, high + 0.1)
    box(cell, "metal2", -inner + side * 0.1, low - 0.1, -side * low_end, low + 0.1)


def row(name, dummy, hop_high=False):
    cell = layout.create_cell(name)
    normal, exchanged = units
    flip = pya.DTrans.M90
    places = [(normal, pya.DTrans(-cell_right - cell_width, 0)), (normal, pya.DTrans(-cell_right, 0)),
              (exchanged, pya.DTrans(flip, cell_right, 0)), (exchanged, pya.DTrans(flip, cell_right + cell_width, 0)),
              (dummy, pya.DTrans(flip, -2 * cell_width + cell_left, 0)), (dummy, pya.DTrans(2 * cell_width - cell_left, 0))]
    for child, where in places:
        cell.insert(pya.DCellInstArray(child.cell_index(), where))
    ports = [where * pya.DPoint(a_port[child.name], 0) for child, where in places[:4]]
    gates = [where * pya.DPoint(*g_point[child.name]) for child, where in places[:4]]

    # substrate tie row between the gate resistors and the units
    tie_row(cell, y_tie_row)

    # dummy gate resistors, both heads on vss: the lower to the centre tie, the upper to the tie row
    for side in (-1, 1):
        shift = pya.DVector(side * x_dummy_resistor - gate_head_x, y_gate_resistor)
        cell.insert(pya.DCellInstArray(gate_resistor.cell_index(), pya.DTrans(shift)))
        lower, upper = (head.moved(shift) for head in (gate_heads[0], gate_heads[-1]))
        box(cell, "metal1", lower.left, 0, lower.right, lower.top)
        box(cell, "metal1", upper.left, upper.bottom, upper.right, y_tie_row)

    # tail bus straight across, the other pairs cross over at the centre
    end = trunk["tail"] + 0.15
    box(cell, "metal2", -end, tracks["tail"] - 0.1, end, tracks["tail"] + 0.1)
    for side in (-1, 1):
        via2(cell, side * trunk["tail"], tracks["tail"])
    # tracks that meet no trunk stop at the outer unit
    outer_column = cell_right + cell_width
    high_end = outer_column - drain_switch.strips[-1].center().x + 0.15
    short_end = outer_column - min(gate_switch_n.strips[0].center().x, gate_switch_p.strips[0].center().x) + 0.15
    metal4_crossover(cell, tracks["switch_low"], tracks["switch_high"], trunk["dip"] + 0.15, high_end,
                     1 if hop_high else -1)
    for side in (-1, 1):
        via2(cell, side * trunk["dip"], tracks["switch_low"])
    for low, high, outer in (("gate_n_low", "gate_n_high", "inpr"), ("gate_p_low", "gate_p_high", "inpr")):
        hop, other = (high, low) if hop_high else (low, high)
        hop_end, other_end = (trunk[outer] + 0.15 if track_nets[slot] in trunk else short_end for slot in (hop, other))
        crossover(cell, tracks[hop], tracks[other], hop_end, other_end)
        for slot in (low, high):
            if track_nets[slot] in trunk:
                via2(cell, -trunk[track_nets[slot]], tracks[slot])
                via2(cell, trunk[track_nets[slot]], tracks[slot])

    # vss shield between the tail and dip tracks, tied to the dummies' top bars
    y_shield = unit_top + 0.3
    x_shield = 2 * cell_width - cell_left + middle
    box(cell, "metal2", -x_shield - 0.15, y_shield - 0.1, x_shield + 0.15, y_shield + 0.1)
    for side in (-1, 1):
        via1(cell, side * x_shield, y_shield, vertical=False)

    # well, p+ implant over the PMOS, well tie
    box(cell, "nwell", -array_half, y_gate_p - 0.31, array_half, well_top)
    box(cell, "psd", -2 * cell_width, y_gate_p - 0.3, 2 * cell_width, gate_p_top + 0.3)
    box(cell, "activ", -array_half + 0.3, y_tie_n - 0.2, array_half - 0.3, y_tie_n + 0.2)
    tie_contacts(cell, -array_half + 0.3, array_half - 0.3, y_tie_n)
    box(cell, "metal1", -trunk["vdd"] - 0.2, y_tie_n - RAIL / 2, trunk["vdd"] + 0.2, y_tie_n + RAIL / 2)
    for side in (-1, 1):
        via_stack(cell, side * trunk["vdd"], y_tie_n)
    return cell, [port.x for port in ports], gates


top = layout.create_cell("dt_comparator")
dummy_cell = unit_column("dt_comparator_dummy", dummy=True)
units = unit_column("dt_comparator_unit"), unit_column("dt_comparator_unit_exchanged", exchanged=True)
upper_row, columns, upper_gates = row("dt_comparator_top", dummy_cell)
lower_row, _, lower_gates = row("dt_comparator_bottom", dummy_cell, hop_high=True)
top.insert(pya.DCellInstArray(upper_row.cell_index(), pya.DTrans()))
top.insert(pya.DCellInstArray(lower_row.cell_index(), pya.DTrans(pya.DTrans.M0, 0, 0)))

# centre substrate tie, shared by both rows and reaching under the input resistors
box(top, "activ", -tie_half, -0.2, tie_half, 0.2)
box(top, "psd", -tie_half - 0.03, -0.23, tie_half + 0.03, 0.23)
tie_contacts(top, -tie_half, tie_half, 0)
box(top, "metal1", -trunk["vss"] - 0.2, -RAIL / 2, trunk["vss"] + 0.2, RAIL / 2)
for side in (-1, 1):
    via_stack(top, side * trunk["vss"], 0)

# Input resistors, mirror images. The port's Metal3 pad reaches down, away from the resistor body,
# to make up the minimum area. Without them the ports sit on the inpr and innr trunks.
for side, flip in ((-1, pya.DTrans.R0), (1, pya.DTrans.M90)):
    if not INPUT_RESISTORS:
        break
    x = side * trunk["inp"]
    top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(flip, x + side * head_x, y_resistor)))
    via1(top, x, y_input_head, vertical=False)
    box(top, "metal2", side * (trunk["inpr"] - 0.15), y_input_head - 0.1, x + side * 0.15, y_input_head + 0.1)
    via2(top, side * trunk["inpr"], y_input_head)
    via_stack(top, x, y_port, vertical=False)
    box(top, "metal3", x - 0.1, y_port - 0.6, x + 0.1, y_port + 0.15)
input_x = trunk["inp"] if INPUT_RESISTORS else trunk["inpr"]

# tail: drains to the tail bus, sources down to the bottom tie, gates to clkc
device = tail.place(top, -tail.active.width() / 2, y_tail)
for gate in device.gates:
    box(top, "poly", gate.left, gate.top - 0.01, gate.right, y_tail_top + 0.26)
    poly_contact(top, gate.center().x, y_tail_top + 0.26)
clock_bottom = y_tail_top + 0.285
box(top, "metal1", device.gate_x(0) - 0.13, y_tail_top + 0.18, device.gate_x(-1) + 0.13, y_tail_top + 0.39)
box(top, "via1", -0.095, clock_bottom - 0.095, 0.095, clock_bottom + 0.095)
box(top, "metal2", -trunk["clkc"] - 0.15, clock_bottom - 0.1, trunk["clkc"] + 0.15, clock_bottom + 0.1)
tail_bottom = y_tail + TAIL_W / TAIL_FINGERS / 2
box(top, "metal2", -trunk["tail"] - 0.15, tail_bottom - 0.1, trunk["tail"] + 0.15, tail_bottom + 0.1)
for index, strip in enumerate(device.strips):
    if index % 2:
        via1(top, strip.center().x, tail_bottom)
    else:
        box(top, "metal1", strip.left, y_tie_bottom, strip.right, strip.bottom)
tie_row(top, y_tie_bottom)

# precharge: dip | clkc | vdd | clkc | din, in the top row's well
device = precharge.place(top, -precharge.active.width() / 2, y_precharge)
clock_top = precharge_top + 0.285
for gate in device.gates:
    box(top, "poly", gate.left, gate.top - 0.01, gate.right, precharge_top + 0.26)
    poly_contact(top, gate.center().x, precharge_top + 0.26)
box(top, "metal1", device.gate_x(0) - 0.13, precharge_top + 0.18, device.gate_x(-1) + 0.13, precharge_top + 0.39)
box(top, "via1", -0.095, clock_top - 0.095, 0.095, clock_top + 0.095)
box(top, "metal2", -trunk["clkc"] - 0.15, clock_top - 0.1, trunk["clkc"] + 0.15, clock_top + 0.1)
middle_strip = device.strips[1]
box(top, "metal1", middle_strip.left, y_tie_n, middle_strip.right, middle_strip.bottom)
dip_top = y_precharge + PRECHARGE_W / 2
for side, strip in ((-1, device.strips[0]), (1, device.strips[-1])):
    via1(top, strip.center().x, dip_top)
    far = side * (trunk["dip"] + 0.15)
    box(top, "metal2", strip.center().x - side * 0.15, dip_top - 0.1, far, dip_top + 0.1)
box(top, "nwell", -1.5, well_top - 0.1, 1.5, precharge_top + 0.31)

# trunks on Metal3, mirrored left and right
spans = {"dip": (-tracks["switch_low"], dip_top), "inpr": (-tracks["gate_p_high"], tracks["gate_p_high"]),
         "tail": (tail_bottom, tracks["tail"]), "clkc": (clock_bottom, clock_top),
         "vdd": (-y_tie_n, y_tie_n), "vss": (y_tie_bottom, y_tie_row)}
for name, (low, high) in spans.items():
    for side in (-1, 1):
        box(top, "metal3", side * trunk[name] - 0.1, low - 0.15, side * trunk[name] + 0.1, high + 0.15)
for side in (-1, 1):
    via2(top, side * trunk["tail"], tail_bottom)
    via2(top, side * trunk["clkc"], clock_bottom)
    via2(top, side * trunk["clkc"], clock_top)
    via2(top, side * trunk["dip"], dip_top)

# port labels on Metal3
def label(name, x, y):
    box(top, "metal3_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer["metal3_pin"]).insert(pya.DText(name, pya.DTrans(x, y)))


for x, upper, lower in zip(columns, TOP_ROW, BOTTOM_ROW):
    label(f"a{upper}", x, edge - 0.15)
    label(f"a{lower}", x, -edge + 0.15)
label("dip", -trunk["dip"], dip_top)
label("din", trunk["dip"], dip_top)
label("inp", -input_x, y_port)
label("inn", input_x, y_port)
label("clkc", -trunk["clkc"], clock_top)
label("vdd", -trunk["vdd"], -4.0)
label("vss", -trunk["vss"], 0)

# unit gates, named for the benches' probes
for upper, lower, upper_point, lower_point in zip(TOP_ROW, BOTTOM_ROW, upper_gates, lower_gates):
    top.shapes(layer["metal2_text"]).insert(pya.DText(f"g{upper}", pya.DTrans(upper_point.x, upper_point.y)))
    top.shapes(layer["metal2_text"]).insert(pya.DText(f"g{lower}", pya.DTrans(lower_point.x, -lower_point.y)))

layout.write(output)
bbox = top.dbbox()
print(f"dt_comparator: {bbox.width():.2f} x {bbox.height():.2f} um, written to {output}")


def picture(path, gds):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(path, 760, 800)

    # name the generator in a PNG text chunk, after the header chunk
    data = open(path, "rb").read()
    text = b"Software\x00layout/dt_comparator.py with -rd png, drawn by klayout -zz through pya.LayoutView"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end = 8 + 25
    open(path, "wb").write(data[:end] + chunk + data[end:])


if globals().get("png"):
    picture(png, output)
    print(f"picture written to {png}")
