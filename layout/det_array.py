#======================================================================
# det_array.py    common-centroid layout of det_array
#======================================================================

import os
import sys

import klayout.db as db

#----------------------------------------------------------------------
# Sizes and placement
#----------------------------------------------------------------------
# Each array block repeats its top-row pattern in the bottom row with
# A and C exchanged, so A (main) and C (full-scale) mirror each other
# about the horizontal axis. The pattern sets the unit count, which must
# divide ng: a unit keeps the schematic's finger width, because the
# kit's MOS models change with it (3 um PMOS fingers moved out by 5 mV).

BLOCKS = [
    # name    device   w       l       ng   pattern
    ("rb",    "rppd",  1.0,    27.0,   1,   "ABC"),
    ("mn",    "nmos",  40.0,   1.0,    8,   "ABCCBA"),
    ("rs",    "rppd",  6.0,    231.0,   1,   "ABCCBA"),
    ("rf",    "rppd",  1.0,    38.0,   1,   "ABCCBA"),
    ("rl",    "rppd",  4.0,    108.8,   1,   "ABCCBA"),
    ("mp",    "pmos",  12.0,   2.0,    2,   "ABC"),
]

CAPS = {
    # name    w      l      top plate  bottom plate
    "cc":    (20.0,  20.0,  "rf",      "gate"),
    "cs":    (40.0,  40.0,  "src",     "vss"),
    "cd":    (8.0,   8.0,   "drain",   "vss"),
    "cf":    (18.0,  18.0,  "out",     "vss"),
    "cg":    (36.0,  36.0,  "vg",      "vss"),
    "cp":    (8.0,   8.0,   "vp",      "vss"),
}

# cap slots from left to right: (above the array, below the array)
CAP_SLOTS = [
    ("cc.A", "cc.C"), ("cs.A", "cs.C"), ("cd.A", "cd.C"), ("cf.A", "cf.C"),
    ("cg",   "cs.B"), ("cp",   "cf.B"), ("cc.B", "cd.B"),
]

PORTS = {
    "rf.A": "rf_main", "rf.C": "rf_full", "vg": "vg", "vp": "vp",
    "out.A": "out", "out.B": "out_zero", "out.C": "out_full",
    "vdd": "vdd", "vss": "vss",
}

TAP_L       = 2.0      # substrate and well tap length
UNIT_GAP    = 1.6      # free space between units, leaves room for M4 drops
BLOCK_GAP   = 3.0
MID_GAP     = 2.0      # between the two rows
TRACK_PITCH = 0.7
TRACK_W     = 0.3
CAP_GAP     = 4.0
CLEAR       = 0.75     # least distance of a drop or link from a M3 stub

GDS_PATH = "build/layout/det_array.gds"
PNG_PATH = "doc/det_array_layout.png"

#----------------------------------------------------------------------
# Kit
#----------------------------------------------------------------------

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("det_array")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, low, high, bare=()):
    # stack from metal index low to high, 0.4 um pads keep the area rule
    for level in range(low, high):
        if VIAS[level] == "TopVia1":
            square(cell, "TopVia1", x, y, 0.42)
            square(cell, "Metal5", x, y, 0.62)
            square(cell, "TopMetal1", x, y, 1.64)
            continue
        square(cell, VIAS[level], x, y, 0.19)
        for metal in METALS[level:level + 2]:
            if metal not in bare:
                square(cell, metal, x, y, 0.4)


def track_via(cell, x, y, low, high):
    # the track itself encloses the cut, and pads there would leave notches
    via(cell, x, y, low, high, bare=("Metal2",))


def vline(cell, name, x, y0, y1, width):
    box(cell, name, x - width / 2, y0, x + width / 2, y1)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def um(value):
    return "%.3fu" % value


def shapes_of(cell, name):
    return [shape.bbox().to_dtype(layout.dbu) for shape in
            cell.shapes(layer[name]).each() if not shape.is_text()]

#----------------------------------------------------------------------
# Units
#----------------------------------------------------------------------
# Every unit is a wrapper cell with its pins on the upper edge, as
# (x, metal, terminal). Near terminals leave on Metal1, far ones on
# Metal3 over the device.


