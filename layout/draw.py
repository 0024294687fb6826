import os
import sys

import pya

LIBRARY = "SG13_dev"
OUTPUT = "build/gds"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
NWELL = (31, 0)
TOPMETAL1 = (126, 0)

# nmos and pmos strips as the PCell draws them for l = 0.5u
FINGER_PITCH = 0.88
STRIP = 0.16
STRIP_OFFSET = 0.07
POLY_OFFSET = 0.34
GATE_LENGTH = 0.5
POLY_OVERHANG = 0.18


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Sheet:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, LIBRARY, {k: v for k, v in params.items()})
            if cell is None:
                sys.exit(f"error: no PCell {kind} in {LIBRARY}; set KLAYOUT_PATH to the kit's klayout folder")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def rect(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def via1(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def write(self):
        os.makedirs(OUTPUT, exist_ok=True)
        self.layout.write(os.path.join(OUTPUT, self.name + ".gds"))


def gate_contacts(sheet, x1, x2, y, fingers, above=False):
    """Poly bar from the gate ends at y, with a contact over each finger."""
    sign = 1 if above else -1
    sheet.rect(GATPOLY, x1, y, x2, y + sign * 0.3)
    for x in fingers:
        sheet.rect(CONT, x - 0.08, y + sign * 0.07, x + 0.08, y + sign * 0.23)
    sheet.rect(METAL1, x1, y + sign * 0.01, x2, y + sign * 0.29)


def finger_centres(x0, fingers, mirror=False):
    """Gate centres of a MOS PCell placed at x0 (mirrored about its origin if asked)."""
    centres = [POLY_OFFSET + GATE_LENGTH / 2 + i * FINGER_PITCH for i in range(fingers)]
    return [x0 - c if mirror else x0 + c for c in centres]


def strip_centres(x0, fingers, mirror=False):
    centres = [STRIP_OFFSET + STRIP / 2 + i * FINGER_PITCH for i in range(fingers + 1)]
    return [x0 - c if mirror else x0 + c for c in centres]


TRACK = 0.6


class ResistorRow:
    """Straight rhigh or rppd units in one row, each unit a PCell of the same size."""

    def __init__(self, sheet, kind, width, lengths, x0, y0, gap):
        self.sheet = sheet
        self.width = width
        self.pitch = width + gap
        self.x0 = x0
        self.y0 = y0
        self.lengths = lengths
        for i, length in enumerate(lengths):
            unit = sheet.pcell(kind, w=f"{width}u", l=f"{length}u", b=0)
            sheet.place(unit, self.x(i) - width / 2, y0)

    def x(self, i):
        return self.x0 + i * self.pitch + self.width / 2

    def head(self, i, top):
        """Centre y of a unit's Metal1 head."""
        return self.y0 + self.lengths[i] + 0.28 if top else self.y0 - 0.28

    def bridge(self, i, j, top):
        y = self.head(i, top)
        self.sheet.hwire(METAL1, self.x(i), self.x(j), y, 0.26)

    def stub(self, i, top, y, width=0.8):
        """Metal1 from a unit's head to y, with two vias to a Metal2 track there."""
        end = y + 0.15 if y > self.head(i, top) else y - 0.15
        self.sheet.vwire(METAL1, self.x(i), self.head(i, top), end, width)
        self.sheet.via1(self.x(i) - 0.21, y)
        self.sheet.via1(self.x(i) + 0.21, y)

    def link(self, i, j, top, y):
        self.stub(i, top, y)
        self.stub(j, top, y)
        self.sheet.hwire(METAL2, min(self.x(i), self.x(j)) - 0.4, max(self.x(i), self.x(j)) + 0.4, y, TRACK)


def mim(sheet, side, x0, y0, bottom_x, top_x):
    """cap_cmim of side um at x0, y0 with both plates brought to Metal1 stacks above its upper edge."""
    cap = sheet.pcell("cmim", w=f"{side}u", l=f"{side}u")
    sheet.place(cap, x0, y0)
    edge = y0 + side + 0.6

    bottom = sheet.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    bottom_y = edge + 0.25
    sheet.place(bottom, bottom_x, bottom_y)

    # the top plate leaves the MIM on TopMetal1 and comes down clear of the bottom plate's Metal5
    top = sheet.pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                      vt1_columns=1, vt1_rows=1)
    top_y = edge + 1.2
    sheet.place(top, top_x, top_y)
    sheet.vwire(TOPMETAL1, top_x, y0 + side - 2, top_y, 1.64)
    return bottom_y, top_y


def draw_tnet():
    sheet = Sheet("tnet")

    # resistor array, 1R1p 1R1n 2R2p 2R2n from the centre out, R2 in 2 units and R1 in 4
    pattern = "A B C D B A A B D C B A".split()
    r1 = 21.4 / 4
    r2 = 9.8 / 2
    length = {"A": r1, "B": r1, "C": r2, "D": r2}
    units = ["dummy"] + pattern + ["dummy"]
    row = ResistorRow(sheet, "rhigh", 2.0, [length.get(u, r1) for u in units], 0.0, 0.0, 0.9)

    def at(letter, k):
        return [i for i, u in enumerate(units) if u == letter][k]

    a = [at("A", k) for k in range(4)]
    b = [at("B", k) for k in range(4)]
    c = [at("C", k) for k in range(2)]
    d = [at("D", k) for k in range(2)]

    # series links above the array
    top = [6.5, 7.5, 8.5, 9.5]
    row.link(a[3], a[2], True, top[0])
    row.link(a[1], a[0], True, top[0])
    row.link(b[0], b[1], True, top[1])
    row.link(b[2], b[3], True, top[1])
    row.link(c[0], c[1], True, top[2])
    row.link(d[1], d[0], True, top[3])

    # series links below the array and the nets that leave it
    row.bridge(a[2], a[1], False)
    row.link(b[1], b[2], False, -1.2)
    buses = {"tn": -2.2, "tp": -3.2, "outn": -4.2, "outp": -5.2}
    row.stub(b[0], False, buses["tn"])
    row.stub(d[0], False, buses["tn"])
    row.stub(a[3], False, buses["tp"])
    row.stub(c[1], False, buses["tp"])
    row.stub(a[0], False, buses["outn"])
    row.stub(b[3], False, buses["outp"])
    sheet.vwire(METAL1, row.x(c[0]), row.head(c[0], False), -1.2, 0.5)
    sheet.vwire(METAL1, row.x(d[1]), row.head(d[1], False), -1.2, 0.5)
    sheet.label(METAL1_LABEL, "inp", row.x(c[0]), -1.0)
    sheet.label(METAL1_LABEL, "inn", row.x(d[1]), -1.0)

    left = row.x(0) - 2.0
    right = row.x(len(units) - 1) + 2.0
    centre = (row.x(0) + row.x(len(units) - 1)) / 2

    # capacitors below the buses, p on the left and n on the right
    side = 14.0
    cap_y = -7.6 - side - 0.6
    cap_p_x = row.x(0) - row.width / 2 + 0.6
    cap_n_x = row.x(len(units) - 1) + row.width / 2 - 0.6 - side
    between = row.pitch / 2
    cp_bottom_x = row.x(1) + between
    cp_top_x = row.x(3) + between
    cn_bottom_x = row.x(9) + between
    cn_top_x = row.x(11) + between
    cp_bottom_y, cp_top_y = mim(sheet, side, cap_p_x, cap_y, cp_bottom_x, cp_top_x)
    cn_bottom_y, cn_top_y = mim(sheet, side, cap_n_x, cap_y, cn_bottom_x, cn_top_x)

    drops = [("tp", cp_bottom_x, cp_bottom_y), ("outn", cp_top_x, cp_top_y),
             ("tn", cn_bottom_x, cn_bottom_y), ("outp", cn_top_x, cn_top_y)]

    # M1 pair side by side, mirrored about the array's centre
    mos = sheet.pcell("nmos", w="6u", l="0.5u", ng=2)
    mos_y = -9.6
    drain_p = centre - row.pitch
    drain_n = centre + row.pitch
    mos_p_x = drain_p - FINGER_PITCH - STRIP_OFFSET - STRIP / 2
    mos_n_x = drain_n + FINGER_PITCH + STRIP_OFFSET + STRIP / 2
    sheet.place(mos, mos_p_x, mos_y)
    sheet.place(mos, mos_n_x, mos_y, mirror=True)
    drops += [("tp", drain_p, mos_y + 2.8), ("tn", drain_n, mos_y + 2.8)]

    for net, x, y in drops:
        sheet.vwire(METAL1, x, buses[net], y, 0.3)
        sheet.via1(x, buses[net])
    for net, y in buses.items():
        xs = [x for n, x, _ in drops if n == net]
        xs += [row.x(i) for i in {"tn": (b[0], d[0]), "tp": (a[3], c[1]), "outn": (a[0],), "outp": (b[3],)}[net]]
        sheet.hwire(METAL2, min(xs) - 0.4, max(xs) + 0.4, y, TRACK)
        sheet.label(METAL2_LABEL, net, min(xs), y)

    # gate bar below both devices, sources joined on Metal2
    gates = finger_centres(mos_p_x, 2) + finger_centres(mos_n_x, 2, mirror=True)
    gate_contacts(sheet, min(gates) - 0.25, max(gates) + 0.25, mos_y - POLY_OVERHANG, gates)
    sheet.label(METAL1_LABEL, "vg", centre, mos_y - POLY_OVERHANG - 0.15)
    sources = strip_centres(mos_p_x, 2)[0::2] + strip_centres(mos_n_x, 2, mirror=True)[0::2]
    source_y = mos_y + 1.5
    for x in sources:
        sheet.via1(x, source_y)
    sheet.hwire(METAL2, min(sources) - 0.145, max(sources) + 0.145, source_y, 0.4)
    sheet.label(METAL2_LABEL, "s", centre, source_y)

    # substrate tie under the pair and vss around the cell
    tap_w = 6.0
    tap = sheet.pcell("ptap1", w=f"{tap_w}u", l="1u")
    tap_y = mos_y - POLY_OVERHANG - 0.3 - 1.5
    sheet.place(tap, centre - tap_w / 2, tap_y)
    floor = cap_y - 1.4
    sheet.vwire(METAL1, centre, floor, tap_y + 0.5, 1.0)
    sheet.hwire(METAL1, left - 0.4, right + 0.4, floor, 0.8)
    for i, x in ((0, left), (len(units) - 1, right)):
        sheet.vwire(METAL1, x, floor, row.head(i, True) + 0.13, 0.8)
        sheet.hwire(METAL1, row.x(i), x, row.head(i, True), 0.26)
        sheet.hwire(METAL1, row.x(i), x, row.head(i, False), 0.26)
    sheet.label(METAL1_LABEL, "vss", centre, floor)

    sheet.write()


def draw_cmfb():
    sheet = Sheet("cmfb")

    # one row of 30 um rhigh units: sense pair ABBA between dummies, then the vdd/4 ladder and xrf
    units = ["dummy", "rs1", "rs2", "rs2", "rs1", "dummy"]
    units += ["rd1", "rd1", "rd2", "rd2", "rd3", "rd3", "rd4", "rd4"] + ["rf"] * 10 + ["dummy"]
    row = ResistorRow(sheet, "rhigh", 1.0, [30.0] * len(units), 0.0, 0.0, 0.9)
    last = len(units) - 1

    def gap(i):
        return row.x(i) + row.pitch / 2

    # sense pair
    row.link(1, 4, True, 31.3)
    row.bridge(2, 3, True)
    row.bridge(3, 4, False)

    # ladder and xrf as one snake, except that rd4 ends on vss and rf starts from vd3
    for i in range(6, last - 1):
        if i != 13:
            row.bridge(i, i + 1, (i - 6) % 2 == 0)
    row.link(12, 14, False, -1.2)

    buses = {"outp": -2.2, "outn": -3.2, "cms": -4.2, "vcm": -5.2, "vdd": -6.2, "vss": -7.2}
    stubs = {"outp": [1], "outn": [2], "cms": [3], "vcm": [last - 1], "vdd": [6], "vss": [0, 5, 13, last]}
    for net, indices in stubs.items():
        for i in indices:
            row.stub(i, False, buses[net])

    # dummies' upper heads to vss, joined to the vss bus past the row's end
    vss_top = 32.3
    for i in (0, 5, last):
        row.stub(i, True, vss_top)
    join_x = row.x(last) + 1.5
    sheet.hwire(METAL2, row.x(0) - 0.4, join_x + 0.4, vss_top, TRACK)
    sheet.vwire(METAL1, join_x, buses["vss"] - 0.15, vss_top + 0.15, 0.8)
    for y in (vss_top, buses["vss"]):
        sheet.via1(join_x - 0.21, y)
        sheet.via1(join_x + 0.21, y)

    # capacitors under the buses, sense feedforward pair on the left and the vcm filter on the right
    edge = -9.5
    cs1_x = row.x(0) - row.width / 2 + 0.6
    cs2_x = cs1_x + 7.0 + 1.6
    cf_x = row.x(last) + row.width / 2 - 0.6 - 28.0
    drops = []
    y1, y2 = mim(sheet, 7.0, cs1_x, edge - 7.6, gap(1), gap(2))
    drops += [("cms", gap(1), y1), ("outp", gap(2), y2)]
    y1, y2 = mim(sheet, 7.0, cs2_x, edge - 7.6, gap(5), gap(6))
    drops += [("cms", gap(5), y1), ("outn", gap(6), y2)]
    y1, y2 = mim(sheet, 28.0, cf_x, edge - 28.6, gap(12), gap(last - 4))
    drops += [("vss", gap(12), y1), ("vcm", gap(last - 4), y2)]

    # error amplifier under the feedforward pair, pmos tops level with each other
    top = edge - 7.6 - 0.6 - 1.5
    tap_x = gap(0) - 0.5
    ref_x = gap(0) + 1.33
    tail_x = ref_x + 2.18
    a_x = gap(4) - 1.03
    b_x = gap(7) - 1.03
    sheet.place(sheet.pcell("ntap1", w="1u", l="4u"), tap_x, top - 4.0)
    sheet.place(sheet.pcell("pmos", w="2u", l="0.5u", ng=1), ref_x, top - 2.0)
    sheet.place(sheet.pcell("pmos", w="20u", l="0.5u", ng=2), tail_x, top - 10.0)
    pair = sheet.pcell("pmos", w="10u", l="0.5u", ng=2)
    sheet.place(pair, a_x, top - 5.0)
    sheet.place(pair, b_x, top - 5.0)
    sheet.rect(NWELL, tap_x - 0.31, top - 10.31, tail_x + 2.37, top + 0.31)
    sheet.rect(NWELL, tail_x + 2.0, top - 5.31, b_x + 2.37, top + 0.31)

    gate_end = top + POLY_OVERHANG
    ref_gates = finger_centres(ref_x, 1) + finger_centres(tail_x, 2)
    gate_contacts(sheet, min(ref_gates) - 0.25, max(ref_gates) + 0.25, gate_end, ref_gates, above=True)
    for x0 in (a_x, b_x):
        gates = finger_centres(x0, 2)
        gate_contacts(sheet, min(gates) - 0.25, max(gates) + 0.25, gate_end, gates, above=True)
    ref_drain = strip_centres(ref_x, 1)[1]
    sheet.vwire(METAL1, ref_drain, top - 0.2, gate_end + 0.1, 0.16)
    sheet.label(METAL1_LABEL, "ib", ref_drain, gate_end + 0.15)

    vdd_y = top - 0.5
    tail_y = top - 1.5
    vdd_x = [gap(0), strip_centres(ref_x, 1)[0]] + strip_centres(tail_x, 2)[0::2]
    tail_taps = [strip_centres(tail_x, 2)[1]] + strip_centres(a_x, 2)[0::2] + strip_centres(b_x, 2)[0::2]
    for x in vdd_x:
        sheet.via1(x, vdd_y)
    sheet.hwire(METAL2, min(vdd_x) - 0.145, max(vdd_x) + 0.145, vdd_y, 0.4)
    for x in tail_taps:
        sheet.via1(x, tail_y)
    sheet.hwire(METAL2, min(tail_taps) - 0.145, max(tail_taps) + 0.145, tail_y, 0.4)
    sheet.label(METAL2_LABEL, "vdd", gap(0), vdd_y)

    # nmos loads under the pair, drains straight below
    n_top = top - 7.0
    load = sheet.pcell("nmos", w="4u", l="0.5u", ng=1)
    sheet.place(load, a_x, n_top - 4.0)
    sheet.place(load, b_x, n_top - 4.0)
    da_x = gap(4)
    cmc_x = gap(7)
    sheet.vwire(METAL1, da_x, n_top - 4.0 - POLY_OVERHANG - 0.1, top - 5.0, 0.3)
    sheet.vwire(METAL1, cmc_x, n_top - 0.2, top - 5.0, 0.3)
    sheet.label(METAL1_LABEL, "cmc", cmc_x, n_top + 0.5)
    load_gates = finger_centres(a_x, 1) + finger_centres(b_x, 1)
    gate_contacts(sheet, min(load_gates) - 0.25, max(load_gates) + 0.25, n_top - 4.0 - POLY_OVERHANG, load_gates)
    tap_n_x = gap(9)
    sheet.place(sheet.pcell("ptap1", w="1u", l="4u"), tap_n_x - 0.5, n_top - 4.0)
    vss_y = n_top - 2.0
    vss_x = [strip_centres(a_x, 1)[0], strip_centres(b_x, 1)[0], tap_n_x]
    for x in vss_x:
        sheet.via1(x, vss_y)
    sheet.hwire(METAL2, min(vss_x) - 0.145, max(vss_x) + 0.145, vss_y, 0.4)

    drops += [("vdd", gap(0), top - 1.0), ("cms", gap(4), gate_end + 0.2), ("vcm", gap(7), gate_end + 0.2),
              ("vss", gap(9), n_top - 1.0)]

    for net, x, y in drops:
        sheet.vwire(METAL1, x, buses[net], y, 0.3)
        sheet.via1(x, buses[net])
    for net, y in buses.items():
        xs = [x for n, x, _ in drops if n == net] + [row.x(i) for i in stubs[net]]
        if net == "vss":
            xs.append(join_x)
        sheet.hwire(METAL2, min(xs) - 0.4, max(xs) + 0.4, y, TRACK)
        sheet.label(METAL2_LABEL, net, min(xs), y)

    sheet.write()


VIA_PITCH = 0.5


def via_fill(sheet, x1, y1, x2, y2):
    """Metal1 and Metal2 over the box, joined by as many Via1 as fit."""
    sheet.rect(METAL1, x1, y1, x2, y2)
    sheet.rect(METAL2, x1, y1, x2, y2)
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 0.29) / VIA_PITCH) + 1)
    rows = max(1, int((y2 - y1 - 0.29) / VIA_PITCH) + 1)
    for i in range(columns):
        for j in range(rows):
            x = snap((x1 + x2) / 2 + (i - (columns - 1) / 2) * VIA_PITCH)
            y = snap((y1 + y2) / 2 + (j - (rows - 1) / 2) * VIA_PITCH)
            sheet.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Spines:
    """Vertical Metal1 nets on the right of the cell, reached by Metal2 tracks."""

    def __init__(self, sheet, x0, widths, gap=0.8):
        self.sheet = sheet
        self.x = {}
        self.widths = widths
        self.span = {}
        x = x0
        for net, width in widths.items():
            self.x[net] = x + width / 2
            x += width + gap

    def reach(self, net):
        return self.x[net] + self.widths[net] / 2

    def join(self, net, y, width):
        half = self.widths[net] / 2
        via_fill(self.sheet, self.x[net] - half, y - width / 2, self.x[net] + half, y + width / 2)
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y - width / 2), max(high, y + width / 2))

    def draw(self):
        for net, (low, high) in self.span.items():
            self.sheet.vwire(METAL1, self.x[net], low, high, self.widths[net])
            self.sheet.label(METAL1_LABEL, net, self.x[net], (low + high) / 2)


