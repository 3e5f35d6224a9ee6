# Filter core layout

import os

import klayout.db as db

PDK = os.environ["PDK_ROOT"]
CELL_LIBRARY = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUTPUT = "build/gds/core.gds"

# cccdta1 devices: kind, nets as in the schematic (d g s [b], c b e, or r1 r2), w and l in um
X1_DEVICES = {
    "Qpa": ("npn", "cp vbp p"), "Qpb": ("npn", "cp vbp p"), "Qpc": ("npn", "cp vbp p"), "Qpd": ("npn", "cp vbp p"),
    "Qpe": ("npn", "cp vbp p"), "Qpf": ("npn", "cp vbp p"), "Qpg": ("npn", "cp vbp p"), "Qph": ("npn", "cp vbp p"),
    "Qna": ("npn", "cn vbp n"), "Qnb": ("npn", "cn vbp n"), "Qnc": ("npn", "cn vbp n"), "Qnd": ("npn", "cn vbp n"),
    "Qne": ("npn", "cn vbp n"), "Qnf": ("npn", "cn vbp n"), "Qng": ("npn", "cn vbp n"), "Qnh": ("npn", "cn vbp n"),
    "Msr": ("nmos", "is is vss", 2, 4),
    "Msp": ("nmos", "p is vss", 8, 4),
    "Msn": ("nmos", "n is vss", 8, 4),
    "Mkp": ("nmos", "gp vcc cp", 16, 1),
    "Mkn": ("nmos", "gn vcc cn", 16, 1),
    "Pp1": ("pmos", "sp gp vdd", 16, 2),
    "Pp2": ("pmos", "gp vcp sp", 16, 2),
    "Pn1": ("pmos", "sn gn vdd", 16, 2),
    "Pn2": ("pmos", "gn vcp sn", 16, 2),
    "Pz1": ("pmos", "szp gn vdd", 16, 2),
    "Pz2": ("pmos", "z vcp szp", 16, 2),
    "Pt1": ("pmos", "stp gp vdd", 16, 2),
    "Pt2": ("pmos", "dt vcp stp", 16, 2),
    "Nt1": ("nmos", "stn dt vss", 8, 2),
    "Nt2": ("nmos", "dt vcn stn", 8, 2),
    "Nz1": ("nmos", "szn dt vss", 8, 2),
    "Nz2": ("nmos", "z vcn szn", 8, 2),
    "Qaa": ("npn", "ca z ib"), "Qab": ("npn", "ca z ib"),
    "Qba": ("npn", "cb ref ib"), "Qbb": ("npn", "cb ref ib"),
    "Mka": ("nmos", "ga vcc ca", 24, 1),
    "Mkb": ("nmos", "gb vcc cb", 24, 1),
    "Pa": ("pmos", "ga ga vdd", 3, 2),
    "Pb": ("pmos", "gb gb vdd", 3, 2),
    "Pdb": ("pmos", "od gb vdd", 1.6, 2),
    "Pda": ("pmos", "dd ga vdd", 1.6, 2),
    "Ndd1": ("nmos", "sdd dd vss", 6, 1),
    "Ndd2": ("nmos", "dd vcn sdd", 6, 1),
    "Ndo1": ("nmos", "sdo dd vss", 6, 1),
    "Ndo2": ("nmos", "od vcn sdo", 6, 1),
    "Pfa": ("pmos", "fp ga vdd", 1.2, 2),
    "Pfb": ("pmos", "fn gb vdd", 1.2, 2),
    "Poa": ("pmos", "op ga vdd", 3, 2),
    "Pob": ("pmos", "do gb vdd", 3, 2),
    "Nod": ("nmos", "do do sod", 12, 1),
    "Rod": ("rppd", "sod vss", 0.5, 36),
    "Noo": ("nmos", "op do soo", 12, 1),
    "Roo": ("rppd", "soo vss", 0.5, 36),
}

