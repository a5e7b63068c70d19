import math
import os
import sys
import tempfile

import gdstk
import klayout.db as kdb

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# unit fingers, width and length: the a unit at node A, the b unit for every gate on B2
A_NMOS = (1.2, 0.6)
A_PMOS = (4.6, 0.45)
B_NMOS = (1.75, 1.2)
B_PMOS = (4.2, 0.8)

# core and output copies, in unit fingers
A_FINGERS = 6
FEEDBACK_FINGERS = 2
DIODE_FINGERS = 2
STRETCH = 1.13
TO1_FINGERS = 10
TO3_FINGERS = 18

# bank, sized from integ2's c, cpar and tau as cells/capbank_core.spice does
BANK_C = 11.23e-12
BANK_CPAR = 1.04e-12
BANK_TAU = 0.2e-9
VINT_SHARE = 0.44
VSSA_SHARE = 0.186
ZERO_LENGTH = 2.0
MIM_DENSITY = 1.5e-3
RANGE_SCALE = 3.15
SWITCH_LENGTH = 0.45
FILTER_CAP_SIDE = 73.0
FILTER_RES_WIDTH = 0.5
FILTER_RES_LENGTH = 73.0
INVERTER_N = 1.0
INVERTER_P = 2.0
PULLDOWN = 2.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "mim": (36, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
LABEL_PURPOSE = 25

# cut, size, space, enclosure by both metals
CUTS = {"m1": ("v1", 0.19, 0.29, 0.05), "m2": ("v2", 0.19, 0.29, 0.05), "m3": ("v3", 0.19, 0.29, 0.05),
        "m4": ("v4", 0.19, 0.29, 0.05), "m5": ("tv1", 0.42, 0.42, 0.42)}
WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def fine(value):
    return round(value, 2)


def on_grid(value):
    """Gate lengths on the 5 nm grid; the B diode's stretched length is not, and moves by about 0.1 %."""
    return round(round(value / GRID) * GRID, 3)


# sizes that follow from the bank's c, cpar and tau
SIDE_V = fine(math.sqrt(VINT_SHARE * BANK_C / MIM_DENSITY) * 1e6)
SIDE_G = fine(math.sqrt((VSSA_SHARE * BANK_C - BANK_CPAR) / MIM_DENSITY) * 1e6)
SIDE_U = fine(math.sqrt(0.0225 * BANK_C / MIM_DENSITY) * 1e6)
SIDE_R = fine(SIDE_U * math.sqrt(RANGE_SCALE))
SWITCH_W = 4.2e7 * 0.0225 * BANK_C * 1e6
TOP_SWITCH_W = 0.48e-3 * BANK_C / 10e-12 * 1e6
ZERO_WIDTH = fine(5.9e-4 * BANK_C / BANK_TAU * 1e6)


def fingers_of(width):
    return max(1, math.floor(width / 10 + 1e-9))


class Kit:
    """The kit's PCells, made one at a time in a KLayout layout and handed to gdstk as fixed cells."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.made = {}

    def cell(self, pcell, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.made:
            proxy = self.layout.create_cell(pcell, "SG13_dev", {name: str(value) for name, value in params.items()})
            if proxy is None:
                raise RuntimeError(f"the kit has no PCell {pcell}")
            static = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
            static.name = f"integ2_{pcell}_{len(self.made)}"
            self.made[key] = static
        return self.made[key]

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        region = kdb.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in (p.bbox() for p in region.each()))

    def export(self, library):
        options = kdb.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        for cell in self.made.values():
            options.add_cell(cell.cell_index())
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pcells.gds")
            self.layout.write(path, options)
            found = gdstk.read_gds(path)
        cells = {cell.name: cell for cell in found.cells}
        for cell in cells.values():
            library.add(cell)
        return cells


class Sheet:
    """The top cell's own shapes, in um."""

    def __init__(self, cell):
        self.cell = cell
        self.placed = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
            return
        number, purpose = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=purpose))

    def label(self, text, layer, x, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_PURPOSE))

    def place(self, kit_cell, x, y, flip=False, turn=False):
        self.placed.append((kit_cell.name, snap(x), snap(y), flip, turn))

    def cuts(self, low, x0, y0, x1, y1):
        cut, size, space, margin = CUTS[low]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-9))
        rows = max(1, int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-9))
        if min(x1 - x0, y1 - y0) < size + 2 * margin - 1e-9:
            raise ValueError(f"no room for {cut} in ({x0}, {y0}, {x1}, {y1})")
        left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)

    def via(self, low, high, x0, y0, x1, y1):
        """Stack from metal low to metal high over the box, with both metals drawn over it."""
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.box(metal, x0, y0, x1, y1)
        for metal in METALS[first:last]:
            self.cuts(metal, x0, y0, x1, y1)

    def via_at(self, low, high, x, y, size=0.3):
        half = size / 2
        self.via(low, high, x - half, y - half, x + half, y + half)


class Row:
    """A row of transistors with their source side at edge, drains toward up (+1 or -1), fingers up to height."""

    GATE = (0.18, 0.48)        # poly strap past the tallest finger
    CONTACT = (0.25, 0.41)
    PAD = (0.20, 0.56)
    GATE_VIA = (0.30, 0.49)
    GATE_BAR = (0.27, 0.52)
    TRACK = 1.0                # first drain track past the tallest finger
    SOURCE_TRACK = 0.7         # first source track below the source edge
    PITCH = 0.8                # 0.55 um between tracks keeps A and B apart

    def __init__(self, edge, up, height, rail=None, rail_reach=0.0):
        self.edge, self.up, self.height = edge, up, height
        self.rail, self.rail_reach = rail, rail_reach
        self.devices = []

    def y(self, u):
        return self.edge + self.up * u

    def box(self, sheet, layer, x0, u0, x1, u1):
        sheet.box(layer, x0, self.y(u0), x1, self.y(u1))

    def track(self, k):
        return self.y(self.height + self.TRACK + self.PITCH * k)

    def source_track(self, k):
        return self.y(-self.SOURCE_TRACK - self.PITCH * k)

    def gate_bar(self):
        return self.y(self.height + sum(self.GATE_BAR) / 2)

    def top(self, tracks):
        return self.y(self.height + self.TRACK + self.PITCH * (tracks - 1) + 0.145)


