# gs_core layout: cross-quad pair, tail and replica, cascodes and linear loads, from the kit's PCells
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import pya  # noqa: F401
import sg13g2_pycell_lib  # noqa: F401

# device sizes and nets, as in the schematic
# The inner strips of a multi-finger device carry the net named in the last column, so the
# sensitive nodes (ncs, pcs, tail) see only the strips shared between two gates.
DEVICES = {
    # name: type, finger width (um), length (um), fingers, drain, gate, source, inner
    "M1": ("nmos", 5.0, 0.30, 16, "ncs_p", "inp", "tail", "drain"),
    "M2": ("nmos", 5.0, 0.30, 16, "ncs_n", "inn", "tail", "drain"),
    "M9": ("nmos", 5.0, 0.30, 16, "tail", "vtg", "vss", "drain"),
    "M1R": ("nmos", 5.0, 0.30, 4, "rep", "inp", "rtail", "drain"),
    "M2R": ("nmos", 5.0, 0.30, 4, "rep", "inn", "rtail", "drain"),
    "M9R": ("nmos", 5.0, 0.30, 4, "rtail", "vtg", "vss", "drain"),
    "M3": ("nmos", 5.0, 0.13, 16, "outn", "ncg_p", "ncs_p", "source"),
    "M4": ("nmos", 5.0, 0.13, 16, "outp", "ncg_n", "ncs_n", "source"),
    "M5": ("pmos", 5.0, 0.13, 16, "outn", "pcg_p", "pcs_p", "source"),
    "M6": ("pmos", 5.0, 0.13, 16, "outp", "pcg_n", "pcs_n", "source"),
    "M7": ("pmos", 6.0, 0.30, 8, "pcs_p", "vlg", "vdda", "drain"),
    "M8": ("pmos", 6.0, 0.30, 8, "pcs_n", "vlg", "vdda", "drain"),
}

PORTS = ["vdda", "vss", "inp", "inn", "outp", "outn", "ncs_p", "ncs_n", "ncg_p", "ncg_n",
         "pcs_p", "pcs_n", "pcg_p", "pcg_n", "vlg", "vtg", "rep"]

# cross-quad units have two fingers, with the drain strip between the gates
UNIT_FINGERS = 2

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
PSD = (14, 0)

# pitches (um)
# Supply and tail lines are 0.5 um wide, the others 0.3 um, and every Metal2 and Metal3 line keeps
# 0.25 um or more to the next, above the 0.24 um that a line wider than 0.39 um needs beside it.
TRACK_WIDTH = 0.5
SIGNAL_WIDTH = 0.3
WIDE_NETS = {"vss", "vdda", "tail"}
TRACK_PITCH = 0.8
TRUNK_PITCH = 1.0
SLOT_GAP = 0.6
TIE_GAP = 1.0
WELL_MARGIN = 1.0
VIA = 0.19
GRID = 0.005

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("gs_core")


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / GRID) * GRID