# cccdta2 devices
X2_DEVICES = {
    "Qpa": ("npn", "cp vbp p"), "Qpb": ("npn", "cp vbp p"), "Qpc": ("npn", "cp vbp p"),
    "Qna": ("npn", "cn vbp n"), "Qnb": ("npn", "cn vbp n"), "Qnc": ("npn", "cn vbp n"),
    "Msr": ("nmos", "is is vss", 2, 4),
    "Msp": ("nmos", "p is vss", 6, 4),
    "Msn": ("nmos", "n is vss", 6, 4),
    "Mcp": ("pmos", "vss vbp p p", 1, 0.5),
    "Mcn": ("pmos", "vss vbp n n", 1, 0.5),
    "Mzc": ("nmos", "vdd vcn z", 1, 1),
    "Mkp": ("nmos", "gp vcc cp", 6, 1),
    "Mkn": ("nmos", "gn vcc cn", 6, 1),
    "Pp1": ("pmos", "sp gp vdd", 6, 2),
    "Pp2": ("pmos", "gp vcp sp", 6, 2),
    "Pn1": ("pmos", "sn gn vdd", 6, 2),
    "Pn2": ("pmos", "gn vcp sn", 6, 2),
    "Pz1": ("pmos", "szp gn vdd", 6, 2),
    "Pz2": ("pmos", "z vcp szp", 6, 2),
    "Pt1": ("pmos", "stp gp vdd", 6, 2),
    "Pt2": ("pmos", "dt vcp stp", 6, 2),
    "Nt1": ("nmos", "stn dt vss", 3, 2),
    "Nt2": ("nmos", "dt vcn stn", 3, 2),
    "Nz1": ("nmos", "szn dt vss", 3, 2),
    "Nz2": ("nmos", "z vcn szn", 3, 2),
    "Qaa": ("npn", "ca z ib"), "Qab": ("npn", "ca z ib"),
    "Qba": ("npn", "cb ref ib"), "Qbb": ("npn", "cb ref ib"),
    "Mka": ("nmos", "ga vcc ca", 6, 1),
    "Mkb": ("nmos", "gb vcc cb", 6, 1),
    "Pa1": ("pmos", "sa ga vdd", 3, 1),
    "Pa2": ("pmos", "ga vcp sa", 3, 1),
    "Pb1": ("pmos", "sb gb vdd", 3, 1),
    "Pb2": ("pmos", "gb vcp sb", 3, 1),
    "Plb1": ("pmos", "slb gb vdd", 3.75, 1),
    "Plb2": ("pmos", "ol vcp slb", 3.75, 1),
    "Pla1": ("pmos", "sla ga vdd", 3.75, 1),
    "Pla2": ("pmos", "dl vcp sla", 3.75, 1),
    "Nld1": ("nmos", "sld dl vss", 1.875, 1),
    "Nld2": ("nmos", "dl vcn sld", 1.875, 1),
    "Nlo1": ("nmos", "slo dl vss", 1.875, 1),
    "Nlo2": ("nmos", "ol vcn slo", 1.875, 1),
}

# instance ports onto core nets
X1_PORTS = dict(zip("vdd vss p n z ref od fp fn op ib is vbp vcc vcp vcn".split(),
                    "vdd vss inp inn z1 vref z1 isp isn iout ib13 is1 vbp vcc vcp vcn".split()))
X2_PORTS = dict(zip("vdd vss p n z ref ol ib is vbp vcc vcp vcn".split(),
                    "vdd vss isp isn z2 vref z1 ib23 is2 vbp vcc vcp vcn".split()))