class Mos:
    """One kit transistor in a row; strips and gates are absolute x ranges, left to right."""

    def __init__(self, kit, sheet, row, kind, finger, fingers, x, length=SWITCH_LENGTH):
        finger = fine(finger)
        self.cell = kit.cell("nmosHV" if kind == "n" else "pmosHV", w=f"{finger * fingers:.4f}".rstrip("0").rstrip(".") + "u",
                             l=f"{on_grid(length):g}u", ng=fingers)
        activ = kit.boxes(self.cell, "activ")[0]
        self.x0, self.x1 = x, x + activ[2] - activ[0]
        self.w = activ[3] - activ[1]
        self.strips = [(x + b[0] - activ[0], x + b[2] - activ[0]) for b in kit.boxes(self.cell, "m1")]
        self.gates = [(x + b[0] - activ[0], x + b[2] - activ[0]) for b in kit.boxes(self.cell, "poly")]
        self.row, self.kind = row, kind
        sheet.place(self.cell, x - activ[0], row.edge, row.up < 0)
        row.devices.append(self)

    def wire(self, sheet, strips, gate, drains=(), sources=()):
        """strips: the net of each strip. Drain nets go to tracks past the gates, source nets to the rail or to tracks below."""
        row, height = self.row, self.row.height
        dummy = gate == row.rail
        for (x0, x1), net in zip(self.strips, strips):
            middle = snap((x0 + x1) / 2)
            if net == row.rail:
                row.box(sheet, "m1", x0, 0, x1, -row.rail_reach)
                if dummy:
                    row.box(sheet, "m1", x0, 0, x1, height + Row.PAD[0])
            elif net in drains:
                u = height + Row.TRACK + Row.PITCH * drains.index(net)
                row.box(sheet, "m1", x0, 0, x1, u + 0.145)
                row.box(sheet, "m1", middle - 0.13, u - 0.145, middle + 0.13, u + 0.145)
                row.box(sheet, "v1", middle - 0.095, u - 0.095, middle + 0.095, u + 0.095)
            elif net in sources:
                u = -Row.SOURCE_TRACK - Row.PITCH * sources.index(net)
                row.box(sheet, "m1", x0, 0, x1, u - 0.145)
                row.box(sheet, "m1", middle - 0.13, u - 0.145, middle + 0.13, u + 0.145)
                row.box(sheet, "v1", middle - 0.095, u - 0.095, middle + 0.095, u + 0.095)
            else:
                raise ValueError(f"strip net {net} has no track")

        first, last = self.gates[0][0], self.gates[-1][1]
        row.box(sheet, "poly", first, height + Row.GATE[0], last, height + Row.GATE[1])
        for x0, x1 in self.gates:
            middle = snap((x0 + x1) / 2)
            row.box(sheet, "poly", x0, self.w, x1, height + Row.GATE[1])
            row.box(sheet, "cont", middle - 0.08, height + Row.CONTACT[0], middle + 0.08, height + Row.CONTACT[1])
            row.box(sheet, "m1", middle - 0.13, height + Row.PAD[0], middle + 0.13, height + Row.PAD[1])
            if not dummy:
                row.box(sheet, "v1", middle - 0.095, height + Row.GATE_VIA[0], middle + 0.095, height + Row.GATE_VIA[1])
        if dummy:
            row.box(sheet, "m1", self.strips[0][0], height + Row.PAD[0], self.strips[-1][1], height + Row.PAD[1])
        self.gate = gate
        self.pads = ((self.gates[0][0] + self.gates[0][1]) / 2 - 0.15, (self.gates[-1][0] + self.gates[-1][1]) / 2 + 0.15)


def bar(sheet, row, x0, x1):
    row.box(sheet, "m2", x0, row.height + Row.GATE_BAR[0], x1, row.height + Row.GATE_BAR[1])


def track(sheet, row, k, x0, x1, source=False):
    y = row.source_track(k) if source else row.track(k)
    sheet.box("m2", x0, y - 0.125, x1, y + 0.125)


def riser(sheet, x, ys, width=0.3):
    """Metal3 up and down at x, with a via onto the Metal2 at each y."""
    sheet.box("m3", x - width / 2, min(ys) - 0.15, x + width / 2, max(ys) + 0.15)
    for y in ys:
        sheet.box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        sheet.box("m2", x - 0.15, y - 0.125, x + 0.15, y + 0.125)


UNIT_GAP = 0.5
N_TAP_GAP = 0.6       # pSD of a substrate tie stays 0.4 um off the nmos gates
P_TAP_GAP = 0.9       # the nwell tie's nBuLay stays 0.5 um off the pmos Activ
TAP_WIDTH = 1.0
RISER_GAP = 0.6


def spread(counts):
    """Slots for each device in turn, the one furthest behind its share first."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = []
    for k in range(1, total + 1):
        device = max(counts, key=lambda name: (counts[name] * k / total - placed[name], counts[name]))
        placed[device] += 1
        order.append(device)
    return order


def mirrored(middle, rest):
    """A row order that is its own mirror image, so that every device shares the row's centroid. middle and rest
    give half of each device's fingers, middle's next to the axis and rest's spread evenly outside them."""
    for name, fingers in middle + rest:
        if fingers != int(fingers):
            raise ValueError(f"{name} needs an even finger count to sit on both sides of the axis")
    half = [name for name, fingers in middle for _ in range(int(fingers))] + spread({name: int(fingers) for name, fingers in rest})
    return half[::-1] + half


def activ_length(kit, kind, finger, length):
    cell = kit.cell("nmosHV" if kind == "n" else "pmosHV", w=f"{fine(finger):g}u", l=f"{on_grid(length):g}u", ng=1)
    activ = kit.boxes(cell, "activ")[0]
    return activ[2] - activ[0]


def row_length(kit, kind, unit, order, devices):
    lengths = [unit[1]] + [devices[name][1] for name in order] + [unit[1]]
    return sum(activ_length(kit, kind, unit[0], length) for length in lengths) + (len(lengths) - 1) * UNIT_GAP


def mos_row(kit, sheet, row, kind, x, unit, gate, order, devices, drains):
    """Single-finger units along a row with a dummy at each end. order names the devices, {name: (drain, length)},
    and is its own mirror image; the right half's units are drawn mirrored too, drain on their inner side."""
    half = len(order) / 2
    plan = [(None, unit[1], False)] + [(name, devices[name][1], k >= half) for k, name in enumerate(order)] + [(None, unit[1], True)]
    placed = []
    for name, length, flipped in plan:
        device = Mos(kit, sheet, row, kind, unit[0], 1, x, length)
        if name is None:
            device.wire(sheet, [row.rail, row.rail], row.rail, drains)
        else:
            drain = devices[name][0]
            device.wire(sheet, [drain, row.rail] if flipped else [row.rail, drain], gate, drains)
        placed.append(device)
        x = device.x1 + UNIT_GAP
    live = [device for device in placed if device.gate != row.rail]
    bar(sheet, row, live[0].pads[0], live[-1].pads[1])
    return placed


