from pathlib import Path

import pya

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

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "layout" / "core.gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# WIRING (um)
RISER = 0.2
PAD = 0.29
CUT = 0.19
TRACK = 0.3
TRACK_PITCH = 0.6
TRUNK = 0.5
SUPPLY_TRUNK = 1.0
TRUNK_SPACE = 0.7
CLEAR = 0.7              # device edge to its channel, room for a gate head
RAIL = 1.0
SUPPLIES = ("VDD", "VSS")

layout = pya.Layout()
layout.dbu = 0.001
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        pcells[key] = cell
    return pcells[key]


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


class Sheet:
    def __init__(self, name):
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))

    def via(self, x, y, cut, lower, upper):
        self.rect(lower, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect(cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.rect(upper, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def via1(self, x, y):
        self.via(x, y, VIA1, METAL1, METAL2)

    def stack(self, x, y, top=METAL3):
        """Stacked vias from Metal1, with landings above the minimum area."""
        self.via1(x, y)
        self.rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.via2(x, y)
        if top == METAL4:
            self.rect(METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.via(x, y, VIA3, METAL3, METAL4)

    def via2(self, x, y):
        self.via(x, y, VIA2, METAL2, METAL3)

    def label(self, layer, x, y, text):
        self.cell.shapes(layout.layer(*LABEL[layer])).insert(pya.DText(text, x, y))


# DEVICES

class Mos:
    """A kit MOS PCell; strips alternate source and drain from the left."""

    def __init__(self, name, kind, w, l, nets, ng=1):
        self.name, self.height = name, w / ng
        self.source, self.gate, self.drain = nets
        self.cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.strips = [box.center().x for box in boxes(self.cell, METAL1)]
        self.gates = [box.center().x for box in boxes(self.cell, GATPOLY)]
        self.width = boxes(self.cell, ACTIV)[0].width()
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise RuntimeError(f"{name}: the PCell drew {len(self.strips)} strips and {len(self.gates)} gates")

    def terminals(self):
        for index, x in enumerate(self.strips):
            yield (self.source if index % 2 == 0 else self.drain), x, "strip"
        for x in self.gates:
            yield self.gate, x, "gate"


class Chain(Mos):
    """Series sections of one gate in a multi-gate PCell, inner diffusions left unwired.

    The drain is the right-hand strip, or the left-hand one when flipped."""

    def __init__(self, name, kind, w, l, nets, sections, flipped=False):
        super().__init__(name, kind, w * sections, l, nets, ng=sections)
        self.flipped = flipped

    def terminals(self):
        left, right = (self.drain, self.source) if self.flipped else (self.source, self.drain)
        yield left, self.strips[0], "strip"
        yield right, self.strips[-1], "strip"
        for x in self.gates:
            yield self.gate, x, "gate"


def gate_head(sheet, x, edge, direction):
    """Poly tab, contact and Metal1 pad past the end of a gate; returns the pad's inner edge."""
    def box(layer, half, near, far):
        sheet.rect(layer, x - half, edge + direction * near, x + half, edge + direction * far)
    box(GATPOLY, 0.15, 0.0, 0.60)
    box(CONT, 0.08, 0.37, 0.53)
    box(METAL1, PAD / 2, 0.32, 0.58)
    return edge + direction * 0.32


# CHANNELS AND ROWS

class Track:
    def __init__(self, net):
        self.net, self.xs, self.y = net, [], None


class Tracks:
    def __init__(self, *nets):
        self.tracks = [Track(net) for net in nets]

    def find(self, net):
        return next((track for track in self.tracks if track.net == net), None)


class Rail:
    def __init__(self, net, kind):
        self.net, self.kind, self.y, self.span = net, kind, None, None


class Gap:
    """Empty space; risers cross it only where through is set."""

    def __init__(self, height, through=False):
        self.height, self.through = height, through


class Row:
    def __init__(self, devices, gap=None, bulk=None):
        # pSD reaches 0.18 um past a PMOS, and two pSD edges must be 0.31 um apart.
        self.devices, self.gap, self.bulk = devices, gap or (0.7 if bulk else 0.6), bulk
        self.x = self.y = None

    @property
    def height(self):
        return max(device.height for device in self.devices)

    @property
    def length(self):
        return sum(device.width for device in self.devices) + self.gap * (len(self.devices) - 1)

    def positions(self):
        x = self.x
        for device in self.devices:
            yield device, x
            x += device.width + self.gap


def reachable(elements, index, step):
    """The rail and the first group of tracks that a riser can reach from the row at index, going one way."""
    found, group = [], False
    position = index + step
    while 0 <= position < len(elements) and not isinstance(elements[position], Row):
        element = elements[position]
        if isinstance(element, Rail):
            found.append(element)
            break
        if isinstance(element, Gap) and not element.through:
            break
        if isinstance(element, Tracks) and not group:
            found.append(element)
            group = True
        position += step
    return found


def build(sheet, elements, y):
    """Stack the elements from y up, place the devices and wire each terminal into a channel beside its row."""

    # NETS TO CHANNELS
    plan = []
    for index, row in enumerate(elements):
        if not isinstance(row, Row):
            continue
        sides = sorted(((abs(elements.index(item) - index), step, item) for step in (-1, 1)
                        for item in reachable(elements, index, step)), key=lambda entry: entry[0])
        sides = [(step, item) for _, step, item in sides]
        for device, x in row.positions():
            for net, offset, kind in device.terminals():
                if net is None:
                    continue
                target = next(((step, item) for step, item in sides
                               if isinstance(item, Rail) and item.net == net or isinstance(item, Tracks) and item.find(net)), None)
                if target is None:
                    target = next(((step, item) for step in (-1, 1) for s, item in sides if s == step and isinstance(item, Tracks)), None)
                    if target is None:
                        raise RuntimeError(f"{device.name}: no channel beside its row can take {net}")
                    target[1].tracks.append(Track(net))
                plan.append((row, device, x + offset, net, kind, target))
        for step, item in sides:
            if isinstance(item, Rail):
                span = (row.x - 0.5, row.x + row.length + 0.5)
                item.span = span if item.span is None else (min(item.span[0], span[0]), max(item.span[1], span[1]))

    # HEIGHTS
    for element in elements:
        if isinstance(element, Row):
            element.y = y + CLEAR
            y += element.height + 2 * CLEAR
        elif isinstance(element, Tracks):
            for track in element.tracks:
                track.y = y + 0.35
                y += TRACK_PITCH
            y += 0.1 if element.tracks else 0.0
        elif isinstance(element, Rail):
            element.y = y + 0.3
            y += RAIL + 0.6
        else:
            y += element.height

    # DEVICES AND RISERS
    for element in elements:
        if isinstance(element, Row):
            for device, x in element.positions():
                sheet.place(device.cell, x, element.y)
    for row, device, x, net, kind, (step, item) in plan:
        edge = row.y + (device.height if step > 0 else 0.0)
        if kind == "gate":
            start = gate_head(sheet, x, edge, step)
        else:
            sheet.rect(METAL1, x - RISER / 2, row.y, x + RISER / 2, row.y + device.height)
            start = edge
        if isinstance(item, Rail):
            end = item.y + RAIL / 2
        else:
            track = item.find(net)
            end = track.y
            track.xs.append(x)
            sheet.via1(x, end)
        sheet.rect(METAL1, x - RISER / 2, start, x + RISER / 2, end)

    # RAILS AND WELLS
    for rail in rails_of(elements):
        left, right = rail.span
        sheet.place(pcell("ptap1" if rail.kind == "p" else "ntap1", w=f"{right - left:.3f}u", l=f"{RAIL:g}u"), left, rail.y)
    wells = []
    for index, row in enumerate(elements):
        if isinstance(row, Row) and row.bulk:
            well = pya.DBox(row.x - 0.5, row.y - 0.5, row.x + row.length + 0.5, row.y + row.height + 0.5)
            for step in (-1, 1):
                for item in reachable(elements, index, step):
                    if isinstance(item, Rail) and item.net == row.bulk:
                        well += pya.DBox(item.span[0] - 0.3, item.y - 0.3, item.span[1] + 0.3, item.y + RAIL + 0.3)
            wells.append((row.bulk, well))

    # Wells of one net that nearly touch become one box, so that no notch is left between them.
    merged = True
    while merged:
        merged = False
        for n, (net, box) in enumerate(wells):
            for m in range(n + 1, len(wells)):
                other_net, other = wells[m]
                if other_net == net and box.enlarged(0.7, 0.7).overlaps(other):
                    wells[n] = (net, box + other)
                    del wells[m]
                    merged = True
                    break
            if merged:
                break
    for net, box in wells:
        sheet.rect(NWELL, box.left, box.bottom, box.right, box.top)
    return y


def tracks_of(elements):
    return [track for element in elements if isinstance(element, Tracks) for track in element.tracks]


def rails_of(elements):
    return [element for element in elements if isinstance(element, Rail)]


def finish(sheet, elements, trunks, edge=None, ports=()):
    """Draw the tracks and rail ends, out to their net's trunk or, for a port, to x = edge."""
    for track in tracks_of(elements):
        xs = list(track.xs)
        if track.net in trunks:
            xs.append(trunks[track.net])
            sheet.via2(trunks[track.net], track.y)
        if track.net in ports:
            xs.append(edge)
        left, right = min(xs) - PAD / 2, max(max(xs) + PAD / 2, min(xs) + 0.6)
        sheet.rect(METAL2, left, track.y - TRACK / 2, right, track.y + TRACK / 2)
    for rail in rails_of(elements):
        middle = rail.y + RAIL / 2
        if rail.net in trunks:
            x = trunks[rail.net]
            sheet.rect(METAL1, x - PAD / 2, middle - 0.3, rail.span[0] + 0.5, middle + 0.3)
            sheet.stack(x, middle)
        elif rail.net in ports:
            sheet.rect(METAL1, edge, middle - 0.3, rail.span[0] + 0.5, middle + 0.3)


def trunk_points(elements, trunks):
    points = {}
    for track in tracks_of(elements):
        if track.net in trunks:
            points.setdefault(track.net, []).append(track.y)
    for rail in rails_of(elements):
        if rail.net in trunks:
            points.setdefault(rail.net, []).append(rail.y + RAIL / 2)
    return points


def draw_trunks(sheet, trunks, points):
    for net, ys in points.items():
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
        x = trunks[net]
        sheet.rect(METAL3, x - width / 2, min(ys) - PAD / 2, x + width / 2, max(ys) + PAD / 2)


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


# RESISTORS AND CAPACITORS

class Bus:
    """Metal4 lines that carry the resistor and capacitor nets to the trunks."""

    def __init__(self, sheet, nets, y):
        self.sheet = sheet
        self.y = {net: y - n * TRACK_PITCH for n, net in enumerate(nets)}
        self.lines = []

    def drop(self, net, x, y):
        """A Metal1 line from (x, y) down to the bus line of net."""
        self.sheet.rect(METAL1, x - RISER / 2, self.y[net], x + RISER / 2, y)
        self.sheet.stack(x, self.y[net], top=METAL4)
        self.lines.append((net, x, self.y[net]))

    def reach(self, net, x, y):
        """A Metal3 line from a landing at (x, y) to the bus line of net."""
        self.sheet.rect(METAL3, x - TRACK / 2, self.y[net], x + TRACK / 2, y)
        self.sheet.via(x, self.y[net], VIA3, METAL3, METAL4)
        self.lines.append((net, x, self.y[net]))

    def rise(self, net, x, y):
        """The same from a Metal1 head, over whatever Metal1 lies between."""
        self.sheet.stack(x, y)
        self.reach(net, x, y)

    def finish(self, trunks):
        points, reach = {}, {}
        for net, x, y in self.lines:
            reach[net, y] = max(reach.get((net, y), x), x)
        for (net, y), x in reach.items():
            self.sheet.rect(METAL4, trunks[net] - PAD / 2, y - TRACK / 2, x, y + TRACK / 2)
            self.sheet.via(trunks[net], y, VIA3, METAL3, METAL4)
            points.setdefault(net, []).append(y)
        return points


def heads(cell):
    return boxes(cell, METAL1)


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


def capacitor(sheet, bus, x, y, side, top_net, bottom_net="VSS", floor=None):
    """A cap_cmim whose plates reach Metal3 below its lower edge; returns its top.

    With floor set, the bottom plate goes down to the Metal1 rail at that height instead."""
    sheet.place(pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)

    # BOTTOM PLATE
    if floor is None:
        sheet.rect(METAL5, x + 0.4, y - 2.6, x + 1.6, y)
        sheet.place(pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), x + 1.0, y - 2.0)
        bus.reach(bottom_net, x + 1.0, y - 2.0)
    else:
        sheet.rect(METAL5, x + 0.4, floor - 0.6, x + 1.6, y)
        sheet.place(pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2), x + 1.0, floor)

    # TOP PLATE
    sheet.rect(TOPMETAL1, x + side - 1.84, y - 4.5, x + side, y + 1.0)
    sheet.place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                      vt1_columns=1, vt1_rows=1), x + side - 0.92, y - 3.6)
    bus.reach(top_net, x + side - 0.92, y - 3.6)
    return y + side + 0.6


# CORE

def main():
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

    # Move the origin to the lower left corner.
    box = sheet.cell.dbbox()
    sheet.cell.transform(pya.DTrans(-box.left, -box.bottom))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")


main()
