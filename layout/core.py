import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import *  # noqa: E402,F403

import pya  # noqa: E402

# DEVICE SIZES (um)
PAIR_W = 36.0            # XMA and each XMB
PAIR_L = 4.0
PAIR_FINGERS = 4
K_DEVICES = 8
TAIL_UNITS = 7
UNIT_W = 1.0             # bias unit, 50 nA
UNIT_L = 8.0
MIRROR_W = 6.0           # one series section
MIRROR_L = 10.0
MIRROR_SECTIONS = 4
SHIFT = (2.0, 8.0)       # one section of each shift source and sink
BIAS_R_SEGMENTS = 12
BIAS_R_L = 250.0
RPPD_W = 0.5
SHIFT_R = (50.0, 65)     # l, bends
LIFT_R = (50.0, 39)
CHARGE_R = (49.0, 51)
PEDESTAL_R = (60.35, 30)
OTA_PAIR = (10.0, 8.0)   # one quarter of the quad
OTA_CASCODE = (2.0, 2.0)
OTA_LOAD = (2.0, 10.0)   # one of ten series sections a side
PASS = (80.0, 1.0)
PASS_FINGERS = 8
INJECTOR = (0.3, 2.0)
COPY = (80.0, 10.0)      # one of four series sections a side
COPY_FINGERS = 8
CASCODE = (2.0, 4.0)     # one half of each cascode
CASCODE_DIODE = (1.0, 10.0)
CHAIN_SECTIONS = 10      # OTA load sides and the cascode diode, in series
START_CAP = 10.0         # XCS side
COMP_CAP = 28.0          # xcomp side
SHIFT_CAP = 36.5         # XCC side
LIFT_CAP = 25.8          # XCD side
OUTPUT_CAP = 36.5        # XCO side

# PTAT CELL
CELL_PORTS = ("IN", "OUT", "PB", "NB", "VDD", "VSS")
CELL_SPINE = {"OUT": 0.8, "MID": 2.0, "KD": 3.2, "G": 4.4}
CELL_DEVICES_X = 5.7