# Rows, left to right. "tap" is a substrate or well tie column, "dummy Name" a shorted copy of Name,
# a list of lists an npn group (rows top to bottom), and "island Name" a PMOS in a well of its own.
X1_LOWER = [
    "tap", "dummy Nt1", "Nz1", "Nt1", "Nt2", "Nz2", "dummy Nt1", "tap",
    "dummy Msr", "Msp", "Msr", "Msn", "dummy Msr", "tap", "Mkp", "Mkn", "tap",
    [["Qpa", "Qna", "Qpb", "Qnb", "Qpc", "Qnc", "Qpd", "Qnd"],
     ["Qne", "Qpe", "Qnf", "Qpf", "Qng", "Qpg", "Qnh", "Qph"]],
    "tap", "dummy Nod", "Nod", "Noo", "dummy Nod", "tap", "Rod", "tap", "Roo", "tap",
    "dummy Ndd1", "Ndd1", "Ndo1", "Ndo2", "Ndd2", "dummy Ndd1", "tap",
    "Mka", "Mkb", "tap",
    [["Qaa", "Qba"], ["Qbb", "Qab"]],
]
X2_LOWER = [
    [["Qba", "Qaa"], ["Qab", "Qbb"]],
    "tap", "Mkb", "Mka", "Mzc", "tap",
    "dummy Nld1", "Nld1", "Nlo1", "Nlo2", "Nld2", "dummy Nld1", "tap",
    [["Qpa", "Qna", "Qnb", None, "Qpb", "Qpc", "Qnc"]],
    "tap", "Mkp", "Mkn", "tap", "dummy Msr", "Msp", "Msr", "Msn", "dummy Msr", "tap",
    "dummy Nt1", "Nz1", "Nt1", "Nt2", "Nz2", "dummy Nt1", "tap",
]

# Upper rows: "apart" sends the rest of the row to the block's far end, over the devices it feeds.
X1_UPPER = [
    "tap", "dummy Pp1", "Pz1", "Pn1", "Pp1", "Pt1", "dummy Pp1", "tap",
    "dummy Pp1", "Pz2", "Pn2", "Pp2", "Pt2", "dummy Pp1", "tap",
    "apart",
    "tap", "dummy Pa", "Pob", "Pfb", "Pdb", "Pb", "Pa", "Pda", "Pfa", "Poa", "dummy Pa", "tap",
]
X2_UPPER = [
    "tap", "dummy Pa1", "Plb1", "Pb1", "Pa1", "Pla1", "dummy Pa1", "tap",
    "dummy Pa2", "Plb2", "Pb2", "Pa2", "Pla2", "dummy Pa2", "tap",
    "apart",
    "tap", "dummy Pp1", "Pz1", "Pn1", "Pp1", "Pt1", "dummy Pp1", "tap",
    "dummy Pp1", "Pz2", "Pn2", "Pp2", "Pt2", "dummy Pp1", "tap",
    "island Mcp", "island Mcn",
]

# C1 and C2 units, rows top to bottom, 1 for z1 and 2 for z2
CAPACITORS = [
    "11211211",
    "12111121",
    "21122112",
    "21122112",
    "12111121",
    "11211211",
]

# channel of horizontal buses, bottom up; local nets of the two blocks share tracks
# The z nodes and the ports sit between quiet lines.
GLOBAL_TRACKS = ["vss", "z1", "vcn", "inp", "vcc", "inn", "vbp", "isp", "vref", "isn", "ib13", "ib23",
                 "is1", "is2", "iout", "vcp", "z2", "vdd"]
X1_TRACKS = ["cp", "cn", "ca", "cb", "gp", "gn", "ga", "gb", "stn", "szn", "dt", "sdd", "sdo", "dd", "do",
             "sod", "soo", "sp", "sn", "szp", "stp"]
X2_TRACKS = ["cp", "cn", "ca", "cb", "gp", "gn", "ga", "gb", "stn", "szn", "dt", "sld", "slo", "dl", "sa",
             "sb", "slb", "sla", "sp", "sn", "szp", "stp"]
PROBED = ["z2", "x1/cp", "x1/cn", "x1/ca", "x1/cb", "x2/cp", "x2/cn", "x2/ca", "x2/cb"]
PORTS = "vdd vss inp inn z1 iout ib13 ib23 isp isn is1 is2 vbp vref vcc vcp vcn".split()

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "tgo": (44, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0), "metal3_label": (30, 25),
}

GAP = 1.0           # between devices in a row
NPN_PITCH = (5.8, 6.21)  # abutting npn13G2 cells share their substrate rings
TAP_WIDTH = 1.0
LOWER_HEIGHT = 37.5  # tallest part of the lower row, the 36 um rppd
UPPER_HEIGHT = 16.0
BUS_WIDTH, BUS_SPACE, POWER_WIDTH = 0.3, 0.5, 1.2
UNIT, ROW_PITCH, COLUMN_PITCH = 28.0, 30.0, 36.5

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    x, y = snap(x), snap(y)
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def um(value):
    return f"{value:g}u"