def tap(kit, sheet, kind, x0, y0, x1):
    """A well or substrate tie of TAP_WIDTH across, from x0 to x1 (the PCell's w is its x length)."""
    cell = kit.cell("ptap1" if kind == "p" else "ntap1", w=f"{fine(x1 - x0):g}u", l=f"{TAP_WIDTH:g}u")
    sheet.place(cell, x0, y0)
    sheet.box("m1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y0 + TAP_WIDTH - 0.08)


def core(kit, sheet, x, y):
    """The integrator core with both output copies: four mirrored rows around a substrate and a well tie,
    in a substrate ring. Returns the nets' Metal3 risers as {net: (x, y0, y1)}, the ties' left ends and the ring's box."""
    a_order = mirrored([], [("XM1", A_FINGERS / 2), ("XM3", A_FINGERS / 2)])
    b_order = mirrored([("XM7", FEEDBACK_FINGERS / 2), ("XM5", DIODE_FINGERS / 2)], [("Xto3", TO3_FINGERS / 2), ("Xto1", TO1_FINGERS / 2)])
    plans = {}
    for kind, a_unit, b_unit in (("n", A_NMOS, B_NMOS), ("p", A_PMOS, B_PMOS)):
        a_devices = {"XM1": ("A", a_unit[1]), "XM3": ("B2", a_unit[1])}
        b_devices = {"XM7": ("A", b_unit[1]), "XM5": ("B2", b_unit[1] * STRETCH), "Xto1": ("B1", b_unit[1]), "Xto3": ("A3", b_unit[1])}
        plans[kind, "a"] = (a_unit, "A", a_order, a_devices, ["A", "B2"])
        plans[kind, "b"] = (b_unit, "B2", b_order, b_devices, ["A", "B1", "A3", "B2"])
    lengths = {key: row_length(kit, key[0], plan[0], plan[2], plan[3]) for key, plan in plans.items()}
    left = x + 2 * RISER_GAP + 0.5
    right = left + max(lengths.values())
    middle = (left + right) / 2
    starts = {key: middle - length / 2 for key, length in lengths.items()}
    ends = {key: middle + length / 2 for key, length in lengths.items()}

    # nmos, mirrored about the substrate tie: gates on A below, on B2 above
    tap(kit, sheet, "p", starts["n", "b"] - 0.5, y, ends["n", "b"] + 0.5)
    reach = N_TAP_GAP + TAP_WIDTH / 2
    low = Row(y - N_TAP_GAP, -1, A_NMOS[0], "VSSA", reach)
    high = Row(y + TAP_WIDTH + N_TAP_GAP, 1, B_NMOS[0], "VSSA", reach)
    mos_row(kit, sheet, low, "n", starts["n", "a"], *plans["n", "a"])
    mos_row(kit, sheet, high, "n", starts["n", "b"], *plans["n", "b"])

    # pmos, mirrored about the well tie, drains facing the nmos
    p_low_track = high.top(4) + 1.2
    p_edge = p_low_track + B_PMOS[0] + Row.TRACK + Row.PITCH * 3
    p_reach = P_TAP_GAP + TAP_WIDTH / 2
    plow = Row(p_edge, -1, B_PMOS[0], "VINT", p_reach)
    phigh = Row(p_edge + 2 * P_TAP_GAP + TAP_WIDTH, 1, A_PMOS[0], "VINT", p_reach)
    p_left, p_right = starts["p", "b"], ends["p", "b"]
    tap(kit, sheet, "n", p_left - 0.5, p_edge + P_TAP_GAP, p_right + 0.5)
    mos_row(kit, sheet, plow, "p", p_left, *plans["p", "b"])
    mos_row(kit, sheet, phigh, "p", starts["p", "a"], *plans["p", "a"])

    # wells, implant and thick oxide over each half
    sheet.box("nwell", min(left, p_left - 0.5) - 0.8, plow.track(3) - 0.3, max(right, p_right + 0.5) + 0.8, phigh.y(A_PMOS[0]) + 0.62)
    for prow, key in ((plow, ("p", "b")), (phigh, ("p", "a"))):
        sheet.box("psd", starts[key] - 0.18, prow.y(-0.4), ends[key] + 0.18, prow.y(prow.height + 0.4))
    n_left, n_right = min(starts["n", "a"], starts["n", "b"]), max(ends["n", "a"], ends["n", "b"])
    sheet.box("tgo", n_left - 0.9, low.y(A_NMOS[0]) - 0.7, n_right + 0.9, high.y(B_NMOS[0]) + 0.7)
    sheet.box("tgo", min(p_left, starts["p", "a"]) - 0.9, plow.y(B_PMOS[0]) - 0.7, max(p_right, ends["p", "a"]) + 0.9, phigh.y(A_PMOS[0]) + 0.7)

    # tracks run out to the risers: A and B2 on the left, B1 and A3 on the right
    west = {"A": left - RISER_GAP, "B2": left - 2 * RISER_GAP}
    east = {"B1": right + RISER_GAP, "A3": right + 2 * RISER_GAP}
    points = {net: [] for net in (*west, *east)}
    for prow, nets in ((low, ["A", "B2"]), (high, ["A", "B1", "A3", "B2"]), (plow, ["A", "B1", "A3", "B2"]), (phigh, ["A", "B2"])):
        for k, net in enumerate(nets):
            x0 = west.get(net, left) - 0.15
            x1 = east.get(net, right) + 0.15
            track(sheet, prow, k, x0, x1)
            points[net].append((west.get(net) or east.get(net), prow.track(k)))
    for prow, net in ((low, "A"), (high, "B2"), (plow, "B2"), (phigh, "A")):
        live = [device for device in prow.devices if device.gate != prow.rail]
        bar(sheet, prow, west[net] - 0.15, live[0].pads[0])
        points[net].append((west[net], prow.gate_bar()))
    risers = {}
    for net, spots in points.items():
        riser(sheet, spots[0][0], [spot[1] for spot in spots])
        risers[net] = (spots[0][0], min(s[1] for s in spots), max(s[1] for s in spots))

    # substrate guard ring around the whole core
    inner = (x - 1.0, low.top(2) - 1.0, east["A3"] + 1.5, phigh.top(2) + 1.0)
    outer = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH)
    tap(kit, sheet, "p", outer[0], outer[1], outer[2])
    tap(kit, sheet, "p", outer[0], inner[3], outer[2])
    for side in (outer[0], inner[2]):
        cell = kit.cell("ptap1", w=f"{TAP_WIDTH:g}u", l=f"{fine(inner[3] - inner[1] - 0.8):g}u")
        sheet.place(cell, side, inner[1] + 0.4)
        sheet.box("m1", side + 0.08, outer[1] + 0.08, side + TAP_WIDTH - 0.08, outer[3] - 0.08)
    ties = {"VSSA": (starts["n", "b"] - 0.5, y + TAP_WIDTH / 2), "VINT": (p_left - 0.5, p_edge + P_TAP_GAP + TAP_WIDTH / 2),
            "ring": (outer[0] + TAP_WIDTH / 2, y + TAP_WIDTH / 2)}
    return risers, ties, outer