def ptat_cell():
    sheet = Sheet("ptat_cell")

    # MIRROR AND SINKS
    # Sections are laid A B B A per pair of sections, so both halves share one centroid.
    # The two sinks flank them in the same way.
    halves = {side: [top] + [f"M{side}{n}" for n in range(1, MIRROR_SECTIONS)] + ["VSS"]
              for side, top in (("A", "MID"), ("B", "KD"))}
    order = []
    for pair in range(MIRROR_SECTIONS // 2):
        order += [("A", 2 * pair), ("B", 2 * pair), ("B", 2 * pair + 1), ("A", 2 * pair + 1)]
    mirror = [Mos(f"XMN{side}{n + 1}", "nmos", MIRROR_W, MIRROR_L, (halves[side][n + 1], "G", halves[side][n]))
              for side, n in order]
    nmos = Row([Mos("XMK1A", "nmos", *SHIFT, ("KA", "NB", "KD")), Mos("XMK2A", "nmos", *SHIFT, ("KB", "NB", "G"))]
               + mirror
               + [Mos("XMK2B", "nmos", *SHIFT, ("VSS", "NB", "KB")), Mos("XMK1B", "nmos", *SHIFT, ("VSS", "NB", "KA"))])

    # PAIR
    devices = []
    for index, role in enumerate("D" + "B" * (K_DEVICES // 2) + "A" + "B" * (K_DEVICES // 2) + "D"):
        if role == "A":
            nets = ("TAIL", "IN", "MID")
        elif role == "B":
            nets = ("TAIL", "OUT", "KD")
        else:
            nets = ("TAIL", "TAIL", "TAIL")
        devices.append(Mos(f"XM{role}{index}", "pmos", PAIR_W, PAIR_L, nets, ng=PAIR_FINGERS))
    pair = Row(devices, bulk="TAIL")

    # TAIL AND SHIFT SOURCES
    tail = [Mos(f"XMT{n + 1}", "pmos", UNIT_W, UNIT_L, ("VDD", "PB", "TAIL")) for n in range(TAIL_UNITS)]
    pmos = Row([Mos("XMS1A", "pmos", *SHIFT, ("SA", "PB", "OUT")), Mos("XMS2A", "pmos", *SHIFT, ("SB", "PB", "MID"))]
               + tail
               + [Mos("XMS2B", "pmos", *SHIFT, ("VDD", "PB", "SB")), Mos("XMS1B", "pmos", *SHIFT, ("VDD", "PB", "SA"))],
               bulk="VDD")

    pair.x = CELL_DEVICES_X
    middle = pair.x + pair.length / 2
    nmos.x = middle - nmos.length / 2
    pmos.x = middle - pmos.length / 2
    elements = [Rail("VSS", "p"), nmos, Tracks("G", "KD", "MID", "NB"), Gap(1.0), Tracks("OUT", "KD", "MID", "IN"),
                pair, Rail("TAIL", "n"), Gap(2.6, through=True), Tracks("PB"), pmos, Rail("VDD", "n")]
    build(sheet, elements, 0.0)
    finish(sheet, elements, CELL_SPINE, edge=0.0, ports=CELL_PORTS)
    points = trunk_points(elements, CELL_SPINE)

    # SHIFT AND LIFT RESISTORS
    # Each capacitor sits over the resistor between the same two nets, and the bus
    # lines cross both resistors just above their heads.
    x, y = pair.x + pair.length + 2.0, 1.0
    bus = Bus(sheet, CELL_SPINE, y + 0.8 + (len(CELL_SPINE) - 1) * TRACK_PITCH)
    for (length, bends), side, top, bottom in ((SHIFT_R, SHIFT_CAP, "OUT", "KD"), (LIFT_R, LIFT_CAP, "MID", "G")):
        resistor = pcell("rppd", w=f"{RPPD_W:g}u", l=f"{length:g}u", b=str(bends))
        sheet.place(resistor, x, y)
        for box, net in zip(heads(resistor), (bottom, top)):
            bus.rise(net, x + box.center().x, y + box.center().y)
        width = boxes(resistor, (128, 0))[0].width()
        capacitor(sheet, bus, x + (width - side) / 2, y + 8.0, side, top, bottom)
        x += width + 0.9

    # OUTPUT CAPACITOR
    # XCO lies over the rows, where its bottom plate on VSS screens them from OUT.
    capacitor(sheet, bus, middle - OUTPUT_CAP / 2, y + 8.0, OUTPUT_CAP, "OUT", floor=elements[0].y + RAIL / 2)

    for net, ys in bus.finish(CELL_SPINE).items():
        points.setdefault(net, []).extend(ys)
    draw_trunks(sheet, CELL_SPINE, points)

    ports = {}
    for track in tracks_of(elements):
        if track.net in CELL_PORTS:
            ports.setdefault(track.net, []).append((METAL2, track.y))
    for rail in rails_of(elements):
        if rail.net in CELL_PORTS:
            ports.setdefault(rail.net, []).append((METAL1, rail.y + RAIL / 2))
    return sheet, ports


# BIAS, OTA AND OUTPUT ROWS

def core_rows():
    unit = (UNIT_W, UNIT_L)
    bias_n = Row([
        Mos("XMN1", "nmos", *unit, ("VSS", "NB", "NB")),
        Mos("XMN2", "nmos", 8 * UNIT_W, UNIT_L, ("RTOP", "NB", "PB"), ng=8),
        Mos("xcascsink", "nmos", *unit, ("VSS", "NB", "casc")),
        Mos("xpass", "nmos", *PASS, ("top", "gate", "drain"), ng=PASS_FINGERS),
    ])
    # Each load side is two chains of five sections, laid as a cross-coupled quad
    # with the drain-end chains in the upper row.
    half = CHAIN_SECTIONS // 2
    ota_upper = Row([
        Chain("xload1", "nmos", *OTA_LOAD, ("ld5", "mirror", "mirror"), half),
        Mos("xcasa", "nmos", *OTA_CASCODE, ("mirror", "diode", "diode")),
        Mos("xcasb", "nmos", *OTA_CASCODE, ("sink", "diode", "gate")),
        Chain("xloadout1", "nmos", *OTA_LOAD, ("lo5", "mirror", "sink"), half, flipped=True),
    ])
    ota_lower = Row([
        Chain("xloadout6", "nmos", *OTA_LOAD, ("VSS", "mirror", "lo5"), half),
        Chain("xload6", "nmos", *OTA_LOAD, ("VSS", "mirror", "ld5"), half, flipped=True),
    ])
    bias_p = Row([
        Mos("XMP1", "pmos", *unit, ("VDD", "PB", "PB")),
        Mos("XMP2", "pmos", *unit, ("VDD", "PB", "NB")),
        Mos("XMS2", "pmos", *unit, ("VDD", "PB", "SU")),
        Mos("XMS1", "pmos", *INJECTOR, ("VDD", "SU", "NB")),
        Mos("xtail", "pmos", 2 * UNIT_W, UNIT_L, ("VDD", "PB", "tail")),
    ], bulk="VDD")
    diode = Row([Chain("xcascdiode", "pmos", *CASCODE_DIODE, ("VDD", "casc", "casc"), CHAIN_SECTIONS)], bulk="VDD")

    # The input pair is a cross-coupled quad, and so is the copy's cascode.
    inp = ("tail", "vp", "diode")
    inn = ("tail", "top", "gate")
    quad_low = Row([Mos("xinp1", "pmos", *OTA_PAIR, inp), Mos("xinn1", "pmos", *OTA_PAIR, inn)], bulk="VDD")
    quad_high = Row([Mos("xinn2", "pmos", *OTA_PAIR, inn), Mos("xinp2", "pmos", *OTA_PAIR, inp)], bulk="VDD")

    # Each copy side is a chain of four sections from its cascode down to VDD, and
    # the sections of the two sides alternate in four rows.
    copy_nets = {side: [top] + [f"{stem}{n}" for n in range(1, 4)] + ["VDD"]
                 for side, top, stem in (("in", "xin", "ci"), ("out", "xout", "co"))}

    def copy(side, n):
        nets = copy_nets[side]
        return Mos(f"xcopy{side}{n}", "pmos", *COPY, (nets[n], "drain", nets[n - 1]), ng=COPY_FINGERS)

    cascode_in, cascode_out = ("xin", "casc", "drain"), ("xout", "casc", "ICHG")
    copy_rows = [
        Row([copy("in", 1), copy("out", 1),
             Mos("xcascin1", "pmos", *CASCODE, cascode_in), Mos("xcascout1", "pmos", *CASCODE, cascode_out)], bulk="VDD"),
        Row([copy("out", 2), copy("in", 2),
             Mos("xcascout2", "pmos", *CASCODE, cascode_out), Mos("xcascin2", "pmos", *CASCODE, cascode_in)], bulk="VDD"),
        Row([copy("in", 3), copy("out", 3)], bulk="VDD"),
        Row([copy("out", 4), copy("in", 4)], bulk="VDD"),
    ]

    return [Rail("VSS", "p"), bias_n, Tracks(), Gap(0.8),
            Tracks(), ota_upper, Rail("VSS", "p"), ota_lower, Tracks(), Gap(1.5),
            Tracks(), bias_p, Rail("VDD", "n"), Gap(1.0),
            Tracks(), quad_low, Rail("VDD", "n"), quad_high, Tracks(), Gap(1.0),
            Tracks(), copy_rows[0], Rail("VDD", "n"), copy_rows[1], Tracks(), Gap(1.0),
            Tracks(), copy_rows[2], Rail("VDD", "n"), copy_rows[3], Tracks(), Gap(1.0),
            Tracks(), diode, Rail("VDD", "n")]



def tie_dummy(sheet, at, y, low, high, side):
    """Both ends of a dummy strip on one Metal1 line beside it; returns the line's x."""
    outer = at + (-0.6 if side < 0 else RPPD_W + 0.6)
    for box in (low, high):
        sheet.rect(METAL1, min(outer, at + box.left), y + box.bottom, max(outer, at + box.right), y + box.top)
    sheet.rect(METAL1, outer - 0.15, y + low.bottom, outer + 0.15, y + high.top)
    return outer


def bias_resistor(sheet, bus, left, y):
    """Twelve straight segments in series with a dummy at each end."""
    pitch = RPPD_W + 0.18
    strip = pcell("rppd", w=f"{RPPD_W:g}u", l=f"{BIAS_R_L:g}u", b="0")
    low, high = heads(strip)
    count = BIAS_R_SEGMENTS + 2
    xs = [left + 1.0 + n * pitch for n in range(count)]
    for x in xs:
        sheet.place(strip, x, y)

    def head(n, box):
        return pya.DBox(xs[n] + box.left, y + box.bottom, xs[n] + box.right, y + box.top)

    # Segment n runs from node n - 1 to node n; node 0 is RTOP and the last node is VSS.
    for n in range(1, count - 2):
        box = high if n % 2 else low
        first, second = head(n, box), head(n + 1, box)
        sheet.rect(METAL1, first.left, first.bottom, second.right, second.top)
    bus.drop("RTOP", head(1, low).center().x, head(1, low).top)
    last, dummy = head(count - 2, low), head(count - 1, low)
    sheet.rect(METAL1, last.left, last.bottom, dummy.right, dummy.top)
    bus.drop("VSS", last.center().x, last.top)

    # DUMMIES
    tie_dummy(sheet, xs[-1], y, low, high, 1)
    bus.drop("VSS", tie_dummy(sheet, xs[0], y, low, high, -1), y + low.bottom)


def output_resistors(sheet, bus, right, y):
    """The charge and pedestal resistors side by side, with a straight dummy at each end; returns left and top."""
    # 0.9 um keeps each resistor's SalBlock 0.42 um from the next and its contacts 0.2 um clear.
    gap = 0.9
    charge = pcell("rppd", w=f"{RPPD_W:g}u", l=f"{CHARGE_R[0]:g}u", b=str(CHARGE_R[1]))
    pedestal = pcell("rppd", w=f"{RPPD_W:g}u", l=f"{PEDESTAL_R[0]:g}u", b=str(PEDESTAL_R[1]))
    dummy = pcell("rppd", w=f"{RPPD_W:g}u", l=f"{CHARGE_R[0]:g}u", b="0")
    places, x = [], right - 0.9
    for cell in (dummy, pedestal, charge, dummy):
        x -= boxes(cell, (128, 0))[0].width()
        places.append(x)
        sheet.place(cell, x, y)
        x -= gap
    dummy_right, pedestal_x, charge_x, dummy_left = places

    def moved(box, at):
        return pya.DBox(at + box.left, y + box.bottom, at + box.right, y + box.top)

    # The pedestal's even bend count puts its foot at the top, which reaches its bus line on Metal3.
    plus, minus = (moved(box, charge_x) for box in heads(charge))
    joint, foot = (moved(box, pedestal_x) for box in heads(pedestal))
    bus.drop("top", plus.center().x, plus.bottom)
    sheet.rect(METAL1, minus.left, min(minus.bottom, joint.bottom), joint.right, max(minus.top, joint.top))
    bus.drop("ped", minus.center().x, minus.bottom)
    bus.rise("VSS", foot.center().x, foot.center().y)

    low, high = heads(dummy)
    for at, side in ((dummy_left, -1), (dummy_right, 1)):
        bus.drop("VSS", tie_dummy(sheet, at, y, low, high, side), y + low.bottom)
    return dummy_left - 1.0, y + max(boxes(cell, (128, 0))[0].top for cell in (charge, pedestal, dummy))

# CORE

def draw():
    """The core's sheet, with its port labels on the Metal3 trunks."""
    sheet = Sheet("core")
    cell, ports = ptat_cell()
    cell_box = cell.cell.dbbox()

    # SPINE
    order = ["RTOP", "ped", "top", "SU", "gate", "VSS", "VDD", "PB", "NB", "casc", "drain", "diode", "mirror", "ld5", "lo5",
             "xin", "xout", "ci1", "ci2", "ci3", "co1", "co2", "co3", "tail", "vp", "N1", "N2", "N3", "ICHG"]
    trunks, x = {}, 0.0
    for net in order:
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
        trunks[net] = x + width / 2
        x += width + TRUNK_SPACE
    rows_x = x + 1.0

    # ROWS
    elements = core_rows()
    for element in elements:
        if isinstance(element, Row):
            element.x = rows_x
    top = build(sheet, elements, 0.0)
    finish(sheet, elements, trunks)
    points = trunk_points(elements, trunks)

    # PTAT CELLS
    chain = ["ped", "N1", "N2", "N3", "vp"]
    for index in range(4):
        y = top + 1.0 - cell_box.bottom + index * (cell_box.height() + 1.0)
        sheet.place(cell.cell, rows_x, y)
        names = {"IN": chain[index], "OUT": chain[index + 1], "PB": "PB", "NB": "NB", "VDD": "VDD", "VSS": "VSS"}
        for port, places in ports.items():
            net = names[port]
            for layer, py in places:
                tx = trunks[net]
                if layer == METAL1:
                    sheet.rect(METAL1, tx - PAD / 2, y + py - 0.3, rows_x, y + py + 0.3)
                    sheet.stack(tx, y + py)
                else:
                    sheet.rect(METAL2, tx - PAD / 2, y + py - TRACK / 2, rows_x, y + py + TRACK / 2)
                    sheet.via2(tx, y + py)
                points.setdefault(net, []).append(y + py)

    # RESISTORS AND CAPACITORS
    # The bias resistor stands beside the PTAT cells, the rest beside the rows below them.
    cells_right = rows_x + cell_box.right
    base = 4.0
    bus = Bus(sheet, ["VSS", "RTOP", "ped", "top", "gate", "SU"], base - 0.5)
    bias_resistor(sheet, bus, cells_right, base + 1.0)
    left, resistors_top = output_resistors(sheet, bus, cells_right, base + 1.0)
    cap_x = left - COMP_CAP - 2.0
    above = capacitor(sheet, bus, cap_x, base + 6.0, COMP_CAP, "gate")
    above = capacitor(sheet, bus, cap_x, above + 6.0, START_CAP, "SU")
    rows_right = max(element.x + element.length for element in elements if isinstance(element, Row))
    if cap_x < rows_right + 2.0 or max(above, resistors_top) > top:
        raise RuntimeError("the resistors and capacitors do not fit beside the rows")
    for net, ys in bus.finish(trunks).items():
        points.setdefault(net, []).extend(ys)

    draw_trunks(sheet, trunks, points)
    for net in ("VDD", "VSS", "ICHG", "PB", "NB", "vp", "ped"):
        sheet.label(METAL3, trunks[net], max(points[net]), net)

    return sheet


if __name__ == "__main__":
    write(draw(), "core")