# one variant of each PCell, made when first placed
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
        if pcells[key] is None:
            raise SystemExit(f"the PCell {name} is not in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")
    return pcells[key]


# npn13G2 from the kit's cell library
library = db.Layout()
library.read(CELL_LIBRARY)
npn = layout.create_cell("npn13G2")
npn.copy_tree(library.cell("npn13G2"))


# Terminals: (net, x, y, side). A lower one goes up on Metal2 from Metal1 (or from Metal2, lower2),
# an upper one down on Metal4.
pins = []


def net_of(block, net):
    ports = {"x1": X1_PORTS, "x2": X2_PORTS}[block]
    return ports.get(net) or f"{block}/{net}"


# MOS in the lower row, active hanging from y=0
def lower_mos(block, nets, w, l, x):
    cell = pcell("nmosHV", w=um(w), l=um(l), ng="1")
    place(cell, x, -w)
    drain, gate, source = (net_of(block, net) for net in nets[:3])
    add_mos_pins(drain, gate, source, l, x, 0.0, 1)
    return l + 0.68


# MOS in the upper row, active standing on y=base
def upper_mos(block, nets, w, l, x, base):
    cell = pcell("pmosHV", w=um(w), l=um(l), ng="1")
    place(cell, x, base)
    drain, gate, source = (net_of(block, net) for net in nets[:3])
    add_mos_pins(drain, gate, source, l, x, base, -1)
    return l + 0.68


def add_mos_pins(drain, gate, source, l, x, edge, direction):
    side = "lower" if direction > 0 else "upper"
    xs, xg, xd = x + 0.15, x + 0.34 + l / 2, x + l + 0.53
    # source and drain landings inside the active end
    for net, xp in ((source, xs), (drain, xd)):
        y = edge - 0.2 * direction
        square("metal1", xp, y, 0.29)
        pins.append((net, xp, y, side))
    # gate contact beyond the active end
    box("poly", x + 0.34, edge, x + 0.34 + l, edge + 0.65 * direction)
    square("cont", xg, edge + 0.5 * direction, 0.16)
    box("metal1", xg - 0.145, edge + 0.35 * direction, xg + 0.145, edge + 0.95 * direction)
    pins.append((gate, xg, edge + 0.8 * direction, side))


def lower_resistor(block, nets, w, l, x):
    cell = pcell("rppd", w=um(w), l=um(l), b="0")
    place(cell, x, -l - 0.43)
    pins.append((net_of(block, nets[0]), x + w / 2, -0.15, "lower"))
    # bottom end onto the tie column on its right
    box("metal1", x + 0.02, -l - 0.86, x + w + GAP + 0.5, -l - 0.56)
    return w


def lower_tap(x):
    cell = pcell("ptap1", w=um(TAP_WIDTH), l=um(LOWER_HEIGHT))
    place(cell, x, -LOWER_HEIGHT)
    pins.append(("vss", x + TAP_WIDTH / 2, -0.4, "lower"))
    return TAP_WIDTH


def upper_tap(x, base, net="vdd"):
    cell = pcell("ntap1", w=um(TAP_WIDTH), l=um(UPPER_HEIGHT))
    place(cell, x, base)
    pins.append((net, x + TAP_WIDTH / 2, base + 0.4, "upper"))
    return TAP_WIDTH


