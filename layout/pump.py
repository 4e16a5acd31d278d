# ==============================================================================
# pump.py                     Layout of the pump, drivers and core
# ==============================================================================

import os
import sys
from pathlib import Path

import gdstk

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]
import klayout.db as kdb
sys.modules["pya"] = kdb
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Device sizes, as in cells/pump_drv.spice and cells/pump_core.spice
# ------------------------------------------------------------------------------
# name: (PCell, w, l, fingers, drain, gate, source); rppd: (PCell, w, l, bends, end, end, body)

SIZES = {
    "plate": {
        "P1": ("pmos",   1.6,  0.13, 1,  "Y1", "A",  "VDD"),
        "N1": ("nmos",   0.8,  0.13, 1,  "Y1", "A",  "VSS"),
        "P2": ("pmos",   6,    0.13, 2,  "Y2", "Y1", "VDD"),
        "N2": ("nmos",   3,    0.13, 2,  "Y2", "Y1", "VSS"),
        "P3": ("pmos",   24,   0.13, 8,  "Y3", "Y2", "VDD"),
        "N3": ("nmos",   12,   0.13, 4,  "Y3", "Y2", "VSS"),
        "P4": ("pmos",   88,   0.13, 22, "Y",  "Y3", "VDD"),
        "N4": ("nmos",   12,   0.13, 4,  "Y",  "Y3", "VSS"),
    },
    "shift": {
        "PI": ("pmos",   0.6,  0.13, 1,  "AN", "A",  "VDD"),
        "NI": ("nmos",   0.3,  0.13, 1,  "AN", "A",  "VSS"),
        "N1": ("nmos",   1,    0.13, 1,  "YN", "A",  "VSS"),
        "N2": ("nmos",   1,    0.13, 1,  "Y",  "AN", "VSS"),
        "P1": ("pmos",   0.3,  0.2,  1,  "YN", "Y",  "VPP"),
        "P2": ("pmos",   0.3,  0.2,  1,  "Y",  "YN", "VPP"),
        "NU": ("nmos",   0.5,  0.13, 1,  "VPP", "AN", "YN"),
    },
    "kick": {
        "P1": ("pmos",   4,    0.13, 2,  "Y1", "A",  "VPP"),
        "N1": ("nmos",   2,    0.13, 1,  "Y1", "A",  "VSS"),
        "P2": ("pmos",   16,   0.13, 4,  "Y",  "Y1", "VPP"),
        "N2": ("nmos",   8,    0.13, 2,  "Y",  "Y1", "VSS"),
    },
    "inv": {
        "P":  ("pmos",   0.6,  0.13, 1,  "Y",  "A",  "VPP"),
        "N":  ("nmos",   0.3,  0.13, 1,  "Y",  "A",  "VSS"),
    },
    "rst": {
        "P":  ("pmos",   0.8,  0.13, 1,  "Y",  "A",  "VPP"),
        "N":  ("nmos",   1.2,  0.13, 1,  "Y",  "A",  "VSS"),
    },
    "hvc": {
        "P1": ("pmos",   0.6,  0.13, 1,  "A1", "A",  "VDD"),
        "N1": ("nmos",   0.3,  0.13, 1,  "A1", "A",  "VSS"),
        "P2": ("pmos",   2.4,  0.13, 2,  "A2", "A1", "VDD"),
        "N2": ("nmos",   1.2,  0.13, 1,  "A2", "A1", "VSS"),
        "P3": ("pmos",   2.4,  0.13, 2,  "A3", "A2", "VDD"),
        "N3": ("nmos",   1.2,  0.13, 1,  "A3", "A2", "VSS"),
        "P4": ("pmos",   8,    0.13, 2,  "BS", "A3", "VDD"),
        "N4": ("nmos",   1,    0.13, 1,  "BS", "A3", "VSS"),
        "MP": ("pmos",   8,    0.13, 2,  "ST", "PG", "VDD"),
        "PG": ("pmosHV", 8,    0.5,  2,  "PG", "PQ", "ST"),
        "NG": ("nmosHV", 2,    0.6,  1,  "PG", "PQ", "VSS"),
        "MU": ("pmosHV", 16,   0.5,  4,  "K",  "MG", "ST"),
        "MD": ("nmosHV", 54,   0.6,  9,  "K",  "MG", "VSS"),
        "KP": ("pmosHV", 9,    0.5,  2,  "KL", "K",  "VDD"),
        "KN": ("nmosHV", 1.35, 0.6,  1,  "KL", "K",  "VSS"),
    },
    "nor2": {
        "PA": ("pmos",   1.2,  0.13, 1,  "M",  "A",  "VDD"),
        "PB": ("pmos",   1.2,  0.13, 1,  "Y",  "B",  "M"),
        "NA": ("nmos",   0.3,  0.13, 1,  "Y",  "A",  "VSS"),
        "NB": ("nmos",   0.3,  0.13, 1,  "Y",  "B",  "VSS"),
    },
    "nand2": {
        "PA": ("pmos",   0.6,  0.13, 1,  "Y",  "A",  "VDD"),
        "PB": ("pmos",   0.6,  0.13, 1,  "Y",  "B",  "VDD"),
        "NA": ("nmos",   0.6,  0.13, 1,  "Y",  "A",  "M"),
        "NB": ("nmos",   0.6,  0.13, 1,  "M",  "B",  "VSS"),
    },
    "inv4": {
        "P":  ("pmos",   4,    0.13, 2,  "Y",  "A",  "VDD"),
        "N":  ("nmos",   2,    0.13, 1,  "Y",  "A",  "VSS"),
    },
    "delay": {
        "P":  ("pmos",   2.4,  0.13, 2,  "S",  "A",  "VDD"),
        "N":  ("nmos",   1.2,  0.13, 1,  "S",  "A",  "VSS"),
        "R":  ("rppd",   0.5,  26,   5,  "S",  "R",  "VSS"),
        "PO": ("pmos",   1.2,  0.13, 1,  "Y",  "R",  "VDD"),
        "NO": ("nmos",   0.6,  0.13, 1,  "Y",  "R",  "VSS"),
    },
    "core": {
        "MI":  ("nmosHV", 60,  0.6,  12, "VDD", "GI",  "F"),
        "MRI": ("pmosHV", 2,   0.6,  1,  "VDD", "RCI", "GI"),
        "PRI": ("pmosHV", 4,   0.5,  1,  "RCI", "RI",  "GI"),
        "NRI": ("nmosHV", 2.7, 0.6,  1,  "RCI", "RI",  "VSS"),
        "MO":  ("nmosHV", 40,  0.6,  8,  "F",   "GO",  "VPP"),
        "MRO": ("pmosHV", 6,   0.6,  2,  "F",   "RC",  "GO"),
        "PRC": ("pmosHV", 0.5, 1,    1,  "RC",  "RO",  "GO"),
        "NRC": ("nmosHV", 2.7, 0.6,  1,  "RC",  "RO",  "VSS"),
        "MND": ("nmosHV", 80,  0.6,  16, "GO",  "VPP", "F"),
    },
    "clamp": {
        "MCD": ("pmos",   30,  0.13, 6,  "CM",  "ENH", "VDD"),
        "MCP": ("pmos",   30,  0.13, 6,  "VPP", "ENH", "CM"),
    },
}

