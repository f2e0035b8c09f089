"""The drawing framework shared by the block scripts: the kit's PCells, rows of devices,
channels of tracks, rails and trunks, and the Metal4 bus for resistors and capacitors."""
from pathlib import Path

import pya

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
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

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

    def labels(self):
        """Each label of the sheet's own cell: its layer, the point and the tallest box of its metal under it."""
        found = {}
        for metal, text_layer in LABEL.items():
            shapes = list(self.cell.shapes(layout.layer(*metal)).each())
            for shape in self.cell.shapes(layout.layer(*text_layer)).each():
                if not shape.is_text():
                    continue
                point = pya.DPoint(shape.dtext.x, shape.dtext.y)
                under = [other.dbbox() for other in shapes if other.dbbox().contains(point)]
                if not under:
                    raise RuntimeError(f"{self.cell.name}: the label {shape.dtext.string} lies on no {metal} shape")
                found[shape.dtext.string] = (metal, point, max(under, key=lambda box: box.height()))
        return found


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


BUILD = Path(__file__).resolve().parent.parent / "build" / "layout"


def write(sheet, name):
    """Write a sheet and the cells under it to build/layout/NAME.gds, with its origin at its lower left corner."""
    box = sheet.cell.dbbox()
    if box.left != 0 or box.bottom != 0:
        sheet.cell.transform(pya.DTrans(-box.left, -box.bottom))
    options = pya.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(sheet.cell.cell_index())
    path = BUILD / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um")
    return path