class Unit:
    def __init__(self, cell, width, height, pins):
        self.cell, self.width, self.height, self.pins = cell, width, height, pins


def mos_unit(name, device, w, l, ng):
    fingers = max(1, ng)
    finger_w = round(w / fingers / 0.01) * 0.01
    device_cell = pcell(device, w=um(finger_w * fingers), l=um(l), ng=fingers)
    wrapper = layout.create_cell(name)
    wrapper.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans()))
    stripes = sorted(b.center().x for b in shapes_of(device_cell, "Metal1") if b.height() > finger_w - 0.01)
    stripes = sorted(set(round(x, 3) for x in stripes))
    gates = sorted((b.left, b.right) for b in shapes_of(device_cell, "GatPoly"))
    gates = sorted(set((round(a, 3), round(b, 3)) for a, b in gates))
    height = finger_w + 0.9

    # gate strap above the fingers
    bar_y = finger_w + 0.18
    box(wrapper, "GatPoly", gates[0][0], bar_y, gates[-1][1], bar_y + 0.36)
    contacts = []
    for left, right in gates:
        x = left + 0.1
        while x + 0.16 <= right - 0.1 + 1e-6:
            contacts.append(x)
            x += 0.36
    for x in contacts:
        box(wrapper, "Cont", x, bar_y + 0.1, x + 0.16, bar_y + 0.26)
    box(wrapper, "Metal1", contacts[0] - 0.05, bar_y + 0.05, contacts[-1] + 0.21, bar_y + 0.31)
    gate_x = (gates[0][0] + gates[0][1]) / 2
    vline(wrapper, "Metal1", gate_x, bar_y + 0.05, height, 0.2)
    pins = [(gate_x, "Metal1", "g")]

    # source and drain stripes up to Metal3
    for index, x in enumerate(stripes):
        y = finger_w - 0.225
        box(wrapper, "Metal1", x - 0.145, finger_w - 0.45, x + 0.145, finger_w)
        via(wrapper, x, y, 0, 2)
        vline(wrapper, "Metal3", x, y, height, 0.2)
        pins.append((x, "Metal3", "s" if index % 2 == 0 else "d"))
    return Unit(wrapper, device_cell.dbbox().right, height, pins)


def res_unit(name, w, l):
    device_cell = pcell("rppd", w=um(w), l=um(l))
    wrapper = layout.create_cell(name)
    wrapper.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(0.2, 0.61)))
    height = l + 1.52
    near = 0.2 + max(0.25, 0.3 * w)
    far = 0.2 + w - max(0.28, 0.3 * w)
    vline(wrapper, "Metal1", near, l + 0.8, height, 0.2)
    via(wrapper, far, 0.33, 0, 2)
    vline(wrapper, "Metal3", far, 0.33, height, 0.2)
    return Unit(wrapper, w + 0.4, height, [(near, "Metal1", "n"), (far, "Metal3", "f")])


def tap_unit(name, device):
    device_cell = pcell(device, w=um(1.0), l=um(TAP_L))
    wrapper = layout.create_cell(name)
    margin = 0.24 if device == "ntap1" else 0.03
    wrapper.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(margin, margin)))
    height = TAP_L + 2 * margin + 0.3
    vline(wrapper, "Metal1", margin + 0.5, margin + TAP_L - 0.1, height, 0.3)
    return Unit(wrapper, 1.0 + 2 * margin, height, [(margin + 0.5, "Metal1", "t")])

#----------------------------------------------------------------------
# Array placement
#----------------------------------------------------------------------

DETECTORS = "ABC"


def mirror_name(net):
    if net.endswith(".A"):
        return net[:-2] + ".C"
    if net.endswith(".C"):
        return net[:-2] + ".A"
    return net


def bottom_pattern(pattern):
    return "".join({"A": "C", "C": "A"}.get(letter, letter) for letter in pattern)