# MIM side (um), top plate, bottom plate
CAPS = {
    "hvc": {
        "CS":  (36.5,  "ST", "BS"),
        "CG":  (5.2,   "PG", "PQN"),
        "CK":  (3.2,   "KL", "VSS"),
    },
    "delay": {
        "C":   (3,     "R",  "VSS"),
    },
    "core": {
        "CF":  (57.7,  "F",  "DP"),
        "CBI": (24,    "GI", "KI"),
        "CBO": (21,    "GO", "KO"),
    },
}

# Stages of one branch: subcircuit and the nets on its ports
STAGES = {
    "DRV": ("plate", {"A": "P", "Y": "DP"}),
    "LO":  ("shift", {"A": "O", "Y": "LO"}),
    "KO":  ("kick",  {"A": "LO", "Y": "KO"}),
    "H":   ("hvc",   {"K": "KI", "JK": "JX", "A": "I", "J": "J"}),
    "HQ":  ("nor2",  {"Y": "H.PQ0", "A": "I", "B": "H.BS"}),
    "HQ1": ("inv4",  {"Y": "H.PQN", "A": "H.PQ0"}),
    "HQ2": ("inv4",  {"Y": "H.PQ", "A": "H.PQN"}),
    "HQ3": ("inv4",  {"Y": "H.MG", "A": "H.A2"}),
    "HQ4": ("inv4",  {"Y": "H.MG", "A": "H.A2"}),
    "HKD": ("delay", {"Y": "H.KLD", "A": "H.KL"}),
    "HJI": ("inv",   {"Y": "H.JN", "A": "J", "VPP": "VDD"}),
    "HJK": ("nand2", {"Y": "JX", "A": "H.JN", "B": "H.KLD"}),
    "LR":  ("shift", {"A": "R", "Y": "LR"}),
    "BR":  ("rst",   {"A": "LR", "Y": "RO"}),
    "LJ":  ("shift", {"A": "JX", "Y": "LJ"}),
    "BJ":  ("inv",   {"A": "LJ", "Y": "RI"}),
    "X":   ("core",  {"DP": "DP", "KO": "KO", "KI": "KI", "RO": "RO", "RI": "RI"}),
    "C":   ("clamp", {}),
}