# binary units around one centroid in four rows of eight: 4 is the 16-unit bit, g a piece of the fixed part to VSSA
PATTERN = ["43424343",
           "34140424",
           "424g4143",
           "34342434"]
MIM_RING = 0.6      # Metal5 past the MIM
MIM_GAP = 1.8       # MIM to MIM, two rings and the Metal5 space
CHANNEL = 4.4       # MIM to MIM where the top-plate strap passes the dummies, at least
TM1_SPACE = 1.64
TAB = 2.6           # Metal5 tab that ties a dummy's plates together
STRAP = 2.0
SLOT = 0.8


class Mim:
    def __init__(self, kit, sheet, x, y, side):
        cell = kit.cell("cmim", w=f"{side:g}u", l=f"{side:g}u")
        sheet.place(cell, x, y)
        self.x0, self.y0, self.x1, self.y1 = x, y, x + side, y + side
        self.side = side
        self.inset = kit.boxes(cell, "tm1")[0][0]

    def plate(self):
        """The PCell's TopMetal1, whose inset follows its via grid."""
        return self.x0 + self.inset, self.y0 + self.inset, self.x1 - self.inset, self.y1 - self.inset

    def center(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2


def dummy_tie(sheet, unit, outward):
    """Join a dummy's top plate to its own bottom plate through a tab on its outer side."""
    x, y = unit.center()
    h = 0.82
    if outward == "down":
        sheet.box("m5", unit.x0 - MIM_RING, unit.y0 - TAB, unit.x1 + MIM_RING, unit.y0)
        sheet.box("tm1", x - h, unit.y0 + 0.44, x + h, unit.y0 - TAB + 0.06)
        sheet.via("m5", "tm1", x - h, unit.y0 - TAB + 0.06, x + h, unit.y0 - TAB + 1.7)
    elif outward == "up":
        sheet.box("m5", unit.x0 - MIM_RING, unit.y1, unit.x1 + MIM_RING, unit.y1 + TAB)
        sheet.box("tm1", x - h, unit.y1 - 0.44, x + h, unit.y1 + TAB - 0.06)
        sheet.via("m5", "tm1", x - h, unit.y1 + TAB - 1.7, x + h, unit.y1 + TAB - 0.06)
    elif outward == "left":
        sheet.box("m5", unit.x0 - TAB, unit.y0 - MIM_RING, unit.x0, unit.y1 + MIM_RING)
        sheet.box("tm1", unit.x0 + 0.44, y - h, unit.x0 - TAB + 0.06, y + h)
        sheet.via("m5", "tm1", unit.x0 - TAB + 0.06, y - h, unit.x0 - TAB + 1.7, y + h)
    else:
        sheet.box("m5", unit.x1, unit.y0 - MIM_RING, unit.x1 + TAB, unit.y1 + MIM_RING)
        sheet.box("tm1", unit.x1 - 0.44, y - h, unit.x1 + TAB - 0.06, y + h)
        sheet.via("m5", "tm1", unit.x1 + TAB - 1.7, y - h, unit.x1 + TAB - 0.06, y + h)


class CapArray:
    """The pattern's units in a ring of dummies. Top plates join on TopMetal1 through the middle channel,
    bottom plates drop on Metal3 tracks from their lower edge."""

    def __init__(self, kit, sheet, x, y, side, nets):
        self.side = side
        rows, columns = len(PATTERN) + 2, len(PATTERN[0]) + 2
        middle = columns // 2
        self.left = x + TAB
        self.bottom = y + TAB

        # the strap leaving the array keeps TopMetal1's space from the dummies' plates, whose inset follows the side
        inset = kit.boxes(kit.cell("cmim", w=f"{side:g}u", l=f"{side:g}u"), "tm1")[0][0]
        channel = max(CHANNEL, math.ceil((2 * TM1_SPACE - 2 * inset + 1.64) * 10) / 10)

        def column_x(c):
            return self.left + c * (side + MIM_GAP) + (channel - MIM_GAP if c >= middle else 0)

        def row_y(r):
            return self.bottom + r * (side + MIM_GAP)

        self.units = {}
        for r in range(rows):
            for c in range(columns):
                self.units[r, c] = Mim(kit, sheet, column_x(c), row_y(r), side)
        self.width = column_x(columns - 1) + side + TAB - x
        self.height = row_y(rows - 1) + side + TAB - y
        self.channel = (column_x(middle - 1) + side + column_x(middle)) / 2

        # dummies: plates tied, Metal5 joined all round
        ring = [(r, c) for (r, c) in self.units if r in (0, rows - 1) or c in (0, columns - 1)]
        for r, c in ring:
            unit = self.units[r, c]
            dummy_tie(sheet, unit, "down" if r == 0 else "up" if r == rows - 1 else "left" if c == 0 else "right")
            for dr, dc in ((0, 1), (1, 0)):
                if (r + dr, c + dc) in ring:
                    other = self.units[r + dr, c + dc]
                    if dr:
                        sheet.box("m5", unit.x0 - MIM_RING, unit.y1, unit.x1 + MIM_RING, other.y0)
                    else:
                        sheet.box("m5", unit.x1, unit.y0 - MIM_RING, other.x0, unit.y1 + MIM_RING)

        # top plates: rows of straps into the channel strap, which leaves at the bottom
        live = {(r, c): PATTERN[rows - 2 - r][c - 1] for r in range(1, rows - 1) for c in range(1, columns - 1)}
        for r in range(1, rows - 1):
            y_mid = self.units[r, 1].center()[1]
            sheet.box("tm1", self.units[r, 1].plate()[0], y_mid - STRAP / 2, self.units[r, columns - 2].plate()[2], y_mid + STRAP / 2)
        # the channel is filled between the plates, so that no notch is left beside them
        sheet.box("tm1", self.units[rows - 2, middle - 1].plate()[2], self.units[rows - 2, middle].plate()[3],
                  self.units[1, middle].plate()[0], self.units[1, middle].plate()[1])
        sheet.box("tm1", self.channel - 0.82, self.units[1, middle].plate()[1], self.channel + 0.82, y)
        self.exit = (self.channel, y)

        # bottom plates: one Metal3 slot for each net in a column
        self.tracks = []
        for c in range(1, columns - 1):
            column_nets = []
            for r in range(1, rows - 1):
                net = nets[live[r, c]]
                if net not in column_nets:
                    column_nets.append(net)
            unit = self.units[1, c]
            first = unit.x0 + (side - SLOT * (len(column_nets) - 1)) / 2
            slots = {net: first + SLOT * k for k, net in enumerate(column_nets)}
            for r in range(1, rows - 1):
                net = nets[live[r, c]]
                sheet.via("m3", "m5", slots[net] - 0.15, self.units[r, c].y0 - 0.55, slots[net] + 0.15, self.units[r, c].y0 - 0.05)
            for net, slot in slots.items():
                highest = max(self.units[r, c].y0 for r in range(1, rows - 1) if nets[live[r, c]] == net)
                self.tracks.append((net, slot, highest - 0.3))

        # the dummy ring's own tie to VSSA, beside the first column's tracks
        unit = self.units[0, 1]
        x_tie = unit.x0 + 1.0
        sheet.via("m3", "m5", x_tie - 0.15, unit.y0 - 1.2, x_tie + 0.15, unit.y0 - 0.7)
        self.tracks.append(("VSSA", x_tie, unit.y0 - 0.85))

    def drop(self, sheet, landing):
        """Run each Metal3 track down to its net's Metal2 landing y."""
        for net, x, y_top in self.tracks:
            y = landing[net]
            sheet.box("m3", x - 0.15, y - 0.15, x + 0.15, y_top + 0.15)
            sheet.box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


SWITCH_GAP = 1.2
BUS_GAP = 0.8
GATES = ["T0", "T1", "T2", "T3", "T4"]


def switch_row(kit, sheet, x, tap_y, span, specs, drains):
    """Switches to VSSA over one substrate tie. Their gates drop to the buses GATES below the tie, their drains
    rise to tracks across span, and the last drain track, VSSA, is tied down to the tie at span's left end."""
    height = max(fine(finger) for finger, *_ in specs)
    row = Row(tap_y + TAP_WIDTH + N_TAP_GAP, 1, height, "VSSA", N_TAP_GAP + TAP_WIDTH / 2)
    tap(kit, sheet, "p", span[0], tap_y, span[1])
    first = x
    for finger, fingers, drain, gate in specs:
        device = Mos(kit, sheet, row, "n", finger, fingers, x)
        device.wire(sheet, ["VSSA" if k % 2 == 0 else drain for k in range(fingers + 1)], gate, drains)
        bar(sheet, row, device.pads[0] - 0.45, device.pads[1])
        stub = device.pads[0] - 0.25
        bus = bus_y(tap_y, GATES.index(gate))
        riser(sheet, stub, [row.gate_bar(), bus])
        x = device.x1 + SWITCH_GAP
    sheet.box("tgo", first - 0.9, tap_y - 0.3, x - SWITCH_GAP + 0.9, row.y(height) + 0.7)
    for k in range(len(drains)):
        track(sheet, row, k, span[0], span[1])
    tie = span[0] + 0.6
    riser(sheet, tie, [row.track(len(drains) - 1), tap_y + 0.5])
    sheet.via("m1", "m2", tie - 0.15, tap_y + 0.25, tie + 0.15, tap_y + 0.75)
    return row


def bus_y(tap_y, k):
    return tap_y - BUS_GAP - Row.PITCH * k


def small_row(kit, sheet, row, kind, x, specs, drains, sources=()):
    """A few transistors on one row: specs (finger, fingers, drain, source, gate)."""
    devices = []
    for finger, fingers, drain, source, gate in specs:
        device = Mos(kit, sheet, row, kind, finger, fingers, x)
        device.wire(sheet, [source if k % 2 == 0 else drain for k in range(fingers + 1)], gate, drains, sources)
        bar(sheet, row, device.pads[0] - 0.45, device.pads[1])
        devices.append(device)
        x = device.x1 + SWITCH_GAP
    return devices


def switched_array(kit, sheet, x, y, side, tap_y, prefix, weights, lead):
    """A unit array with its binary switches in a row beneath it; returns the array and the row's span."""
    nets = [f"{prefix}{k}" for k in range(len(weights))]
    array = CapArray(kit, sheet, x, y, side, {**{str(k): net for k, net in enumerate(nets)}, "g": "VSSA"})
    span = (x + 0.5, x + array.width - 0.5)
    switches = [(SWITCH_W * weight / fingers_of(SWITCH_W * weight), fingers_of(SWITCH_W * weight), net, f"T{k}")
                for k, (weight, net) in enumerate(zip(weights, nets))]
    row = switch_row(kit, sheet, span[0] + lead, tap_y, span, switches, nets + ["VSSA"])
    array.drop(sheet, {net: row.track(k) for k, net in enumerate(nets + ["VSSA"])})
    return array, span


def fixed(kit, sheet, x, y, side):
    """A lone MIM with its Metal5 ring's lower left corner at (x, y)."""
    return Mim(kit, sheet, x + MIM_RING, y + MIM_RING, side)


def strap_down(sheet, unit, y):
    """TopMetal1 from the middle of a plate's lower edge down to y."""
    x = unit.center()[0]
    sheet.box("tm1", x - 1.0, unit.plate()[1] + 1.0, x + 1.0, y)


MARGIN = 7.0
VSSA_SPINE = 0.6
T_SPINES = [1.5, 2.3, 3.1, 3.9, 4.7]
VINT_SPINE = 5.9


def build(path):
    kit = Kit()
    library = gdstk.Library("integ2", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("integ2")
    sheet = Sheet(top)
    x0 = MARGIN

    # row A: core, range switch, pull-down, inverter, filter resistor
    core_y = 9.0
    risers, ties, core_box = core(kit, sheet, x0, core_y)
    edge = core_y + 2.0
    # XMT's 53 fingers span 44 um, more than twice the 20 um that latch-up rule LU.b allows from any part of N+Activ
    # to a substrate tie, so it is drawn in two halves with a tie between them as well as one at each end
    xmt_fingers = fingers_of(TOP_SWITCH_W)
    xmt_finger = TOP_SWITCH_W / xmt_fingers
    xmt = Row(edge, 1, fine(xmt_finger))
    xmt_x = core_box[2] + 2.5
    left = small_row(kit, sheet, xmt, "n", xmt_x, [(xmt_finger, xmt_fingers // 2, "B2", "CT", "RG")], ["B2"], ["CT"])[0]
    right_x = left.x1 + 2 * N_TAP_GAP + TAP_WIDTH
    halves = [left] + small_row(kit, sheet, xmt, "n", right_x, [(xmt_finger, xmt_fingers - xmt_fingers // 2, "B2", "CT", "RG")],
                                ["B2"], ["CT"])
    xmt_x1 = halves[-1].x1
    bar(sheet, xmt, halves[0].pads[1], halves[1].pads[0])
    xmt_taps = (xmt_x - N_TAP_GAP - TAP_WIDTH, halves[0].x1 + N_TAP_GAP, xmt_x1 + N_TAP_GAP)
    for x_tap in xmt_taps:
        cell = kit.cell("ptap1", w=f"{TAP_WIDTH:g}u", l=f"{fine(xmt.height):g}u")
        sheet.place(cell, x_tap, edge)
        sheet.box("m1", x_tap + 0.08, 0.3, x_tap + TAP_WIDTH - 0.08, edge + xmt.height - 0.08)
    ct_track, b2_track = xmt.source_track(0), xmt.track(0)
    track(sheet, xmt, 0, xmt_x, xmt_x1 + 4.0, source=True)
    track(sheet, xmt, 0, xmt_x, xmt_x1)

    # pull-down and inverter nmos on one tie, inverter pmos in its own VDDA well above
    small_x = xmt_x1 + N_TAP_GAP + TAP_WIDTH + 3.0
    small_tap = edge - N_TAP_GAP - TAP_WIDTH
    nrow = Row(edge, 1, PULLDOWN, "VSSA", N_TAP_GAP + TAP_WIDTH / 2)
    pulldown, inverter_n = small_row(kit, sheet, nrow, "n", small_x, [(PULLDOWN, 1, "CT", "VSSA", "RB"), (INVERTER_N, 1, "RB", "VSSA", "RANGEH")], ["CT", "RB"])
    small_x1 = inverter_n.x1
    tap(kit, sheet, "p", small_x - 1.0, small_tap, small_x1 + 1.0)
    for k in range(2):
        track(sheet, nrow, k, small_x - 1.0, small_x1 + 3.0)
    p_tap = nrow.top(2) + 3.0
    prow = Row(p_tap + TAP_WIDTH + P_TAP_GAP, 1, INVERTER_P, "VDDA", P_TAP_GAP + TAP_WIDTH / 2)
    inverter_p = small_row(kit, sheet, prow, "p", small_x, [(INVERTER_P, 1, "RB", "VDDA", "RANGEH")], ["RB"])[0]
    tap(kit, sheet, "n", small_x - 1.0, p_tap, small_x1 + 1.0)
    track(sheet, prow, 0, small_x - 1.0, small_x1 + 3.0)
    sheet.box("nwell", small_x - 1.8, p_tap - 0.8, small_x1 + 1.8, prow.y(INVERTER_P) + 0.62)
    sheet.box("psd", inverter_p.x0 - 0.18, prow.y(-0.4), inverter_p.x1 + 0.18, prow.y(INVERTER_P + 0.4))
    sheet.box("tgo", xmt_x - 2.0, small_tap - 0.3, small_x1 + 2.2, max(xmt.y(xmt.height), prow.y(INVERTER_P)) + 0.7)

    # RB: both inverter drains and the pull-down gate
    rb_x = small_x1 + 1.5
    riser(sheet, rb_x, [nrow.track(1), prow.track(0)])
    riser(sheet, pulldown.pads[0] - 0.25, [nrow.gate_bar(), nrow.track(1)])
    # RANGEH: both inverter gates
    rangeh_x = small_x1 + 2.5
    riser(sheet, inverter_n.pads[0] - 0.25, [nrow.gate_bar(), nrow.track(1) + 0.6])
    sheet.box("m2", inverter_n.pads[0] - 0.4, nrow.track(1) + 0.475, rangeh_x + 0.15, nrow.track(1) + 0.725)
    riser(sheet, rangeh_x, [nrow.track(1) + 0.6, prow.gate_bar()])
    sheet.box("m2", inverter_p.pads[0] - 0.45, prow.gate_bar() - 0.125, rangeh_x + 0.15, prow.gate_bar() + 0.125)

    # filter resistor, turned to lie along the row
    res_cell = kit.cell("rhigh", w=f"{FILTER_RES_WIDTH:g}u", l=f"{FILTER_RES_LENGTH:g}u", b="0")
    res_x, res_y = rangeh_x + 5.0, 2.0
    sheet.place(res_cell, res_x + FILTER_RES_LENGTH, res_y, turn=True)
    rg_end = (res_x - 0.28, res_y + 0.25)
    rangeh_end = (res_x + FILTER_RES_LENGTH + 0.28, res_y + 0.25)
    sheet.via("m1", "m3", rangeh_end[0] - 0.15, rangeh_end[1] - 0.25, rangeh_end[0] + 0.15, rangeh_end[1] + 0.25)
    sheet.box("m3", rangeh_end[0] - 0.15, rangeh_end[1], rangeh_end[0] + 0.15, prow.gate_bar() + 1.5)
    sheet.box("m3", rangeh_x - 0.15, prow.gate_bar() + 1.2, rangeh_end[0] + 0.15, prow.gate_bar() + 1.5)
    sheet.box("m3", rangeh_x - 0.15, prow.gate_bar(), rangeh_x + 0.15, prow.gate_bar() + 1.5)
    sheet.label("RANGEH", "m3", rangeh_end[0], prow.gate_bar() + 1.35)
    sheet.label("VDDA", "m1", small_x - 0.5, p_tap + 0.5)

    # B2 on TopMetal1 above row A, from the core to the bank
    b2_y = max(core_box[3], prow.top(1)) + 3.0
    b2_x, b2_low, _ = risers["B2"]
    sheet.box("m3", b2_x - 0.15, b2_low, b2_x + 0.15, b2_y)
    sheet.via("m3", "m4", b2_x - 0.15, b2_y - 0.3, b2_x + 0.15, b2_y)
    sheet.box("m4", b2_x - 0.15, b2_y - 0.3, b2_x + 2.5, b2_y + 0.82)
    sheet.via("m4", "tm1", b2_x + 0.8, b2_y - 0.82, b2_x + 2.44, b2_y + 0.82)
    xmt_up = xmt_x + 2.0
    sheet.via_at("m2", "m3", xmt_up, b2_track)
    sheet.box("m3", xmt_up - 0.15, b2_track, xmt_up + 0.15, b2_y)
    sheet.via("m3", "tm1", xmt_up - 0.82, b2_y - 0.82, xmt_up + 0.82, b2_y + 0.82)

    # series zero: the rppd lies across between B2 and TB, a head on each strap
    zero_x = xmt_up + 1.5
    zero_y = b2_y + 2.05
    tb_y = zero_y + 2.43 + 1.7
    sheet.place(kit.cell("rppd", w=f"{ZERO_WIDTH:g}u", l=f"{ZERO_LENGTH:g}u", b="0"), zero_x, zero_y)
    for head, strap, low in ((zero_y - 0.28, b2_y, True), (zero_y + ZERO_LENGTH + 0.28, tb_y, False)):
        sheet.cuts("m1", zero_x + 0.02, head - 0.15, zero_x + ZERO_WIDTH - 0.02, head + 0.15)
        sheet.box("m2", zero_x + 0.02, head + (0.15 if low else -0.15), zero_x + ZERO_WIDTH - 0.02, strap + (-0.82 if low else 0.82))
        sheet.via("m2", "tm1", zero_x + 0.02, strap - 0.82, zero_x + ZERO_WIDTH - 0.02, strap + 0.82)
    sheet.box("tm1", b2_x + 0.8, b2_y - 1.0, zero_x + ZERO_WIDTH - 0.02, b2_y + 1.0)

    # row B: the bank's switches under its array, their gate buses below
    bank_tap = tb_y + 2.0 + BUS_GAP + Row.PITCH * 4 + 0.6
    row_c = bank_tap + TAP_WIDTH + N_TAP_GAP + fine(2 * SWITCH_W) + Row.TRACK + Row.PITCH * 5 + 0.8
    xcv = fixed(kit, sheet, x0, row_c, SIDE_V)
    xcg = fixed(kit, sheet, xcv.x1 + 2 * MIM_RING + 0.6, row_c, fine(math.sqrt(SIDE_G ** 2 - SIDE_U ** 2)))
    # the dummies' tie tabs must keep TopMetal1's space from xcg's plate, whose inset follows its side
    bank_x = xcg.x1 + max(MIM_RING + 0.6, TM1_SPACE + 0.1 - xcg.inset)
    bank, span = switched_array(kit, sheet, bank_x, row_c, SIDE_U, bank_tap, "U", (1, 2, 4, 8, 16), 6.0)
    sheet.box("tm1", bank.exit[0] - 0.82, bank.exit[1], bank.exit[0] + 0.82, tb_y - 1.0)
    sheet.box("tm1", xcv.center()[0] - 1.0, tb_y - 1.0, bank.exit[0] + 0.82, tb_y + 1.0)
    for unit in (xcv, xcg):
        strap_down(sheet, unit, tb_y)
    for k in range(5):
        y = bus_y(bank_tap, k)
        sheet.box("m2", T_SPINES[k] - 0.15, y - 0.125, span[1], y + 0.125)

    # supplies of row B and C: VSSA to the left spine, VINT up the margin to the bottom plates
    for y in (bank_tap + 0.5, ties["VSSA"][1]):
        sheet.box("m2", VSSA_SPINE - 0.3, y - 0.25, span[0] + 0.75 if y > core_y + 2 else ties["VSSA"][0] + 0.5, y + 0.25)
    sheet.via("m1", "m2", ties["VSSA"][0] + 0.05, ties["VSSA"][1] - 0.25, ties["VSSA"][0] + 0.5, ties["VSSA"][1] + 0.25)
    sheet.via("m1", "m2", ties["ring"][0] - 0.3, ties["ring"][1] - 0.25, ties["ring"][0] + 0.3, ties["ring"][1] + 0.25)
    sheet.via("m1", "m2", ties["VINT"][0] + 0.05, ties["VINT"][1] - 0.25, ties["VINT"][0] + 0.5, ties["VINT"][1] + 0.25)
    sheet.box("m2", VINT_SPINE - 0.3, ties["VINT"][1] - 0.25, ties["VINT"][0] + 0.5, ties["VINT"][1] + 0.25)
    sheet.via("m2", "m4", VINT_SPINE - 0.3, ties["VINT"][1] - 0.25, VINT_SPINE + 0.3, ties["VINT"][1] + 0.25)
    sheet.via("m4", "m5", xcv.x0 - 0.55, xcv.y0 + 2.0, xcv.x0 - 0.05, xcv.y0 + 6.0)
    sheet.box("m4", VINT_SPINE - 0.4, xcv.y0 + 2.0, xcv.x0 - 0.05, xcv.y0 + 6.0)
    sheet.via("m2", "m5", xcg.x0 - 0.55, xcg.y0 + 2.0, xcg.x0 - 0.05, xcg.y0 + 2.5)
    sheet.box("m2", VSSA_SPINE - 0.3, xcg.y0 + 2.0, xcg.x0 - 0.05, xcg.y0 + 2.5)
    sheet.via("m2", "m3", VSSA_SPINE - 0.3, xcg.y0 + 2.0, VSSA_SPINE + 0.3, xcg.y0 + 2.5)
    for y in (bank_tap + 0.5, ties["VSSA"][1]):
        sheet.via("m2", "m3", VSSA_SPINE - 0.3, y - 0.25, VSSA_SPINE + 0.3, y + 0.25)

    # row D: the range copies' fixed part to VINT in two plates, and the gate filter's capacitor
    row_d = row_c + bank.height + 1.2
    side_rv = fine(SIDE_V * math.sqrt(RANGE_SCALE / 2))
    xcrv = [fixed(kit, sheet, x0, row_d, side_rv)]
    xcrv.append(fixed(kit, sheet, xcrv[0].x1 + 2 * MIM_RING + 0.6, row_d, side_rv))
    xcf = fixed(kit, sheet, xcrv[1].x1 + 2 * MIM_RING + 0.6, row_d, FILTER_CAP_SIDE)
    sheet.box("m5", xcrv[0].x1, xcrv[0].y0 - MIM_RING, xcrv[1].x0, xcrv[0].y1 + MIM_RING)
    y_mid = xcrv[0].center()[1]
    sheet.box("tm1", xcrv[0].plate()[2], y_mid - 1.0, xcrv[1].plate()[0], y_mid + 1.0)
    sheet.via("m4", "m5", xcrv[0].x0 - 0.55, xcrv[0].y0 + 2.0, xcrv[0].x0 - 0.05, xcrv[0].y0 + 6.0)
    sheet.box("m4", VINT_SPINE - 0.4, xcrv[0].y0 + 2.0, xcrv[0].x0 - 0.05, xcrv[0].y0 + 6.0)
    d_top = max(unit.y1 for unit in (*xcrv, xcf)) + MIM_RING

    # right corridor: RG and VSSA on Metal3, CT on TopMetal1
    east = max(xcf.x1 + MIM_RING, bank_x + bank.width)
    rg_x, vssa_x, ct_x = east + 1.5, east + 3.0, east + 5.2
    sheet.box("tm1", xcf.plate()[2], xcf.y0 + 10.0, rg_x + 0.82, xcf.y0 + 12.0)
    sheet.via("m3", "tm1", rg_x - 0.82, xcf.y0 + 10.0, rg_x + 0.82, xcf.y0 + 11.64)
    sheet.box("m3", rg_x - 0.15, 3.85, rg_x + 0.15, xcf.y0 + 10.5)
    sheet.via("m2", "m5", xcf.x1 + 0.05, xcf.y0 + 2.0, xcf.x1 + 0.55, xcf.y0 + 2.5)
    sheet.box("m2", xcf.x1 + 0.05, xcf.y0 + 2.0, vssa_x + 0.15, xcf.y0 + 2.5)
    sheet.via("m2", "m3", vssa_x - 0.15, xcf.y0 + 2.0, vssa_x + 0.15, xcf.y0 + 2.5)

    # row E: the range copies' switches, the rest of their fixed part to VSSA
    ct_y = d_top + 2.1
    sheet.box("tm1", xcrv[1].center()[0] - 1.0, xcrv[1].plate()[3] - 1.0, xcrv[1].center()[0] + 1.0, ct_y + 1.0)
    range_tap = ct_y + 2.0 + BUS_GAP + Row.PITCH * 4 + 0.6
    row_f = range_tap + TAP_WIDTH + N_TAP_GAP + fine(1.5 * SWITCH_W) + Row.TRACK + Row.PITCH * 5 + 0.8
    xcrg_side = fine(math.sqrt((SIDE_G ** 2 - SIDE_U ** 2) * RANGE_SCALE))
    xcrg = fixed(kit, sheet, xcf.x1 + MIM_RING - xcrg_side - 2 * MIM_RING, ct_y + 3.2, xcrg_side)
    row_f = max(row_f, xcrg.y1 + MIM_RING + 1.5)
    strap_down(sheet, xcrg, ct_y + 1.0)
    sheet.via("m4", "m5", xcrg.x1 + 0.05, xcrg.y0 + 2.0, xcrg.x1 + 0.55, xcrg.y0 + 2.5)
    sheet.box("m4", xcrg.x1 + 0.05, xcrg.y0 + 2.0, vssa_x + 0.15, xcrg.y0 + 2.5)
    sheet.via("m3", "m4", vssa_x - 0.15, xcrg.y0 + 2.0, vssa_x + 0.15, xcrg.y0 + 2.5)
    sheet.box("m3", vssa_x - 0.15, 0.3, vssa_x + 0.15, xcrg.y0 + 2.5)

    copies, range_span = switched_array(kit, sheet, x0, row_f, SIDE_R, range_tap, "R", (0.75, 1.5, 3, 6, 12), 8.0)
    sheet.box("tm1", copies.exit[0] - 0.82, ct_y, copies.exit[0] + 0.82, copies.exit[1])
    sheet.box("tm1", xcrv[1].center()[0] - 1.0, ct_y - 1.0, ct_x + 0.82, ct_y + 1.0)
    sheet.box("tm1", ct_x - 0.82, 0.3, ct_x + 0.82, ct_y + 1.0)
    for k in range(5):
        y = bus_y(range_tap, k)
        sheet.box("m2", T_SPINES[k] - 0.15, y - 0.125, range_span[0] + 40.0, y + 0.125)
        sheet.box("m3", T_SPINES[k] - 0.15, bus_y(bank_tap, k) - 0.15, T_SPINES[k] + 0.15, y + 0.15)
        for y_bus in (y, bus_y(bank_tap, k)):
            sheet.box("v2", T_SPINES[k] - 0.095, y_bus - 0.095, T_SPINES[k] + 0.095, y_bus + 0.095)
        sheet.label(f"T{k}", "m3", T_SPINES[k], (y + bus_y(bank_tap, k)) / 2)
    sheet.box("m2", VSSA_SPINE - 0.3, range_tap + 0.25, range_span[0] + 0.75, range_tap + 0.75)
    sheet.via("m2", "m3", VSSA_SPINE - 0.3, range_tap + 0.25, VSSA_SPINE + 0.3, range_tap + 0.75)
    sheet.box("m3", VSSA_SPINE - 0.3, 0.3, VSSA_SPINE + 0.3, range_tap + 0.75)
    sheet.box("m4", VINT_SPINE - 0.4, ties["VINT"][1] - 0.25, VINT_SPINE + 0.4, xcrv[0].y0 + 6.0)

    # row A's own ties: VSSA along the bottom, CT and RG into the corridor
    width = ct_x + 1.5
    sheet.box("m2", 0.3, 0.3, width - 0.3, 0.9)
    sheet.via("m2", "m3", VSSA_SPINE - 0.3, 0.3, VSSA_SPINE + 0.3, 0.9)
    sheet.via("m2", "m3", vssa_x - 0.15, 0.3, vssa_x + 0.15, 0.9)
    for x_tap in xmt_taps:
        sheet.via("m1", "m2", x_tap + 0.1, 0.3, x_tap + 0.9, 0.9)
    sheet.box("m1", small_x - 0.9, 0.3, small_x - 0.1, small_tap + 0.5)
    sheet.via("m1", "m2", small_x - 0.9, 0.3, small_x - 0.1, 0.9)
    ct_bend = xmt_x1 + 3.8
    sheet.via("m3", "m4", ct_bend - 0.15, ct_track - 0.15, ct_bend + 0.15, ct_track + 0.15)
    sheet.box("m4", ct_bend - 0.15, 1.2, ct_bend + 0.15, ct_track)
    sheet.box("m4", ct_bend - 0.15, 1.05, ct_x + 0.82, 1.35)
    sheet.via("m4", "tm1", ct_x - 0.82, 1.05, ct_x + 0.82, 2.69)
    riser(sheet, xmt_x1 + 3.8, [ct_track, nrow.track(0)])
    sheet.box("m2", xmt_x1 + 3.65, nrow.track(0) - 0.125, small_x, nrow.track(0) + 0.125)
    rg_y = 4.0
    sheet.box("m2", halves[0].pads[0] - 0.4, rg_y - 0.15, rg_x + 0.15, rg_y + 0.15)
    sheet.via_at("m2", "m3", rg_x, rg_y)
    riser(sheet, halves[0].pads[0] - 0.25, [rg_y, xmt.gate_bar()])
    sheet.box("m2", rg_end[0] - 0.15, rg_end[1] - 0.25, rg_end[0] + 0.15, rg_y)
    sheet.via("m1", "m2", rg_end[0] - 0.15, rg_end[1] - 0.25, rg_end[0] + 0.15, rg_end[1] + 0.25)

    ports = {"A2": risers["A"], "B2": risers["B2"], "B1": risers["B1"], "A3": risers["A3"]}
    for name, (x, y_low, y_high) in ports.items():
        sheet.label(name, "m3", x, (y_low + y_high) / 2)
    for net in ("VSSA", "VINT"):
        sheet.label(net, "m1", ties[net][0] + 1.5, ties[net][1])
    return finish(kit, library, top, sheet, path)


def finish(kit, library, top, sheet, path):
    cells = kit.export(library)
    for name, x, y, flip, turn in sheet.placed:
        top.add(gdstk.Reference(cells[name], (x, y), rotation=math.pi / 2 if turn else 0, x_reflection=flip))
    library.add(top)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
    return top.bounding_box()


if __name__ == "__main__":
    (left, bottom), (right, top) = build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/integ2.gds")
    print(f"integ2: {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2")