# npn group: abutting cells, rows top to bottom, top ring edge at y=0
def npn_group(block, devices, rows, x):
    columns = max(len(row) for row in rows)
    px, py = NPN_PITCH
    for j, row in enumerate(rows):
        for i, name in enumerate(row):
            cx, cy = x + 3.15 + i * px, -3.58 - j * py
            if name is None:
                empty_ring(cx, cy)
                continue
            place(npn, cx, cy)
            collector, base, emitter = (net_of(block, net) for net in devices[name][1].split())
            if j == 0:
                # collector, emitter and base straight up
                pins.append((collector, cx - 0.6, cy + 1.13, "lower"))
                pins.append((emitter, cx + 0.6, cy + 0.7, "lower2"))
                box("metal1", cx + 0.9, cy - 1.26, cx + 1.545, cy - 1.02)
                pins.append((base, cx + 1.4, cy - 1.14, "lower"))
            else:
                # second row passes the first on its free tracks
                box("metal1", cx - 2.345, cy + 1.01, cx - 0.9, cy + 1.25)
                pins.append((collector, cx - 2.2, cy + 1.13, "lower"))
                box("metal2", cx - 1.6, cy + 0.3, cx - 0.9, cy + 0.5)
                pins.append((emitter, cx - 1.5, cy + 0.4, "lower2"))
                box("metal1", cx + 0.9, cy - 1.26, cx + 2.345, cy - 1.02)
                pins.append((base, cx + 2.2, cy - 1.14, "lower"))
    # contacts and metal on the shared rings
    left, right = x, x + 6.3 + (columns - 1) * px
    lines = [-0.25 - j * py for j in range(len(rows) + 1)]
    columns_x = [left + 0.25 + i * px for i in range(columns + 1)]
    for y in lines:
        box("metal1", left, y - 0.25, right, y + 0.25)
        for m in range(10 * columns + 1):
            square("cont", left + 0.25 + m * px / 10, y, 0.16)
    for xr in columns_x:
        box("metal1", xr - 0.25, lines[-1], xr + 0.25, lines[0])
        for upper, lower in zip(lines, lines[1:]):
            count = int((upper - lower - 1.2) / 0.5)
            for m in range(count + 1):
                square("cont", xr, upper - 0.6 - m * (upper - lower - 1.2) / count, 0.16)
    pins.append(("vss", left + 0.25, -0.25, "lower"))
    return right - left


# ring of an empty place in a group, as the npn13G2 cell draws it
def empty_ring(cx, cy):
    for name, (left, bottom, right, top_edge), width in (("activ", (-3.15, -3.13, 3.15, 3.58), 0.5),
                                                         ("psd", (-3.35, -3.33, 3.35, 3.78), 0.9)):
        box(name, cx + left, cy + bottom, cx + right, cy + bottom + width)
        box(name, cx + left, cy + top_edge - width, cx + right, cy + top_edge)
        box(name, cx + left, cy + bottom, cx + left + width, cy + top_edge)
        box(name, cx + right - width, cy + bottom, cx + right, cy + top_edge)


def size(devices, name):
    return devices[name][2:4]


def kind_of(devices, item):
    if isinstance(item, list):
        return "npn"
    return "tap" if item == "tap" else devices[item.split()[-1]][0]


# lower row of one block from x, returning its end
def lower_row(block, devices, items, x):
    runs, start = [], None
    for item in items:
        kind = kind_of(devices, item)
        if kind in ("nmos", "tap") and start is None:
            start = x
        if kind in ("npn", "rppd") and start is not None:
            runs.append((start, x - GAP))
            start = None
        if kind == "npn":
            x += npn_group(block, devices, item, x + 1.0) + 2.0
        elif kind == "tap":
            x += lower_tap(x)
        elif kind == "rppd":
            x += lower_resistor(block, devices[item][1].split(), *size(devices, item), x)
        elif item.startswith("dummy"):
            x += lower_mos(block, ["vss"] * 3, *size(devices, item.split()[1]), x)
        else:
            x += lower_mos(block, devices[item][1].split(), *size(devices, item), x)
        x += GAP
    if start is not None:
        runs.append((start, x - GAP))
    # thick gate oxide over each run of MOS and ties
    for x1, x2 in runs:
        box("tgo", x1 - 0.3, 1.0, x2 + 0.3, -LOWER_HEIGHT - 0.3)
    return x


# PMOS in a well of its own, tied to its body net on the left
def upper_island(block, devices, name, x, base):
    _, nets, w, l = devices[name]
    nets = nets.split()
    tie = x + 1.5
    upper_tap(tie, base, net_of(block, nets[3]))
    x = tie + TAP_WIDTH + GAP
    upper_mos(block, nets, w, l, x, base)
    box("metal1", tie + 0.5, base + 0.05, x + 0.23, base + 0.35)
    for name in ("nwell", "tgo"):
        box(name, tie - 0.8, base - 1.3, x + l + 0.68 + 0.8, base + UPPER_HEIGHT + 0.8)
    return x + l + 0.68 + 2.5