# Row of one branch, left to right: groups of one well or substrate. Each level
# shifter sits with its kick or reset stage between their own VDD and VPP wells,
# which keeps the nets of its weak VPP keepers short. The output kick stage
# sits right of the core, because every femtofarad that it charges each event
# is taken from the pump's own output.
ROW = [
    ("VDD",  ["H.P1", "H.P2", "H.P3", "ntap", "H.P4", "HQ3.P", "HQ4.P", "HQ.PA", "HQ.PB", "HQ1.P", "HQ2.P", "ntap"]),
    ("sub",  ["tap", "H.N1", "H.N2", "H.N3", "H.N4", "HQ3.N", "HQ4.N", "HQ.NA", "HQ.NB", "HQ1.N", "HQ2.N", "tap",
              "H.NG", "ring:H.MD", "tap"]),
    ("H.ST", ["H.MP", "ntap"]),
    ("H.ST", ["H.PG", "H.MU", "ntap"]),
    ("VDD",  ["H.KP", "ntap"]),
    ("sub",  ["tap", "H.KN", "tap", "HKD.N", "HKD.R", "HKD.NO", "HJI.N", "HJK.NA", "HJK.NB", "tap"]),
    ("VDD",  ["HKD.P", "HKD.PO", "HJI.P", "HJK.PA", "HJK.PB", "ntap", "LR.PI"]),
    ("sub",  ["tap", "LR.NI", "LR.N1", "LR.NU", "LR.N2", "BR.N", "tap"]),
    ("VPP",  ["LR.P1", "LR.P2", "BR.P", "ntap", "BJ.P", "LJ.P2", "LJ.P1"]),
    ("sub",  ["tap", "BJ.N", "LJ.N2", "LJ.NU", "LJ.N1", "LJ.NI", "tap"]),
    ("VDD",  ["LJ.PI", "ntap", "DRV.P1", "DRV.P2", "DRV.P3", "ntap", "DRV.P4", "ntap"]),
    ("sub",  ["tap", "DRV.N1", "DRV.N2", "DRV.N3", "tap", "DRV.N4", "tap"]),
    ("sub",  ["tap", "ring:X.MND", "ring:X.MI", "ring:X.MO", "tap"]),
    ("X.GI", ["ntap", "X.MRI", "X.PRI"]),
    ("sub",  ["tap", "X.NRI", "X.NRC", "tap"]),
    ("X.GO", ["X.PRC", "X.MRO", "ntap"]),
    ("VDD",  ["LO.PI", "ntap"]),
    ("sub",  ["tap", "LO.NI", "LO.N1", "LO.NU", "LO.N2", "KO.N1", "KO.N2", "tap"]),
    ("VPP",  ["LO.P1", "LO.P2", "KO.P1", "KO.P2", "ntap"]),
]

# Between the mirrored branches
CENTER_ROW = [
    ("C.CM", ["C.MCD", "ntap", "C.MCP"]),
]

# Capacitors over the channel, in groups centred over the devices they serve
CAP_ROW = [["H.CS", "H.CG", "H.CK", "HKD.C"], ["X.CF", "X.CBI", "X.CBO"]]
CAP_SPACE = 3.0

