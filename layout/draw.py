import os
import sys

import pya

LIBRARY = "SG13_dev"
OUTPUT = "build/gds"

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


CELLS = {"tnet": draw_tnet, "cmfb": draw_cmfb}

for draw in CELLS.values():
    draw()