# upper row of one block from x to end
def upper_row(block, devices, items, x, base, end):
    runs, start = [], None
    for at, item in enumerate(items):
        if item == "apart" or item.startswith("island"):
            if start is not None:
                runs.append((start, x - GAP))
                start = None
            if item == "apart":
                x = end - upper_width(devices, items[at + 1:])
            else:
                x = upper_island(block, devices, item.split()[1], x, base)
            continue
        if start is None:
            start = x
        if item == "tap":
            x += upper_tap(x, base)
        elif item.startswith("dummy"):
            x += upper_mos(block, ["vdd"] * 3, *size(devices, item.split()[1]), x, base)
        else:
            x += upper_mos(block, devices[item][1].split(), *size(devices, item), x, base)
        x += GAP
    if start is not None:
        runs.append((start, x - GAP))
    # one well and one oxide over each run
    for x1, x2 in runs:
        box("nwell", x1 - 0.8, base - 1.3, x2 + 0.8, base + UPPER_HEIGHT + 0.8)
        box("tgo", x1 - 0.8, base - 1.3, x2 + 0.8, base + UPPER_HEIGHT + 0.8)
    return x


def upper_width(devices, items):
    width = 0.0
    for item in items:
        if item == "tap":
            width += TAP_WIDTH + GAP
        elif item.startswith("island"):
            width += 1.5 + TAP_WIDTH + GAP + devices[item.split()[1]][3] + 0.68 + 2.5
        else:
            width += size(devices, item.split()[-1])[1] + 0.68 + GAP
    return width


# vias
def via_stack(x, y, low, high):
    names = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    cuts = ["via1", "via2", "via3", "via4"]
    for level in range(low, high):
        square(cuts[level], x, y, 0.19)
        box(names[level + 1], x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        if level > low:
            box(names[level], x - 0.1, y - 0.145, x + 0.1, y + 0.145)


# Metal2 and Metal3 landings between stacked vias, long enough for the minimum area
def landing(x, y, direction):
    for name in ("metal2", "metal3"):
        box(name, x - 0.1, y - 0.145 * direction, x + 0.1, y + 0.6 * direction)


# place the two blocks side by side, quads in the middle
print("placing the lower rows")
x1_end = lower_row("x1", X1_DEVICES, X1_LOWER, 0.0)
x2_start = x1_end + 2.0
x2_end = lower_row("x2", X2_DEVICES, X2_LOWER, x2_start)

# channel tracks
tracks = {}
y = 2.5
for net in GLOBAL_TRACKS:
    width = POWER_WIDTH if net in ("vdd", "vss") else BUS_WIDTH
    tracks[net] = (y + width / 2, width)
    y += width + BUS_SPACE
for index in range(max(len(X1_TRACKS), len(X2_TRACKS))):
    for block, names in (("x1", X1_TRACKS), ("x2", X2_TRACKS)):
        if index < len(names):
            tracks[f"{block}/{names[index]}"] = (y + BUS_WIDTH / 2, BUS_WIDTH)
    y += BUS_WIDTH + BUS_SPACE
upper_base = y + 2.0

# upper rows over their blocks
print("placing the upper rows")
upper_row("x1", X1_DEVICES, X1_UPPER, 0.0, upper_base, x1_end)
upper_row("x2", X2_DEVICES, X2_UPPER, x2_start, upper_base, x2_end)

# stubs from every terminal to its bus
print(f"wiring {len(pins)} terminals to {len(tracks)} buses")
spans = {}
for net, x, y, side in pins:
    if net not in tracks:
        raise SystemExit(f"the net {net} has no track")
    bus_y, _ = tracks[net]
    if side.startswith("lower"):
        if side == "lower":
            square("via1", x, y, 0.19)
        box("metal2", x - 0.1, y - 0.145, x + 0.1, bus_y + 0.145)
        square("via2", x, bus_y, 0.19)
    else:
        via_stack(x, y, 0, 2)
        landing(x, y, 1 if y > upper_base else -1)
        square("via3", x, y, 0.19)
        box("metal4", x - 0.1, y + 0.145, x + 0.1, bus_y - 0.145)
        square("via3", x, bus_y, 0.19)
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))