def rect(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def line_width(net):
    return TRACK_WIDTH if net in WIDE_NETS else SIGNAL_WIDTH


def via1(x, y):
    x, y = snap(x), snap(y)
    rect(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    x, y = snap(x), snap(y)
    rect(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pcell(kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        sys.exit(f"error: the kit's PCell {kind} did not load")
    return cell


def shapes_x(cell, spec):
    """Distinct boxes of one layer in a PCell, left to right."""
    boxes = {}
    for found in cell.begin_shapes_rec(layout.layer(*spec)):
        box = found.shape().dbbox().transformed(found.dtrans())
        boxes[(box.left, box.right)] = box
    return [boxes[key] for key in sorted(boxes)]


# tracks and vias, gathered as rows are drawn and joined to the trunks at the end
tracks = []  # (net, y, x_right)
strip_vias = []  # (net, x, y) on a Metal1 strip or gate stub


class Slot:
    """One PCell instance: a device's fingers, or a dummy."""

    def __init__(self, device, fingers, dummy_of=None):
        self.device = device
        self.dummy = dummy_of is not None
        kind, finger_width, length = DEVICES[dummy_of or device][:3]
        self.kind = kind
        self.cell = pcell(kind, {"w": f"{finger_width * fingers:.3f}u", "l": f"{length:.3f}u",
                                 "ng": str(fingers)})
        self.width = shapes_x(self.cell, ACTIV)[-1].right
        self.height = finger_width

    def nets(self):
        """Gate net, net of the even strips (the outer ones) and of the odd strips."""
        if self.dummy:
            return "vss", "vss", "vss"
        _, _, _, _, drain, gate, source, inner = DEVICES[self.device]
        return (gate, drain, source) if inner == "source" else (gate, source, drain)

    def place(self, x, y, sd_tracks, gate_tracks):
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y)))
        gate, outer, inner = self.nets()

        # source and drain strips down to their tracks
        strips = [box for box in shapes_x(self.cell, METAL1) if box.height() > 1.0]
        for index, strip in enumerate(strips):
            net = inner if index % 2 else outer
            strip_vias.append((net, x + strip.center().x, sd_tracks[net]))

        # gate strap below the fingers: poly bar, contacts, Metal1 bar and a stub to the track
        fingers = shapes_x(self.cell, GATPOLY)
        left, right = x + fingers[0].left, x + fingers[-1].right
        centres = [x + finger.center().x for finger in fingers]
        rect(GATPOLY, min(left, centres[0] - 0.15), y - 0.56, max(right, centres[-1] + 0.15), y - 0.12)
        for centre in centres:
            rect(CONT, centre - 0.08, y - 0.42, centre + 0.08, y - 0.26)
        rect(METAL1, centres[0] - 0.13, y - 0.47, centres[-1] + 0.13, y - 0.21)
        stub = centres[len(centres) // 2]
        track_y = gate_tracks[gate]
        rect(METAL1, stub - 0.13, track_y, stub + 0.13, y - 0.21)
        strip_vias.append((gate, stub, track_y))


def draw_row(slots, x, y, sd_nets, gate_nets):
    """Places slots left to right with the gate channel below y; returns the row's top."""
    x, y = snap(x), snap(y)
    height = max(slot.height for slot in slots)
    sd_tracks = {}
    span = height - 0.5
    for index, net in enumerate(sd_nets):
        sd_tracks[net] = snap(y + 0.25 + (span * (index + 0.5) / len(sd_nets)))
    gate_tracks = {net: y - 1.2 - TRACK_PITCH * index for index, net in enumerate(gate_nets)}

    start = x
    for slot in slots:
        slot.place(x, y, sd_tracks, gate_tracks)
        x += slot.width + SLOT_GAP
    right = x - SLOT_GAP

    # one pSD over the whole row, because the PCells' own pSD would leave notches between slots
    if slots[0].kind == "pmos":
        rect(PSD, start - 0.18, y - 0.3, right + 0.18, y + height + 0.3)

    for net, track_y in list(sd_tracks.items()) + list(gate_tracks.items()):
        tracks.append((net, track_y, right))
    return y + height + 0.18


def row_width(slots):
    return sum(slot.width for slot in slots) + SLOT_GAP * (len(slots) - 1)


def channel(gate_nets):
    return 1.2 + TRACK_PITCH * (len(gate_nets) - 1) + TRACK_WIDTH / 2


def draw_tie(kind, net, x, y, length):
    """A ptap1 or ntap1 strip with its Metal1 strapped to a Metal2 track; returns its top."""
    depth = 1.0 if kind == "ntap1" else 0.6
    cell = pcell(kind, {"w": f"{length:.3f}u", "l": f"{depth:.3f}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    middle = y + depth / 2
    count = int(length / 2.0)
    for index in range(count):
        strip_vias.append((net, x + 1.0 + 2.0 * index, middle))
    tracks.append((net, middle, x + length))
    return y + depth


# cross-quad: pair and replica in two rows, tail and its replica in one row below and one above
def units(device):
    fingers = DEVICES[device][3]
    if fingers % (2 * UNIT_FINGERS):
        sys.exit(f"error: {device} has {fingers} fingers, not a whole number of units in each row")
    return fingers // UNIT_FINGERS // 2


pair = units("M1")
replica = units("M1R")
if units("M2") != pair or units("M2R") != replica:
    sys.exit("error: the two halves of the pair or of the replica differ in size")

left = [("M1", "M2")[index % 2] for index in range(pair)]
centre = [("M1R", "M2R")[index % 2] for index in range(2 * replica)]
pair_row_a = left + centre + left[::-1]
swap = {"M1": "M2", "M2": "M1", "M1R": "M2R", "M2R": "M1R"}
pair_row_b = [swap[name] for name in pair_row_a]

tail = units("M9")
tail_row = ["M9"] * (tail // 2) + ["M9R"] * units("M9R") + ["M9"] * (tail - tail // 2)


def with_dummies(names, like):
    row = [Slot(name, UNIT_FINGERS) for name in names]
    return [Slot("dummy", UNIT_FINGERS, like)] + row + [Slot("dummy", UNIT_FINGERS, like)]


# cascodes and loads: each device in two halves, placed A B B A
def halves(first, second):
    slots = []
    for name in (first, second, second, first):
        fingers = DEVICES[name][3]
        if fingers % 2:
            sys.exit(f"error: {name} has an odd number of fingers")
        slots.append(Slot(name, fingers // 2))
    return slots


# floorplan, bottom to top
# Substrate ties below, between and above the NMOS rows keep every N+ area within the 20 um of
# LU.b, and the NWell of the PMOS rows has a well tie below, between and above them.
rows = [
    ("tie", "ptap1", "vss"),
    ("devices", with_dummies(tail_row, "M9"), ["vss", "tail", "rtail"], ["vtg", "vss"]),
    ("devices", with_dummies(pair_row_a, "M1"), ["ncs_p", "rep", "tail", "vss", "rtail", "ncs_n"],
     ["inp", "inn", "vss"]),
    ("devices", with_dummies(pair_row_b, "M1"), ["ncs_p", "rep", "tail", "vss", "rtail", "ncs_n"],
     ["inp", "inn", "vss"]),
    ("devices", with_dummies(tail_row, "M9"), ["vss", "tail", "rtail"], ["vtg", "vss"]),
    ("tie", "ptap1", "vss"),
    ("devices", halves("M3", "M4"), ["ncs_p", "outn", "outp", "ncs_n"], ["ncg_p", "ncg_n"]),
    ("tie", "ptap1", "vss"),
    ("well", None, None),
    ("tie", "ntap1", "vdda"),
    ("devices", halves("M5", "M6"), ["pcs_p", "outn", "outp", "pcs_n"], ["pcg_p", "pcg_n"]),
    ("tie", "ntap1", "vdda"),
    ("devices", halves("M7", "M8"), ["pcs_p", "vdda", "pcs_n"], ["vlg"]),
    ("tie", "ntap1", "vdda"),
]

# every row is centred on the widest, which sets the length of the ties
width = max(row_width(row[1]) for row in rows if row[0] == "devices") + 2.0
y = 0.0
well_bottom = None
for row in rows:
    if row[0] == "tie":
        _, kind, net = row
        y = draw_tie(kind, net, 0.0, y, width) + TIE_GAP
    elif row[0] == "well":
        well_bottom = y
        y += 2 * WELL_MARGIN
    else:
        _, slots, sd_nets, gate_nets = row
        y += channel(gate_nets)
        y = draw_row(slots, (width - row_width(slots)) / 2, y, sd_nets, gate_nets) + TIE_GAP
y -= TIE_GAP
rect(NWELL, -WELL_MARGIN / 2, well_bottom + WELL_MARGIN, width + WELL_MARGIN / 2, y + WELL_MARGIN)

# trunk column on the left: one vertical Metal3 line for each net, Metal2 tracks run to it
# The cascode source nodes and the tail take the trunks nearest the rows, for the least wire on them.
nets = ["ncs_p", "ncs_n", "pcs_p", "pcs_n", "tail", "rtail"]
for net, _, _ in tracks:
    if net not in nets:
        nets.append(net)
trunk_x = {net: -2.0 - TRUNK_PITCH * index for index, net in enumerate(nets)}

for net, x, track_y in strip_vias:
    via1(x, track_y)

for net, track_y, right in tracks:
    half = line_width(net) / 2
    ends = [x for name, x, level in strip_vias if name == net and abs(level - track_y) < GRID]
    right = max(ends) + 0.25 if ends else right
    rect(METAL2, trunk_x[net] - half, track_y - half, right, track_y + half)
    via2(trunk_x[net], track_y)

for net in nets:
    levels = [track_y for name, track_y, _ in tracks if name == net]
    x, half = trunk_x[net], line_width(net) / 2
    bottom, high = min(levels) - half, max(levels) + half
    if high - bottom < 2.0:
        high = bottom + 2.0
    rect(METAL3, x - half, bottom, x + half, high)
    if net in PORTS:
        rect(METAL3_PIN, x - half, bottom, x + half, high)
        top.shapes(layer(METAL3_TEXT)).insert(db.DText(net, db.DTrans(snap(x), snap((bottom + high) / 2))))

missing = [net for net in PORTS if net not in nets]
if missing:
    sys.exit(f"error: ports with no wire: {' '.join(missing)}")

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gs_core.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"wrote {output}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