class MosRow:
    """MOS units side by side on one baseline, ending at a common right edge, with sources and
    drains on Metal2 tracks over the active area and gates on Metal2 buses above it."""

    def __init__(self, sheet, kind, y0, gap=0.7):
        self.sheet = sheet
        self.kind = kind
        self.y0 = y0
        self.gap = gap
        self.items = []
        self.units = []
        self.taps = []

    def add(self, w, l, ng, d, g, s, dummy=False):
        cell = self.sheet.pcell(self.kind, w=f"{w}u", l=f"{l}u", ng=ng)
        activ = cell.dbbox_per_layer(self.sheet.layout.layer(*ACTIV))
        self.items.append(dict(cell=cell, l=l, ng=ng, height=activ.height(), width=activ.width(),
                               d=d, g=g, s=s, dummy=dummy))

    def tap(self, net, length=4.4):
        """Well or substrate tie in line with the units, joined to the track of its net."""
        kind = "ntap1" if self.kind == "pmos" else "ptap1"
        self.items.append(dict(cell=self.sheet.pcell(kind, w="1u", l=f"{length}u"), net=net, length=length))

    def length(self):
        total = 0.0
        for i, item in enumerate(self.items):
            if "net" in item:
                total += 1.0 + (0.4 if i else 0.0) + (1.1 if i + 1 < len(self.items) else 0.0)
            else:
                total += item["width"] + (self.gap if i + 1 < len(self.items) else 0.0)
        return total

    def place(self, right):
        self.left = snap(right - self.length())
        x = self.left
        for i, item in enumerate(self.items):
            if "net" in item:
                x += 0.4 if i else 0.0
                self.sheet.place(item["cell"], x, self.y0 + 0.3)
                self.taps.append((x, item["net"], item["length"]))
                x += 1.0 + 1.1
            else:
                self.sheet.place(item["cell"], x, self.y0)
                self.units.append(dict(item, x=x))
                x += item["width"] + self.gap
        self.right = right

    def top(self):
        return self.y0 + max(u["height"] for u in self.items if "net" not in u)

    def finish(self, right, tracks, buses, spines):
        """tracks: net to (centre above the baseline, width); buses: net to height above the row."""
        self.place(right)
        sheet = self.sheet
        for x, net, length in self.taps:
            y, width = tracks[net]
            low = max(self.y0 + y - width / 2, self.y0 + 0.47)
            high = min(self.y0 + y + width / 2, self.y0 + 0.13 + length)
            via_fill(sheet, x + 0.2, low, x + 0.8, high)

        for unit in self.units:
            pitch = unit["l"] + 0.38
            x0 = unit["x"]
            strips = [x0 + 0.15 + i * pitch for i in range(unit["ng"] + 1)]
            for i, x in enumerate(strips):
                net = unit["s"] if i % 2 == 0 or unit["dummy"] else unit["d"]
                y, width = tracks[net]
                via_fill(sheet, x - 0.145, self.y0 + y - width / 2, x + 0.145, self.y0 + y + width / 2)

            gates = [x0 + 0.34 + unit["l"] / 2 + i * pitch for i in range(unit["ng"])]
            bar = self.y0 + unit["height"] + POLY_OVERHANG
            left = min(gates) - 0.25
            gate_contacts(sheet, left, max(gates) + 0.25, bar, gates, above=True)
            if unit["dummy"]:
                sheet.rect(METAL1, strips[0] - 0.08, bar + 0.01, left + 0.3, bar + 0.29)
                sheet.rect(METAL1, strips[0] - 0.08, bar - 0.3, strips[0] + 0.08, bar + 0.29)
                continue
            stub = gates[len(gates) // 2]
            bus = self.top() + buses[unit["g"]]
            sheet.vwire(METAL1, stub, bar + 0.1, bus, 0.3)
            via_fill(sheet, stub - 0.15, bus - 0.25, stub + 0.15, bus + 0.25)

        for net, (y, width) in tracks.items():
            end = spines.reach(net) if net in spines.x else self.right
            sheet.hwire(METAL2, self.left - 0.2, end, self.y0 + y, width)
            if net in spines.x:
                spines.join(net, self.y0 + y, width)
        for net, height in buses.items():
            stubs = [u["x"] for u in self.units if u["g"] == net and not u["dummy"]]
            end = spines.reach(net) if net in spines.x else self.right
            sheet.hwire(METAL2, min(stubs) - 0.5, end, self.top() + height, 0.5)
            if net in spines.x:
                spines.join(net, self.top() + height, 0.5)
            else:
                sheet.label(METAL2_LABEL, net, min(stubs), self.top() + height)

    def well(self, bottom=None, top=None):
        bottom = self.y0 - 0.31 if bottom is None else bottom
        top = self.top() + 0.31 if top is None else top
        self.sheet.rect(NWELL, self.left - 0.5, bottom, self.right + 0.5, top)


def even_tracks(nets, height, margin=0.2):
    pitch = (height - 2 * margin) / len(nets)
    return {net: (margin + (i + 0.5) * pitch, pitch - 0.45) for i, net in enumerate(nets)}


def interleave(a, b, pairs):
    """ABBA order of pairs of units, so that both sides share a centroid."""
    return [a, b, b, a] * (pairs // 2) + ([a, b] if pairs % 2 else [])


def draw_core_amp():
    sheet = Sheet("core_amp")
    bus = {0: 1.3, 1: 2.3, 2: 3.3}

    # tails in units of ten fingers, ten units a row with a well tie every three
    tails = ["s1"] * 20 + ["s2"] * 15 + ["s3"] * 15
    groups = [tails[i:i + 10] for i in range(0, len(tails), 10)]
    tail_rows = []
    for group in groups:
        row = MosRow(sheet, "pmos", 0.0)
        for i, net in enumerate(group):
            if i % 3 == 0:
                row.tap("vdd")
            row.add(50, 0.5, 10, net, "bp", "vdd")
        row.tap("vdd")
        tail_rows.append(row)
    right = snap(max(row.length() for row in tail_rows) + 2.0)
    widths = {"vdd": 4.0, "vss": 4.0, "s1": 1.6, "s2": 1.6, "s3": 1.6, "bp": 1.0, "nb": 1.0, "ib": 1.0,
              "o1n": 1.6, "o1p": 1.6, "o2n": 1.6, "o2p": 1.6, "outp": 2.0, "outn": 2.0}
    spines = Spines(sheet, right + 1.5, widths)

    # load resistors right of xrf, every stage D A B B A D with each load as two parallel halves
    y = 6.0
    loads = [("o1n", "o1p", 2.0, 9.2), ("o2n", "o2p", 1.0, 5.8), ("outp", "outn", 1.2, 4.4)]
    units = []
    for a, b, width, length in loads:
        units.append(None)
        units += [(width, length, "vss")] + [(width, length, n) for n in (a, b, b, a)] + [(width, length, "vss")]
    segments = 4
    xrf_length = 15.0 / segments
    res_gap = 1.0
    span = segments * 2.0 + sum(1.5 if u is None else u[0] + res_gap for u in units) - res_gap
    x = right - span
    top_base = y + 15.0 + 0.43
    top_buses = {"vss": 1.0, "o1n": 2.6, "o1p": 4.2, "o2n": 5.8, "o2p": 7.4, "outp": 9.0, "outn": 10.6}
    bottom_buses = {"vss": (-1.9, 2.4), "ib": (-3.8, 0.6), "bp": (-4.8, 0.6)}
    sheet.place(sheet.pcell("ptap1", w="1u", l="4u"), x - 2.5, y + 1.0)
    vss_y, vss_width = bottom_buses["vss"]
    via_fill(sheet, x - 2.3, y + vss_y - vss_width / 2, x - 1.7, y + 1.2)
    for net, (height, width) in bottom_buses.items():
        sheet.hwire(METAL2, x - 2.3 if net == "vss" else x, spines.reach(net), y + height, width)
        spines.join(net, y + height, width)

    # xrf, four rhigh segments in series from ib to bp
    xrf = sheet.pcell("rhigh", w="1u", l=f"{xrf_length}u", b=0)
    for i in range(segments):
        sheet.place(xrf, x + i * 2.0, y)
        if i + 1 < segments:
            head = y + xrf_length + 0.28 if i % 2 == 0 else y - 0.28
            sheet.hwire(METAL1, x + i * 2.0 + 0.5, x + (i + 1) * 2.0 + 0.5, head, 0.26)
    for i, net in ((0, "ib"), (segments - 1, "bp")):
        centre = x + i * 2.0 + 0.5
        height, width = bottom_buses[net]
        sheet.vwire(METAL1, centre, y - 0.28, y + height - width / 2, 0.8)
        via_fill(sheet, centre - 0.4, y + height - width / 2, centre + 0.4, y + height + width / 2)
    x += segments * 2.0

    for unit in units:
        if unit is None:
            x += 1.5
            continue
        width, length, net = unit
        sheet.place(sheet.pcell("rppd", w=f"{width}u", l=f"{length}u", b=0), x, y)
        centre = x + width / 2
        stub = 0.8
        bus_y = top_base + top_buses[net]
        sheet.vwire(METAL1, centre, y + length + 0.28, bus_y + 0.3, stub)
        via_fill(sheet, centre - stub / 2, bus_y - 0.3, centre + stub / 2, bus_y + 0.3)
        sheet.vwire(METAL1, centre, y - 0.28, y + vss_y + vss_width / 2, stub)
        via_fill(sheet, centre - stub / 2, y + vss_y - vss_width / 2, centre + stub / 2, y + vss_y + vss_width / 2)
        x += width + res_gap
    for net, height in top_buses.items():
        sheet.hwire(METAL2, right - span, spines.reach(net), top_base + height, 0.6 if net == "vss" else 1.0)
        spines.join(net, top_base + height, 0.6 if net == "vss" else 1.0)

    # sinks, stage 1 and 2 ABBA between dummies, then stage 3 on both sides of the reference
    y = top_base + 14.0
    row = MosRow(sheet, "nmos", y)
    row.tap("vss")
    row.add(10, 0.5, 2, "vss", "vss", "vss", dummy=True)
    for side in interleave("a", "b", 2):
        row.add(20, 0.5, 4, {"a": "o1n", "b": "o1p"}[side], "nb", "vss")
    row.tap("vss")
    for side in interleave("a", "b", 2):
        row.add(15, 0.5, 3, {"a": "o2n", "b": "o2p"}[side], "nb", "vss")
    row.add(10, 0.5, 2, "vss", "vss", "vss", dummy=True)
    row.tap("vss")
    row.finish(right, even_tracks(["vss", "o1n", "o1p", "o2n", "o2p"], 5.0), {"nb": bus[0]}, spines)
    lower_left = [row.left]

    y = row.top() + 5.0
    row = MosRow(sheet, "nmos", y)
    row.tap("vss", 3.4)
    row.add(32, 0.5, 6, "outp", "nb", "vss")
    row.add(8, 0.5, 2, "nb", "nb", "vss")
    row.add(32, 0.5, 6, "outn", "nb", "vss")
    row.tap("vss", 3.4)
    row.finish(right, even_tracks(["vss", "outp", "outn", "nb"], 4.0), {"nb": bus[0]}, spines)
    lower_left.append(row.left)

    # input pairs, each in its own well on its common source, ties at the ends and the centre
    pairs = [("s1", "inp", "inn", "o1n", "o1p", 15, 0.15, 3, 10),
             ("s2", "o1p", "o1n", "o2n", "o2p", 25, 0.13, 5, 4),
             ("s3", "o2n", "o2p", "outp", "outn", 60, 0.13, 12, 2)]
    y = row.top() + 6.0
    for source, gate_a, gate_b, drain_a, drain_b, w, l, ng, count in pairs:
        row = MosRow(sheet, "pmos", y)
        row.tap(source)
        row.add(10, l, 2, source, source, source, dummy=True)
        order = interleave("a", "b", count)
        for i, side in enumerate(order):
            if i == len(order) // 2:
                row.tap(source)
            a = side == "a"
            row.add(w, l, ng, drain_a if a else drain_b, gate_a if a else gate_b, source)
        row.add(10, l, 2, source, source, source, dummy=True)
        row.tap(source)
        row.finish(right, even_tracks([source, drain_a, drain_b], 5.0), {gate_a: bus[0], gate_b: bus[1]}, spines)
        row.well()
        lower_left.append(row.left)
        y = row.top() + 7.5

    # xcf0 to xcf2 in a row left of the pairs, bottom plates on vdd and top plates on bp, both plates
    # reached above the last pair; three units, because one MIM may not exceed 5625 um2
    side = 70.0
    lanes = {"vdd": row.top() + 4.0, "bp": row.top() + 5.0}
    cap_y = lanes["vdd"] - side - 3.5
    for unit in range(3):
        cap_x = snap(min(lower_left) - 2.5 - side - unit * (side + 3.0))
        bottom_y, top_y = mim(sheet, side, cap_x, cap_y, cap_x + 6.0, cap_x + 12.0)
        for net, x_drop, y_drop in (("vdd", cap_x + 6.0, bottom_y), ("bp", cap_x + 12.0, top_y)):
            sheet.vwire(METAL1, x_drop, y_drop, lanes[net] + 0.3, 0.6)
            via_fill(sheet, x_drop - 0.3, lanes[net] - 0.3, x_drop + 0.3, lanes[net] + 0.3)
            sheet.hwire(METAL2, x_drop - 0.3, spines.reach(net), lanes[net], 0.6)
            spines.join(net, lanes[net], 0.6)

    # reference, sink bias, cmc device and the last unit of xmt3 under the tails, all in one well
    well_bottom = y - 0.31
    row = MosRow(sheet, "pmos", y)
    row.tap("vdd")
    row.add(5, 0.5, 1, "ib", "ib", "vdd")
    row.add(50, 0.5, 10, "nb", "bp", "vdd")
    row.add(50, 0.5, 10, "s3", "bp", "vdd")
    row.tap("vdd")
    row.add(40, 0.2, 4, "s3", "cmc", "vdd")
    row.tap("vdd")
    row.finish(right, even_tracks(["vdd", "ib", "s3", "nb"], 5.0), {"ib": bus[0], "bp": bus[1], "cmc": bus[2]},
               spines)
    y = row.top() + 5.0

    left = right
    for group, row in zip(groups, tail_rows):
        row.y0 = y
        row.finish(right, even_tracks(["vdd"] + sorted(set(group)), 5.0), {"bp": bus[0]}, spines)
        left = min(left, row.left)
        y = row.top() + 3.5
    sheet.rect(NWELL, left - 0.5, well_bottom, right + 0.5, row.top() + 0.31)

    spines.draw()
    sheet.write()


CELLS = {"tnet": draw_tnet, "cmfb": draw_cmfb, "core_amp": draw_core_amp}


for draw in CELLS.values():
    draw()