units = {}
for name, device, w, l, ng, pattern in BLOCKS:
    per_detector = pattern.count("A") + pattern.count("C")
    assert per_detector == 2 * pattern.count("B"), name
    if device == "rppd":
        units[name] = res_unit(name + "_unit", w, round(l / per_detector, 3))
    else:
        assert ng % per_detector == 0, "%s: %d units do not divide ng = %d" % (name, per_detector, ng)
        units[name] = mos_unit(name + "_unit", device, w / per_detector, l, ng // per_detector)
units["ptap"] = tap_unit("ptap_unit", "ptap1")
units["ntap"] = tap_unit("ntap_unit", "ntap1")

row_height = max(unit.height for unit in units.values())
edge = MID_GAP / 2 + row_height          # outer edge of both rows

pins = {1: [], -1: []}                   # per side: x, y, metal, net, block, column, terminal, unit
m3_stubs = []
x = 0.0

for name, device, w, l, ng, pattern in BLOCKS:
    unit = units[name]
    tap = {"nmos": "ptap", "pmos": "ntap"}.get(device)
    rail = "vdd" if device == "pmos" else "vss"
    start = x
    columns = ([tap] if tap else []) + ["dummy"] + list(pattern) + ["dummy"] + ([tap] if tap else [])
    positions = []
    for column in columns:
        width = units[column].width if column in ("ptap", "ntap") else unit.width
        positions.append((x, column))
        x += width + UNIT_GAP
    x += BLOCK_GAP - UNIT_GAP

    for side in (1, -1):
        row = pattern if side == 1 else bottom_pattern(pattern)
        letters = iter(row)
        for left, column in positions:
            if column in ("ptap", "ntap"):
                current = units[column]
            else:
                current = unit
                column = column if column == "dummy" else next(letters)
            trans = db.DTrans(left, edge - current.height) if side == 1 else \
                db.DTrans(db.DTrans.M0, left, -edge + current.height)
            top.insert(db.DCellInstArray(current.cell.cell_index(), trans))
            unit_id = (name, side, left)
            for px, metal, terminal in current.pins:
                entry = [left + px, side * edge, metal, rail, name, column, terminal, unit_id]
                pins[side].append(entry)
                if metal == "Metal3":
                    m3_stubs.append(left + px)

    if device == "pmos":
        box(top, "NWell", start - 0.6, -edge - 0.6, x - BLOCK_GAP + 0.6, edge + 0.6)

#----------------------------------------------------------------------
# Nets of the units
#----------------------------------------------------------------------

CHAIN_ENDS = {"rb": ("gate", "vg"), "rs": ("src", "vss"), "rl": ("drain", "load"), "rf": ("drain", "out")}
MOS_NETS = {"mn": {"g": "gate", "d": "drain", "s": "src"}, "mp": {"g": "vp", "d": "load", "s": "vdd"}}


def detector_net(kind, letter):
    return kind if kind in ("vg", "vp", "vss", "vdd") else "%s.%s" % (kind, letter)


for side in (1, -1):
    for entry in pins[side]:
        x0, y0, metal, rail, name, column, terminal, _ = entry
        if column in ("dummy", "ptap", "ntap"):
            continue
        if name in MOS_NETS:
            entry[3] = detector_net(MOS_NETS[name][terminal], column)

# resistor chains, in series through both rows
for name, (first, last) in CHAIN_ENDS.items():
    for letter in DETECTORS:
        order = (1, -1) if letter in "AB" else (-1, 1)
        chain = []
        for side in order:
            for entry in pins[side]:
                if entry[4] == name and entry[5] == letter and entry[6] == "n":
                    far = next(e for e in pins[side] if e[7] == entry[7] and e[6] == "f")
                    chain.append((entry, far))
        nodes = [detector_net(first, letter)]
        nodes += ["%s%d.%s" % (name, index, letter) for index in range(1, len(chain))]
        nodes += [detector_net(last, letter)]
        for index, (near, far) in enumerate(chain):
            near[3] = nodes[index]
            far[3] = nodes[index + 1]

#----------------------------------------------------------------------
# Capacitors
#----------------------------------------------------------------------

strip_width = x - BLOCK_GAP
slot_widths = [max(CAPS[name.split(".")[0]][0] for name in pair) + 1.2 for pair in CAP_SLOTS]
cap_row = sum(slot_widths) + CAP_GAP * (len(CAP_SLOTS) - 1)
cap_x = (strip_width - cap_row) / 2
cap_plates = []                      # name, side, left, w, l, top net, bottom net

for pair, slot in zip(CAP_SLOTS, slot_widths):
    for side, name in zip((1, -1), pair):
        kind, _, letter = name.partition(".")
        w, l, top_kind, bottom_kind = CAPS[kind]
        left = cap_x + (slot - w - 1.2) / 2 + 0.6
        cap_plates.append([name, side, left, w, l,
                           detector_net(top_kind, letter) if letter else top_kind,
                           detector_net(bottom_kind, letter) if letter else bottom_kind])
    cap_x += slot + CAP_GAP

# rf of the zero replica is tied to ground
for plate in cap_plates:
    if plate[5] == "rf.B":
        plate[5] = "vss"

#----------------------------------------------------------------------
# Free columns for Metal4
#----------------------------------------------------------------------

m4_used = []


def free_x(preferred, low, high, away=None):
    candidates = sorted((round(low + step * 0.05, 3) for step in range(int((high - low) / 0.05) + 1)),
                        key=lambda c: abs(c - preferred))
    for candidate in candidates:
        if all(abs(candidate - s) > CLEAR - 1e-6 for s in m3_stubs) and \
                all(abs(candidate - s) > 0.9 - 1e-6 for s in m4_used) and \
                (away is None or abs(candidate - away) > 1.6 - 1e-6):
            m4_used.append(candidate)
            return candidate
    raise RuntimeError("no free column near %.2f" % preferred)

#----------------------------------------------------------------------
# Cap tabs
#----------------------------------------------------------------------
# A cap's plates reach Metal4 through tabs on the edge facing the array,
# and each tab drops straight to its track. Mirrored caps share columns.

tab_columns = {}

for name, side, left, w, l, top_net, bottom_net in cap_plates:
    key = (round(left, 3), w)
    if key not in tab_columns:
        bottom_column = free_x(left + 0.3 * w, left + 1.0, left + w - 1.0)
        top_column = free_x(left + 0.7 * w, left + 1.4, left + w - 1.4, away=bottom_column)
        tab_columns[key] = (bottom_column, top_column)
    tab_columns[(name, side)] = tab_columns[key]

#----------------------------------------------------------------------
# Channels
#----------------------------------------------------------------------

KIND_ORDER = ["gate", "drain", "src", "load", "out", "rb1", "rs1", "rs2", "rs3",
              "rl1", "rl2", "rl3", "rf1", "rf2", "rf3", "vg", "vp", "vss", "vdd"]


def net_key(net, side):
    kind, _, letter = net.partition(".")
    rank = {"A": 0, "C": 1, "B": 2, "": 2}[letter] if side == 1 else {"C": 0, "A": 1, "B": 2, "": 2}[letter]
    group = 0 if letter in ("A", "C") else 1
    kind_rank = KIND_ORDER.index(kind) if kind in KIND_ORDER else len(KIND_ORDER)
    return (group, kind_rank, rank, net)


def cap_nets(side):
    nets = []
    for name, plate_side, left, w, l, top_net, bottom_net in cap_plates:
        if plate_side == side:
            columns = tab_columns[(name, side)]
            if top_net not in ("rf.A", "rf.C"):
                nets.append((columns[1], top_net, name, "top"))
            nets.append((columns[0], bottom_net, name, "bottom"))
    return nets


side_nets = {}
for side in (1, -1):
    spans = {}
    for entry in pins[side]:
        spans.setdefault(entry[3], []).append(entry[0])
    for column, net, _, _ in cap_nets(side):
        spans.setdefault(net, []).append(column)
    side_nets[side] = spans

# nets on both sides get one link each
links = {}
both = sorted(set(side_nets[1]) & set(side_nets[-1]), key=lambda n: net_key(n, 1))
for net in both:
    xs = side_nets[1][net] + side_nets[-1][net]
    links[net] = free_x((min(xs) + max(xs)) / 2, 0.0, strip_width)
    side_nets[1][net].append(links[net])
    side_nets[-1][net].append(links[net])

tracks = {}
channel_top = {}
for side in (1, -1):
    occupied = []
    for net in sorted(side_nets[side], key=lambda n: net_key(n, side)):
        low, high = min(side_nets[side][net]) - 0.4, max(side_nets[side][net]) + 0.4
        index = 0
        while any(i == index and not (high + 1.0 < a or low - 1.0 > b) for i, a, b in occupied):
            index += 1
        occupied.append((index, low, high))
        y = side * (edge + 1.0 + index * TRACK_PITCH)
        tracks[(side, net)] = y
        box(top, "Metal2", low, y - TRACK_W / 2, high, y + TRACK_W / 2)
    channel_top[side] = edge + 1.0 + max(i for i, _, _ in occupied) * TRACK_PITCH

#----------------------------------------------------------------------
# Stubs, drops and links
#----------------------------------------------------------------------

for side in (1, -1):
    for x0, y0, metal, net, *_ in pins[side]:
        y = tracks[(side, net)]
        vline(top, metal, x0, min(y0, y), max(y0, y), 0.2)
        if metal == "Metal1":
            track_via(top, x0, y, 0, 1)
        else:
            track_via(top, x0, y, 1, 2)

for net, column in links.items():
    y_top, y_bottom = tracks[(1, net)], tracks[(-1, net)]
    vline(top, "Metal4", column, y_bottom, y_top, 0.3)
    track_via(top, column, y_top, 1, 3)
    track_via(top, column, y_bottom, 1, 3)

cap_base = max(channel_top.values()) + CAP_GAP
labels = []
for name, side, left, w, l, top_net, bottom_net in cap_plates:
    plate = pcell("cmim", w=um(w), l=um(l))
    y_low = cap_base + 0.6 if side == 1 else -cap_base - 0.6 - l
    top.insert(db.DCellInstArray(plate.cell_index(), db.DTrans(left, y_low)))
    inner = y_low - 0.6 if side == 1 else y_low + l + 0.6     # Metal5 edge toward the array
    bottom_column, top_column = tab_columns[(name, side)]

    # bottom plate tab
    y_tab = inner - side * 1.0
    box(top, "Metal5", bottom_column - 0.4, inner, bottom_column + 0.4, y_tab - side * 0.4)
    via(top, bottom_column, y_tab, 3, 4)
    y_track = tracks[(side, bottom_net)]
    vline(top, "Metal4", bottom_column, min(y_tab, y_track), max(y_tab, y_track), 0.3)
    track_via(top, bottom_column, y_track, 1, 3)

    # top plate strap past the Metal5 edge
    plate_edge = y_low + 0.55 if side == 1 else y_low + l - 0.55
    y_tab = inner - side * 2.2
    if top_net not in ("rf.A", "rf.C"):
        box(top, "TopMetal1", top_column - 0.82, plate_edge + side * 1.0, top_column + 0.82, y_tab - side * 0.82)
        via(top, top_column, y_tab, 3, 5)
        y_track = tracks[(side, top_net)]
        vline(top, "Metal4", top_column, min(y_tab, y_track), max(y_tab, y_track), 0.3)
        track_via(top, top_column, y_track, 1, 3)
    if top_net in PORTS:
        labels.append(("TopMetal1", PORTS[top_net], left + w / 2, y_low + l / 2))

for net in ("vdd", "vss"):
    side = 1 if (1, net) in tracks else -1
    low = min(side_nets[side][net]) - 0.4
    labels.append(("Metal2", PORTS[net], low + 0.2, tracks[(side, net)]))

#----------------------------------------------------------------------
# Labels and output
#----------------------------------------------------------------------

for metal, text, lx, ly in labels:
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(lx, ly)))
    top.shapes(layout.layer(number, 2)).insert(db.DBox(lx - 0.1, ly - 0.1, lx + 0.1, ly + 0.1))

os.makedirs(os.path.dirname(GDS_PATH), exist_ok=True)
layout.write(GDS_PATH)
bbox = top.dbbox()
print("det_array: %.1f um x %.1f um = %.0f um2" % (bbox.width(), bbox.height(), bbox.width() * bbox.height()))

#----------------------------------------------------------------------
# Picture
#----------------------------------------------------------------------

import klayout.lay as lay  # noqa: E402

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(GDS_PATH)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG_PATH), exist_ok=True)
view.save_image_with_options(PNG_PATH, 1200, 920, 0, 0, 0, db.DBox(), False)