GLOBAL = ["VSS", "VDD", "VPP", "ENH"]
INPUTS = ["P", "O", "I", "R", "J"]
# Flying nodes and switch gates, ports for the benches only
PROBES = ["X.F", "X.GO", "X.GI"]
# Supplies, then the kicked nets on rows of their own above the packed rows, away
# from the weakly driven reset controls (RO, RI) that they would couple into.
WIDE = {"VSS": 2.0, "VDD": 2.0, "VPP": 2.0, "X.GI": 0.4, "X.GO": 0.4, "KI": 0.6, "KO": 0.6,
        "X.F": 1.2, "DP": 1.2}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

GATPOLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {4: (50, 25)}
CUT = {1: (0.19, 0.22), 2: (0.19, 0.22), 3: (0.19, 0.22), 4: (0.19, 0.22), 5: (0.42, 0.42)}

GAP = 1.0            # active to active within a group
GROUP_GAP = 4.5      # between two wells, or next to thick oxide
SUB_GAP = 2.5        # between a thin-oxide well and substrate
STUB = 0.26          # Metal3 and Metal5 risers
TRACK = 0.3
TRACK_SPACE = 1.0
TRACK_REUSE = 1.8    # riser to riser along one row
RING_MARGIN = 1.7
BEND = 1.18          # length that LVS counts for one bend of a 0.5 um rppd
BUS = -1.1           # Metal2 supply bus under a group
WELL_MARGIN = 1.3    # NWell past an ntap1, so its nBuLay lies inside the one the deck derives
CHANNEL = 9.0        # first track above the active row

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

kit = kdb.Layout()
kit.dbu = 0.001
library = gdstk.Library("pump", unit=1e-6, precision=1e-9)
pcells = {}


def pcell(name, **params):
    """The kit's PCell as a gdstk cell, made once for each set of values."""
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in pcells:
        return pcells[key]
    made = kit.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = gdstk.Cell(key)
    for index in kit.layer_indexes():
        info = kit.get_info(index)
        shapes = made.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                polygon = shape.polygon.transformed(shapes.trans())
                points = [(p.x * 1e-3, p.y * 1e-3) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, info.layer, info.datatype))
            shapes.next()
    library.add(cell)
    pcells[key] = cell
    return cell


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, level, x0, y0, x1, y1, margin=0.05):
    """As many vias of one level as fit in a rectangle."""
    size, space = CUT[level]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
    ny = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
    sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            box(cell, VIA[level], x, y, x + size, y + size)