# ports reach the left end of the channel
left_end = -4.0
for net in PORTS:
    if net in spans:
        spans[net] = (left_end, spans[net][1])

# capacitor array under the blocks
# Each unit reaches a strap in the gap on its left (z1) or on its right (z2), so that no strap
# runs over a unit of the other node and the two integrators barely couple.
rows, columns = len(CAPACITORS), len(CAPACITORS[0])
print(f"placing {rows * columns} capacitor units")
array_width = columns * COLUMN_PITCH
array_left = (x2_end - array_width) / 2
array_top = -LOWER_HEIGHT - 12.0
array_bottom = array_top - rows * ROW_PITCH
z1_x, z2_x, vss_x = -8.0, x2_end + 8.0, -16.0
unit_cell = pcell("cmim", w=um(UNIT), l=um(UNIT))
first_unit = array_left + (COLUMN_PITCH - UNIT) / 2
for i in range(columns):
    left = first_unit + i * COLUMN_PITCH
    box("topmetal2", left - 3.0, array_bottom + 1.0, left - 0.5, array_top + 1.5)
    box("topmetal2", left + UNIT + 0.5, array_bottom - 1.5, left + UNIT + 3.0, array_top - 1.0)
    for j, row in enumerate(CAPACITORS):
        bottom = array_top - (j + 1) * ROW_PITCH + 1.0
        place(unit_cell, left, bottom)
        if row[i] == "1":
            box("topmetal2", left - 3.0, bottom + 9.0, left + 3.0, bottom + 19.0)
            via_x = left + 1.6
        else:
            box("topmetal2", left + UNIT - 3.0, bottom + 9.0, left + UNIT + 3.0, bottom + 19.0)
            via_x = left + UNIT - 1.6
        for dy in (10.0, 14.0, 18.0):
            square("topvia2", via_x, bottom + dy, 0.9)
last_unit = first_unit + (columns - 1) * COLUMN_PITCH
box("topmetal2", z1_x - 2.0, array_top + 1.5, last_unit - 0.5, array_top + 4.5)
box("topmetal2", first_unit + UNIT + 0.5, array_bottom - 1.5, z2_x + 2.0, array_bottom - 4.5)
box("metal5", first_unit - 0.6, array_bottom + 0.4, last_unit + UNIT + 0.6, array_top - 0.4)

# Bottom plates reach the vss strap through one bridge a row, since Metal5 over 30 um wide needs slits.
for j in range(rows):
    middle = array_top - (j + 0.5) * ROW_PITCH
    box("metal5", vss_x, middle - 3.0, first_unit, middle + 3.0)

# z1, z2 and vss from the channel down to the array
for net, x, top_layer in (("z1", z1_x, "topmetal2"), ("z2", z2_x, "topmetal2"), ("vss", vss_x, "metal5")):
    bus_y, width = tracks[net]
    low, high = spans[net]
    spans[net] = (min(low, x), max(high, x))
    via_stack(x, bus_y, 2, 4)
    box("metal4", x - 0.5, bus_y - 0.5, x + 0.5, bus_y + 0.5)
    square("via4", x, bus_y, 0.19)
    box("metal5", x - 1.5, bus_y - 1.5, x + 1.5, bus_y + 1.5)
    if top_layer == "metal5":
        box("metal5", x - 2.0, bus_y, x + 2.0, array_bottom + ROW_PITCH / 2 - 3.0)
        continue
    square("topvia1", x, bus_y, 0.42)
    box("topmetal1", x - 1.5, bus_y - 1.5, x + 1.5, bus_y + 1.5)
    square("topvia2", x, bus_y, 0.9)
    end = array_top + 1.5 if net == "z1" else array_bottom - 4.5
    box("topmetal2", x - 2.0, bus_y + 2.0, x + 2.0, end)

# buses, and labels on them
for net, (low, high) in spans.items():
    bus_y, width = tracks[net]
    box("metal3", low - 0.3, bus_y - width / 2, high + 0.3, bus_y + width / 2)
for net in PORTS + PROBED:
    low, _ = spans[net]
    top.shapes(layer["metal3_label"]).insert(db.DText(net, low + 0.5, tracks[net][0]))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