def via_stack(cell, x, y, bottom, top, pad=0.4):
    """Via stack at one point, with pads on the metals between."""
    for level in range(bottom, top):
        cuts(cell, level, x - 0.095, y - 0.095, x + 0.095, y + 0.095, margin=0)
        if level > bottom:
            box(cell, METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def mos(cell, x, model, w, l, fingers, source_riser=True):
    """Places a MOS at x with gate, source and drain brought to Metal2.

    Returns the device's right edge and its gate, source and drain points.
    """
    ref = pcell(model, w=f"{w}u", l=f"{l}u", ng=fingers)
    cell.add(gdstk.Reference(ref, (x, 0)))
    finger = w / fingers
    pitch = 0.38 + l
    strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    right = x + fingers * pitch + 0.3
    upper = finger + 0.275
    lower = -0.40

    # gate strap and contact
    gate_x = x - 0.45
    box(cell, GATPOLY, x - 0.60, finger + 0.07, strips[-1] - 0.15 - 0.04, finger + 0.45)
    box(cell, CONT, gate_x - 0.08, upper - 0.08, gate_x + 0.08, upper + 0.08)
    box(cell, METAL[1], gate_x - 0.15, upper - 0.155, gate_x + 0.15, upper + 0.155)
    via_stack(cell, gate_x, upper, 1, 3)

    # sources below, drains above
    for index, strip in enumerate(strips):
        y = lower if index % 2 == 0 else upper
        box(cell, METAL[1], strip - 0.08, 0.0 if y < 0 else finger, strip + 0.08, y)
        box(cell, METAL[1], strip - 0.105, y - 0.145, strip + 0.105, y + 0.145)
        cuts(cell, 1, strip - 0.095, y - 0.095, strip + 0.095, y + 0.095, margin=0)
    for first, y in ((0, lower), (1, upper)):
        box(cell, METAL[2], strips[first] - 0.2, y - 0.2, strips[-1 - (fingers + first) % 2] + 0.2, y + 0.2)
    for point in ((strips[0], lower), (strips[1], upper))[0 if source_riser else 1:]:
        cuts(cell, 2, point[0] - 0.095, point[1] - 0.095, point[0] + 0.095, point[1] + 0.095, margin=0)

    return right, (gate_x, upper), (strips[0], lower), (strips[1], upper), finger


def resistor(cell, x, w, l, bends):
    """rppd folded into the row height, both ends at the bottom; returns right edge and ends."""
    ref = pcell("rppd", w=f"{w}u", l=f"{(l - bends * BEND) / (bends + 1):.2f}u", b=bends)
    cell.add(gdstk.Reference(ref, (x + 0.2, 0)))
    ends = []
    for polygon in ref.get_polygons(layer=METAL[1][0], datatype=METAL[1][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        ends.append((x + 0.2 + (x0 + x1) / 2, (y0 + y1) / 2))
    ends = sorted(set((snap(a), snap(b)) for a, b in ends))
    for point in ends:
        via_stack(cell, *point, 1, 3)
    (x0, _), (x1, _) = ref.bounding_box()
    return x + x1 - x0, ends


def tie(cell, x, model):
    """Substrate (ptap1) or well (ntap1) tie at x; returns right edge and point."""
    side = 0.78 if model == "ptap1" else 1.0
    cell.add(gdstk.Reference(pcell(model, w=f"{side}u", l=f"{side}u"), (x, 0)))
    via_stack(cell, x + side / 2, side / 2, 1, 3)
    return x + side, (x + side / 2, side / 2)


def ring(cell, x0, y0, x1, y1):
    """Guard ring of four ptap1 bars around a box; returns its riser point."""
    bar = 0.78
    for (ax, ay, width, length) in ((x0 - bar, y0 - bar, x1 - x0 + 2 * bar, bar),
                                    (x0 - bar, y1, x1 - x0 + 2 * bar, bar),
                                    (x0 - bar, y0, bar, y1 - y0),
                                    (x1, y0, bar, y1 - y0)):
        cell.add(gdstk.Reference(pcell("ptap1", w=f"{width:.2f}u", l=f"{length:.2f}u"), (ax, ay)))
    half = bar / 2
    inner = half - 0.25
    box(cell, METAL[1], x0 - half - 0.25, y0 - half - 0.25, x1 + half + 0.25, y0 - inner)
    box(cell, METAL[1], x0 - half - 0.25, y1 + inner, x1 + half + 0.25, y1 + half + 0.25)
    box(cell, METAL[1], x0 - half - 0.25, y0 - half, x0 - inner, y1 + half)
    box(cell, METAL[1], x1 + inner, y0 - half, x1 + half + 0.25, y1 + half)
    point = (x0 - half, y1 - 0.6)
    via_stack(cell, *point, 1, 3)
    return point


# ------------------------------------------------------------------------------
# Branch
# ------------------------------------------------------------------------------

def net_of(stage, pin):
    ports = STAGES[stage][1]
    if pin in ports:
        return ports[pin]
    return pin if pin in GLOBAL else f"{stage}.{pin}"


def device_nets(name):
    stage, device = name.split(".")
    model, w, l, fingers, drain, gate, source = SIZES[STAGES[stage][0]][device]
    return model, w, l, fingers, net_of(stage, drain), net_of(stage, gate), net_of(stage, source)


def cap_nets(name):
    stage, device = name.split(".")
    side, top, bottom = CAPS[STAGES[stage][0]][device]
    return side, net_of(stage, top), net_of(stage, bottom)


def thick(items):
    return any(device_nets(item.removeprefix("ring:"))[0].endswith("HV") for item in items if "." in item)


def draw_row(cell, row, x=0.0):
    """Places a row of groups; returns the risers (x, y, net) and the right edge."""
    risers = []
    previous = None
    for well, items in row:
        if previous:
            wells = (previous != "sub") + (well != "sub")
            oxide = thick(previous_items) or thick(items)
            x += (GROUP_GAP if wells == 2 or oxide else SUB_GAP) - GAP
        previous, previous_items = well, items
        start = x
        top = 0.0
        oxide = []
        rail = "VSS" if well == "sub" else well if well in GLOBAL else None
        bus = []
        for item in items:
            if item in ("tap", "ntap"):
                x, point = tie(cell, x + (item == "ntap") * 0.5, "ptap1" if item == "tap" else "ntap1")
                risers.append((*point, "VSS" if item == "tap" else well))
                if rail:
                    box(cell, METAL[2], point[0] - 0.2, BUS - 0.2, point[0] + 0.2, point[1])
                    bus.append(point[0])
            elif not item.startswith("ring:") and device_nets(item)[0] == "rppd":
                _, w, l, bends, end_a, end_b, _ = device_nets(item)
                x, ends = resistor(cell, x, w, l, bends)
                risers += [(*ends[0], end_a), (*ends[1], end_b)]
            else:
                guarded = item.startswith("ring:")
                name = item.removeprefix("ring:")
                model, w, l, fingers, drain, gate, source = device_nets(name)
                if guarded:
                    x += RING_MARGIN + 0.78
                elif model.endswith("HV"):
                    x += 0.4
                left = x
                x, g, s, d, finger = mos(cell, x, model, w, l, fingers, source != rail)
                risers += [(*g, gate), (*d, drain)]
                if source == rail:
                    box(cell, METAL[2], s[0] - 0.2, BUS - 0.2, s[0] + 0.2, s[1])
                    bus.append(s[0])
                else:
                    risers.append((*s, source))
                top = max(top, finger)
                if model == "nmosHV":
                    oxide.append((left - 0.9, -0.9, x + 0.45, finger + 0.8))
                if guarded:
                    point = ring(cell, left - RING_MARGIN, -1.5, x + 1.0, finger + 1.2)
                    risers.append((*point, "VSS"))
                    x += 1.0 + 0.78

            # one ThickGateOx over neighbours closer than TGO.e
            if oxide and (item == "tap" or x - GAP > oxide[-1][2] + 0.86):
                box(cell, TGO, oxide[0][0], min(t[1] for t in oxide), oxide[-1][2], max(t[3] for t in oxide))
                oxide = []
            x += GAP
        if oxide:
            box(cell, TGO, oxide[0][0], min(t[1] for t in oxide), oxide[-1][2], max(t[3] for t in oxide))
        if bus:
            box(cell, METAL[2], min(bus) - 0.2, BUS - 0.2, max(bus) + 0.2, BUS + 0.2)
        if well != "sub":
            margin = 0.62 if thick(items) else 0.31
            box(cell, NWELL, start - 0.9, -WELL_MARGIN, x - GAP + WELL_MARGIN, top + margin + 0.2)
            if thick(items):
                box(cell, TGO, start - 0.9, -WELL_MARGIN, x - GAP + WELL_MARGIN, top + margin + 0.2)
    return risers, x - GAP + GROUP_GAP


def track_heights(risers):
    """Channel rows: local nets packed from the bottom, then wide nets, then supplies."""
    spans = {}
    for x, _, net in risers:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    rows = []
    for net in sorted(spans, key=lambda net: spans[net][0]):
        if net in GLOBAL or net in WIDE:
            continue
        for row in rows:
            if spans[row[-1]][1] + TRACK_REUSE <= spans[net][0]:
                row.append(net)
                break
        else:
            rows.append([net])
    rows = rows + [[net] for net in WIDE if net not in GLOBAL] + [[net] for net in GLOBAL]

    heights, y = {}, CHANNEL
    for row in rows:
        width = max(WIDE.get(net, TRACK) for net in row)
        for net in row:
            heights[net] = y + width / 2
        y += width + TRACK_SPACE
    return heights, y


def draw_risers(cell, risers, heights):
    for x, y, net in risers:
        top = heights[net]
        box(cell, METAL[3], x - STUB / 2, y - 0.145, x + STUB / 2, top + 0.145)
        cuts(cell, 3, x - 0.095, top - 0.095, x + 0.095, top + 0.095, margin=0)


def draw_tracks(cell, risers, heights, skip=()):
    spans = {}
    for x, _, net in risers:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if net in skip:
            continue
        half = WIDE.get(net, TRACK) / 2
        box(cell, METAL[4], low - 0.7, heights[net] - half, high + 0.7, heights[net] + half)
    return spans


def cap_places(risers, width):
    """Origin, side and riser columns of each capacitor, its group centred over
    the devices on its top plates."""
    places, end = [], 0.0
    for group in CAP_ROW:
        sides = [cap_nets(name)[0] for name in group]
        group_width = sum(side + 1.2 + CAP_SPACE for side in sides) - CAP_SPACE
        tops = {cap_nets(name)[1] for name in group}
        columns = [x for x, _, net in risers if net in tops]
        x = max(end, min((min(columns) + max(columns) - group_width) / 2, width - GROUP_GAP - group_width))
        for name, side in zip(group, sides):
            _, top_net, bottom_net = cap_nets(name)
            plate_x = x + 0.6 + side / 2
            places.append((x, side, (plate_x + side / 2 - 1.0, top_net), (plate_x - side / 2 - 0.3, bottom_net)))
            x += side + 1.2 + CAP_SPACE
        end = x
    return places


def drop(cell, x, net, top, heights):
    """Metal5 riser from a capacitor plate down to its Metal4 row."""
    width = 1.2 if WIDE.get(net, 0) >= 1.2 else 0.6
    half = min(WIDE.get(net, TRACK), 1.2) / 2
    box(cell, METAL[5], x - width / 2, heights[net] - half - 0.1, x + width / 2, top)
    cuts(cell, 4, x - width / 2, heights[net] - half, x + width / 2, heights[net] + half, margin=0.06)


def draw_caps(cell, places, y, heights):
    """MIM capacitors above the channel, each plate brought down on Metal5."""
    for origin, side, (top_x, top_net), (bottom_x, bottom_net) in places:
        cell.add(gdstk.Reference(pcell("cmim", w=f"{side}u", l=f"{side}u"), (origin + 0.6, y + 0.6)))
        drop(cell, bottom_x, bottom_net, y + 0.2, heights)

        # top plate out past the bottom plate, then down
        island = y - 1.8
        box(cell, METAL[6], top_x - 0.9, island - 0.8, top_x + 0.9, y + 2.0)
        box(cell, METAL[5], top_x - 0.6, island - 0.6, top_x + 0.6, island + 0.6)
        cuts(cell, 5, top_x - 0.21, island - 0.21, top_x + 0.21, island + 0.21, margin=0)
        drop(cell, top_x, top_net, island, heights)


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

def build():
    branch = gdstk.Cell("pump_branch")
    center = gdstk.Cell("pump_center")
    risers, width = draw_row(branch, ROW)
    center_risers, center_width = draw_row(center, CENTER_ROW)
    places = cap_places(risers, width)
    cap_risers = [(x, 0, net) for _, _, *plates in places for x, net in plates]
    shifted = [(x + width, y, net) for x, y, net in center_risers]
    heights, channel_top = track_heights(risers + cap_risers + shifted)
    draw_risers(branch, risers, heights)
    draw_caps(branch, places, channel_top + 3.0, heights)
    spans = draw_tracks(branch, risers + cap_risers, heights, skip=GLOBAL)
    draw_risers(center, center_risers, heights)
    draw_tracks(center, center_risers, heights, skip=GLOBAL[:3])
    library.add(branch, center)

    # branch B mirrors branch A about the middle of the center cell
    pump = gdstk.Cell("pump")
    middle = width + (center_width - GROUP_GAP) / 2
    pump.add(gdstk.Reference(branch, (0, 0)))
    pump.add(gdstk.Reference(center, (width, 0)))
    pump.add(gdstk.Reference(branch, (2 * middle, 0), rotation=3.141592653589793, x_reflection=True))

    # supplies across both branches
    for net in GLOBAL[:3]:
        low, high = spans[net]
        half = WIDE[net] / 2
        box(pump, METAL[4], low - 0.3, heights[net] - half, 2 * middle - low + 0.3, heights[net] + half)

    # port labels
    labels = [(net, spans[net][0]) for net in GLOBAL[:3]]
    labels += [("ENH", x) for x, _, net in shifted if net == "ENH"][:1]
    labels = [(name, name, x) for name, x in labels]
    for net in INPUTS + PROBES:
        port = net.split(".")[-1]
        labels += [(port + "A", net, spans[net][0]), (port + "B", net, 2 * middle - spans[net][0])]
    for name, net, x in labels:
        pump.add(gdstk.Label(name, (x, heights[net]), layer=TEXT[4][0], texttype=TEXT[4][1]))
    library.add(pump)
    return library


def picture(gds, png, width=1400, height=560):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(KLAYOUT.parent / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--picture"]:
        picture(*sys.argv[2:4])
    else:
        out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump.gds")
        out.parent.mkdir(parents=True, exist_ok=True)
        build().write_gds(out)
