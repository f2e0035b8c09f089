import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import *  # noqa: E402,F403

import pya  # noqa: E402

# DEVICE SIZES (um)
CAP_SIDE = 61.1          # xcapa and xcapb
PAIR = (1.0, 4.0)        # one finger of xinp or xinn
TAIL = (1.0, 8.0)        # one of the 14 fingers of xtail
TAIL_ROWS = 7            # two fingers a row
LOAD = (0.5, 0.5)        # diodes, cross pair and copies
SINK = (0.3, 0.5)
SWITCH = (0.3, 0.13)     # also the enable gates and the latch inverter's NMOS
MINIMUM = (0.15, 0.13)
OUTPUT_P = (0.3, 0.3)
RESET_SECTIONS = 16
LATCH_P = (0.6, 0.13)    # NOR and latch inverter PMOS

# SHORT GATES
STRAP = 0.2              # poly strap past the channel
STRAP_CLEAR = 0.07       # poly to Activ
HEAD_SHIFT = 0.45        # drain strip to the moved gate head
LIFT = 0.1               # Activ of a 0.15 um chain to its gate heads

# FLOORPLAN (um)
STUB = 2.0               # VDD and VSS trunks
BLOCK_GAP = 1.5
SPINE_CLEAR = 0.8        # a block's port edge to the outermost trunk
CAP_BOTTOM = 4.5         # the top plate's landing hangs this far below the capacitor
PLATE_LINE = 0.6

# COMPARATOR CELL (um)
MIDDLE = 11.0            # centre line of the quad and the loads
HALF_WIDTH = 11.5        # centre line to the port edge
WIRE = 0.2               # local Metal1 and Metal2
BANK_Y = 1.8             # lowest tail row
TAIL_PITCH = 1.6         # leaves room between rows for the poly bridges
QUAD_GAP = 0.6           # between the quad's rows, for the drain crossing
DRAIN_OFFSET = 0.88      # quad drains from the centre line, under the load's left and right strips
DEVICE_GAP = 0.6
ENDCAP = 0.18            # poly past Activ
BAR = 0.16               # poly bars joining the load gates
SIDE_TAP = 0.45          # substrate taps beside the loads
SIDE_LINE = 0.39         # VSS beside the loads, as tall as the taps' Metal1
TAIL_SPACE = 0.9         # the tail line to its neighbours
WELL_CLEAR = 0.66        # PMOS Activ to NMOS Activ across the well edge

# Trunks from the axis outwards, each pair at mirror-image places. ICHG lies on the axis.
SPINE = (("PB", "NB"), ("VREF", "qlatch"), ("VSS", "VDD"), ("resetbar", "setbar"), ("qbar", "Q"),
         ("ena", "enb"), ("reset", "set"), ("capa", "capb"))
TOP_PORTS = ("ICHG", "PB", "NB")
BOTTOM_PORTS = ("VDD", "VSS", "VREF", "Q")


# SHORT DEVICES

straps = {}


class Short(Mos):
    """A single gate under 0.5 um long, whose head is moved past the drain strip on a poly strap.

    The kit draws the strips of such a gate too close to it for a head beside a riser.
    A strap on each side of the row, 0.07 um clear of the Activ, carries the gate out."""

    def __init__(self, name, kind, w, l, nets):
        super().__init__(name, kind, w, l, nets)
        key = (kind, w, l)
        if key not in straps:
            straps[key] = strapped(self.cell, self.strips[-1], f"osc_{kind}_{w:g}_{l:g}".replace(".", "p"))
        self.cell, self.gates, self.width, self.height = straps[key]


def strapped(device, drain, name):
    active = boxes(device, ACTIV)[0]
    gate = boxes(device, GATPOLY)[0]
    lift = STRAP + STRAP_CLEAR - active.bottom
    head = drain + HEAD_SHIFT
    cell = layout.create_cell(name)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, lift)))
    top = lift + active.top + STRAP_CLEAR
    for y in (0.0, top):
        cell.shapes(layout.layer(*GATPOLY)).insert(pya.DBox(gate.left, y, head + 0.15, y + STRAP))
    return cell, [head], head + 0.15, top + STRAP


class Narrow(Chain):
    """A chain of 0.15 um sections, lifted so that its gate heads clear the 0.3 um contact pads."""

    def __init__(self, name, kind, w, l, nets, sections):
        super().__init__(name, kind, w, l, nets, sections)
        active = boxes(self.cell, ACTIV)[0]
        device = self.cell
        self.cell = layout.create_cell(f"osc_{name}_chain")
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, LIFT)))
        self.height = active.top + 2 * LIFT

        # The inner strips take no riser, so each is widened to the minimum Metal1 area.
        for x in self.strips[1:-1]:
            self.cell.shapes(layout.layer(*METAL1)).insert(pya.DBox(x - RISER / 2, 0.0, x + RISER / 2, self.height))


def bridge(sheet, elements):
    """Join the via pads of one track that stand too close together, as a diode's gate and drain do."""
    for track in tracks_of(elements):
        xs = sorted(track.xs)
        for left, right in zip(xs, xs[1:]):
            if right - left < PAD + 0.18:
                sheet.rect(METAL1, left, track.y - PAD / 2, right, track.y + PAD / 2)


# BLOCKS

class Block:
    """A sheet whose port lines end at x = edge, placed as a mirrored pair about the axis."""

    def __init__(self, sheet, edge, top, lines):
        self.sheet, self.edge, self.top, self.lines = sheet, edge, top, lines


def port_lines(elements, ports):
    lines = [(track.net, METAL2, track.y) for track in tracks_of(elements) if track.net in ports]
    return lines + [(rail.net, METAL1, rail.y + RAIL / 2) for rail in rails_of(elements) if rail.net in ports]


# HAND-PLACED DEVICES

class Placement:
    """A device placed with its cell between x and x + width, mirrored about its own middle if asked."""

    def __init__(self, sheet, device, x, y, mirrored=False):
        if mirrored:
            trans = pya.DTrans(pya.DTrans.M90, x + device.width, y)
            self.strips = [x + device.width - strip for strip in device.strips]
            self.gates = [x + device.width - gate for gate in device.gates]
        else:
            trans = pya.DTrans(x, y)
            self.strips = [x + strip for strip in device.strips]
            self.gates = [x + gate for gate in device.gates]
        sheet.cell.insert(pya.DCellInstArray(device.cell.cell_index(), trans))
        active = boxes(device.cell, ACTIV)[0]
        self.left, self.right = x, x + device.width
        self.bottom, self.top = y, y + device.height
        self.active_bottom, self.active_top = y + active.bottom, y + active.top
        self.middle = y + active.center().y


def wire(sheet, layer, points, width=WIRE):
    """A Manhattan path through the points, each segment carried half a width past its ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        sheet.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def poly_contact(sheet, x, y):
    sheet.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    sheet.rect(METAL1, x - WIRE / 2, y - 0.13, x + WIRE / 2, y + 0.13)


def short_head(sheet, x, edge, direction):
    """A gate head on the strap of a Short device, closer than gate_head() because the strap already clears the Activ."""
    def box(layer, half, near, far):
        sheet.rect(layer, x - half, edge + direction * near, x + half, edge + direction * far)
    box(GATPOLY, 0.15, 0.0, 0.46)
    box(CONT, 0.08, 0.22, 0.38)
    box(METAL1, PAD / 2, 0.17, 0.43)
    return edge + direction * 0.30


def narrow_head(sheet, x, edge, direction, length):
    """A gate head straight off a short gate, whose tab widens 0.1 um past the Activ; returns the pad's middle."""
    sheet.rect(GATPOLY, x - length / 2, edge, x + length / 2, edge + direction * 0.15)
    return short_head(sheet, x, edge + direction * 0.1, direction)


def landing(sheet, x, y):
    """A Via1 on a gate head or a short strip, with Metal1 enough for the minimum area."""
    sheet.via1(x, y)
    sheet.rect(METAL1, x - PAD / 2, y - 0.17, x + PAD / 2, y + 0.17)


def tap(sheet, kind, left, right, y, height):
    sheet.place(pcell(kind, w=f"{right - left:.3f}u", l=f"{height:g}u"), left, y)


# COMPARATOR
# The cell is drawn by hand about x = MIDDLE: the tail bank at the bottom, the input quad
# above it and the loads on top. Each inner net runs on a few microns of Metal1 between
# its own devices, because at a few hundred nanoamperes every femtofarad adds delay.

def comparator():
    sheet = Sheet("comparator")
    lines = []
    middle = MIDDLE
    edge = middle + HALF_WIDTH
    levels = comparator_levels()
    tail_bank(sheet, lines, middle, edge, levels)
    quad = input_quad(sheet, lines, middle, edge, levels)
    loads(sheet, lines, middle, edge, levels, quad)
    return Block(sheet, edge, sheet.cell.dbbox().top, lines)


def comparator_levels():
    """The heights of the cell's rows and lines, from the bottom up."""
    levels = {"rail_low": 0.0, "bank": BANK_Y}
    levels["rail_mid"] = BANK_Y + (TAIL_ROWS - 1) * TAIL_PITCH + TAIL[0] + 0.4  # pSD 0.3 um from the tail gates
    levels["switch"] = levels["rail_mid"] + RAIL + 0.5
    short = Short("xswitch", "nmos", *SWITCH, ("tail_drain", "EN", "tail")).height
    levels["enable_low"] = levels["switch"] + short + 0.3
    levels["tail"] = levels["enable_low"] + TAIL_SPACE
    levels["inn"] = levels["tail"] + TAIL_SPACE
    levels["inp"] = levels["inn"] + TRACK_PITCH
    levels["row2"] = levels["inp"] + 0.45           # lower heads on the INP line
    levels["row1"] = levels["row2"] + PAIR[0] + QUAD_GAP
    quad_top = levels["row1"] + PAIR[0]
    levels["side_tap"] = quad_top + 0.35            # pSD 0.3 um from the quad's gates
    levels["side_vss"] = levels["side_tap"] + SIDE_TAP / 2
    levels["loads"] = quad_top + 1.15               # and from the sinks' gates
    levels["holds"] = levels["loads"] + 1.5         # gate ends 0.18 um past the left bar
    levels["enable_high"] = levels["holds"] + 0.7   # on the holds' heads
    levels["rail_high"] = levels["holds"] + 1.05
    return levels


def rail_port(sheet, lines, net, left, y, edge):
    """A supply rail's Metal1 carried out to the port edge."""
    sheet.rect(METAL1, left, y - 0.3, edge, y + 0.3)
    lines.append((net, METAL1, y))


def signal_port(sheet, lines, net, x, y, edge):
    """A Metal2 port line from a via at x out to the port edge."""
    sheet.rect(METAL2, x - PAD / 2, y - WIRE / 2, edge, y + WIRE / 2)
    lines.append((net, METAL2, y))


def tail_bank(sheet, lines, middle, edge, levels):
    """The tail's fingers in rows of two about a shared drain on the centre line, and the tail switch."""
    unit = Mos("xtail", "nmos", 2 * TAIL[0], TAIL[1], ("VSS", "NB", "tail_drain"), ng=2)
    x = middle - unit.strips[1]
    rows = [Placement(sheet, unit, x, levels["bank"] + n * TAIL_PITCH) for n in range(TAIL_ROWS)]
    first, last = rows[0], rows[-1]

    # RAILS
    low, mid = levels["rail_low"], levels["rail_mid"]
    tap(sheet, "ptap1", first.strips[0] - 0.4, first.strips[2] + 0.4, low, RAIL)
    tap(sheet, "ptap1", middle - HALF_WIDTH + 0.6, middle + HALF_WIDTH - 0.6, mid, RAIL)
    rail_port(sheet, lines, "VSS", middle, low + RAIL / 2, edge)
    rail_port(sheet, lines, "VSS", middle, mid + RAIL / 2, edge)
    for strip in (first.strips[0], first.strips[2]):
        wire(sheet, METAL1, [(strip, low + RAIL / 2), (strip, mid + RAIL / 2)])

    # GATES
    # Poly bridges join the gates row to row, so that NB needs heads on the lowest row only.
    for gate in first.gates:
        for lower, upper in zip(rows, rows[1:]):
            sheet.rect(GATPOLY, gate - 0.15, lower.top, gate + 0.15, upper.bottom)
        gate_head(sheet, gate, first.bottom, -1)
        landing(sheet, gate, first.bottom - 0.45)
    signal_port(sheet, lines, "NB", first.gates[0], first.bottom - 0.45, edge)

    # DRAIN AND SWITCH
    wire(sheet, METAL1, [(middle, first.bottom), (middle, last.top)])
    device = Short("xswitch", "nmos", *SWITCH, ("tail_drain", "EN", "tail"))
    switch = Placement(sheet, device, middle - device.strips[0], levels["switch"])
    sheet.via1(middle, last.middle)
    landing(sheet, middle, switch.middle)
    wire(sheet, METAL2, [(middle, last.middle), (middle, switch.middle)])
    wire(sheet, METAL1, [(switch.strips[1], switch.middle), (switch.strips[1], levels["tail"])])
    sheet.via1(switch.strips[1], levels["tail"])
    landing(sheet, switch.gates[0], short_head(sheet, switch.gates[0], switch.top, 1))
    signal_port(sheet, lines, "EN", switch.gates[0], levels["enable_low"], edge)


def input_quad(sheet, lines, middle, edge, levels):
    """The input pair as a cross-coupled quad (A B over B A) between dummies, drains on the centre line."""
    pair = Mos("xpair", "nmos", *PAIR, ("tail", "IN", "OUT"))
    left_x = middle - DRAIN_OFFSET - pair.strips[1]
    right_x = middle + DRAIN_OFFSET - (pair.width - pair.strips[1])
    dummy_left_x = left_x - DEVICE_GAP - pair.width
    dummy_right_x = right_x + pair.width + DEVICE_GAP
    rows = {}
    for name in ("row2", "row1"):
        y = levels[name]
        rows[name] = (Placement(sheet, pair, dummy_left_x, y), Placement(sheet, pair, left_x, y),
                      Placement(sheet, pair, right_x, y, mirrored=True),
                      Placement(sheet, pair, dummy_right_x, y, mirrored=True))
    dummy_low_left, b_low, a_low, dummy_low_right = rows["row2"]
    dummy_high_left, a_high, b_high, dummy_high_right = rows["row1"]
    gap = (b_low.top + a_high.bottom) / 2

    # DRAINS
    # Left crosses on Metal1 and right on Metal2, with a single crossing at the centre line.
    wire(sheet, METAL1, [(a_high.strips[1], a_high.bottom), (a_high.strips[1], gap),
                         (a_low.strips[1], gap), (a_low.strips[1], a_low.top)])
    sheet.via1(b_high.strips[1], b_high.middle)
    sheet.via1(b_low.strips[1], b_low.middle)
    wire(sheet, METAL2, [(b_high.strips[1], b_high.middle), (middle, b_high.middle),
                         (middle, b_low.middle), (b_low.strips[1], b_low.middle)])

    # TAIL
    for upper in (a_high, b_high):
        wire(sheet, METAL1, [(upper.strips[0], upper.top), (upper.strips[0], levels["tail"])])
        sheet.via1(upper.strips[0], levels["tail"])
    wire(sheet, METAL2, [(a_high.strips[0], levels["tail"]), (b_high.strips[0], levels["tail"])])

    # GATES
    # The lower row's heads point down to the port lines and the upper row's up; INP comes
    # down from the upper head on Metal2, over both rows.
    inp, inn = levels["inp"], levels["inn"]
    above = a_high.top + 0.45
    for device in rows["row2"]:
        gate_head(sheet, device.gates[0], device.bottom, -1)
    for device in rows["row1"]:
        gate_head(sheet, device.gates[0], device.top, 1)
    landing(sheet, a_low.gates[0], inp)
    landing(sheet, a_high.gates[0], above)
    wire(sheet, METAL2, [(a_high.gates[0], above), (a_high.gates[0], inp)])
    signal_port(sheet, lines, "INP", a_high.gates[0], inp, edge)
    wire(sheet, METAL1, [(b_low.gates[0], inp), (b_low.gates[0], inn)])
    sheet.via1(b_low.gates[0], inn)
    signal_port(sheet, lines, "INN", b_low.gates[0], inn, edge)
    landing(sheet, b_high.gates[0], above)
    signal_port(sheet, lines, "INN", b_high.gates[0], above, edge)

    # DUMMIES
    side = levels["side_vss"]
    for low, high in ((dummy_low_left, dummy_high_left), (dummy_low_right, dummy_high_right)):
        outer, inner = low.strips
        wire(sheet, METAL1, [(outer, levels["rail_mid"] + RAIL / 2), (outer, side)])
        wire(sheet, METAL1, [(outer, inp), (inner, inp), (inner, low.bottom)])
        wire(sheet, METAL1, [(inner, high.top), (inner, side)])
        wire(sheet, METAL1, [(high.gates[0], high.top + 0.45), (high.gates[0], side)], PAD)
    return rows


def loads(sheet, lines, middle, edge, levels, quad):
    """The loads and copies as one six-finger PMOS, the mirror left of it, the gain stage right of it and the holds above."""
    y = levels["loads"]
    load = Mos("xload", "pmos", 6 * LOAD[0], LOAD[1], ("VDD", "left", "VDD"), ng=6)
    row = Placement(sheet, load, middle - load.strips[3], y)
    mirror, vdd_left, left, vdd_middle, right, vdd_right, stage = row.strips
    half = LOAD[1] / 2

    # GATE BARS
    # The fingers are copyl, diodel, crossl, crossr, dioder and copyr. The left gates meet on a
    # narrow bar above the row and the right gates on one below it, each passing the end of one
    # gate of the other side and widening only where its own strip contacts it.
    high = row.top + 0.4
    low = y - 0.4
    for n in (0, 1, 3):
        sheet.rect(GATPOLY, row.gates[n] - half, row.top + ENDCAP, row.gates[n] + half, high + BAR)
    for n in (2, 4, 5):
        sheet.rect(GATPOLY, row.gates[n] - half, low - BAR, row.gates[n] + half, y - ENDCAP)
    sheet.rect(GATPOLY, row.gates[0] - half, high, row.gates[3] + half, high + BAR)
    sheet.rect(GATPOLY, row.gates[2] - half, low - BAR, row.gates[5] + half, low)
    for x, bar_y in ((left, high + 0.15), (right, low - 0.15)):
        sheet.rect(GATPOLY, x - 0.15, bar_y - 0.15, x + 0.15, bar_y + 0.15)
        poly_contact(sheet, x, bar_y)

    # LEFT AND RIGHT HOLDS
    hold_y = levels["holds"]
    hold = Mos("xhold", "pmos", *MINIMUM, ("VDD", "EN", "left"))
    holdl = Placement(sheet, hold, left - hold.strips[1], hold_y)
    holdr = Placement(sheet, hold, right - (hold.width - hold.strips[1]), hold_y, mirrored=True)
    quad_top = levels["row1"] + PAIR[0]
    wire(sheet, METAL1, [(left, quad_top), (left, holdl.middle)])
    wire(sheet, METAL1, [(right, quad_top), (right, holdr.middle)])

    # GAIN STAGE
    # Two columns right of the loads, each an NMOS under a PMOS on one poly gate: xsinkswitch
    # under xholds on EN, and xoutn under xoutp on stage.
    stage_switch = Mos("xsinkswitch", "nmos", *SWITCH, ("stage", "EN", "sink_drain"))
    switch = Placement(sheet, stage_switch, row.right + WELL_CLEAR, y + 0.1)
    # The PMOS sit 0.12 um above the well clearance, which keeps their pSD 0.31 um from the loads'.
    column_y = switch.active_top + WELL_CLEAR + 0.12
    holds = Placement(sheet, hold, switch.gates[0] - hold.gates[0], column_y)
    output_p = Mos("xoutp", "pmos", *OUTPUT_P, ("VDD", "stage", "OUT"))
    outp = Placement(sheet, output_p, holds.right + 0.22, column_y)
    output_n = Mos("xoutn", "nmos", *MINIMUM, ("VSS", "stage", "OUT"))
    outn = Placement(sheet, output_n, outp.gates[0] - output_n.gates[0], y + 0.1)
    enable, gain = switch.gates[0], outp.gates[0]
    sheet.rect(GATPOLY, enable - SWITCH[1] / 2, switch.active_top, enable + SWITCH[1] / 2, holds.active_bottom)
    neck = outn.active_top + 0.1
    sheet.rect(GATPOLY, gain - MINIMUM[1] / 2, outn.active_top, gain + MINIMUM[1] / 2, neck + 0.05)
    sheet.rect(GATPOLY, gain - OUTPUT_P[1] / 2, neck, gain + OUTPUT_P[1] / 2, outp.active_bottom)
    stage_y = (switch.active_top + holds.active_bottom) / 2
    poly_contact(sheet, gain, stage_y)
    wire(sheet, METAL1, [(stage, y + 0.25), (switch.strips[0], y + 0.25)])
    sheet.rect(METAL1, holds.strips[0] - WIRE / 2, switch.middle, switch.strips[0] + WIRE / 2, holds.middle)
    wire(sheet, METAL1, [(holds.strips[0], stage_y), (gain + 0.03, stage_y)])

    # ENABLE
    for device in (holdl, holdr):
        landing(sheet, device.gates[0], narrow_head(sheet, device.gates[0], device.active_top, 1, MINIMUM[1]))
    pad = narrow_head(sheet, enable, holds.active_top, 1, MINIMUM[1])
    wire(sheet, METAL1, [(enable, pad), (enable, levels["enable_high"])], PAD)
    sheet.via1(enable, levels["enable_high"])
    signal_port(sheet, lines, "EN", holdl.gates[0], levels["enable_high"], edge)

    # SUPPLY
    rail = levels["rail_high"]
    rail_middle = rail + RAIL / 2
    tap(sheet, "ntap1", row.left + 0.2, outp.right + 0.2, rail, RAIL)
    rail_port(sheet, lines, "VDD", middle, rail_middle, edge)
    for strip in (vdd_left, vdd_middle, vdd_right):
        wire(sheet, METAL1, [(strip, row.middle), (strip, rail_middle)])
    hold_strip = boxes(hold.cell, METAL1)[0]
    for vdd, device in ((vdd_left, holdl), (vdd_right, holdr)):
        sheet.rect(METAL1, min(vdd, device.strips[0]) - WIRE / 2, hold_y + hold_strip.bottom,
                   max(vdd, device.strips[0]) + WIRE / 2, hold_y + hold_strip.top)
    wire(sheet, METAL1, [(holds.strips[1], holds.middle), (outp.strips[0], holds.middle), (outp.strips[0], rail_middle)])
    well_top = rail + RAIL + 0.24
    sheet.rect(NWELL, row.left - 0.31, y - 0.31, row.right + 0.31, well_top)
    sheet.rect(NWELL, row.left - 0.31, hold_y - 0.31, outp.right + 0.44, well_top)
    sheet.rect(NWELL, row.right, column_y - 0.31, outp.right + 0.44, well_top)

    # MIRROR
    # xsinkd and xsink share their source, and their gates meet on a bar above them.
    sink = Mos("xsinks", "nmos", 2 * SINK[0], SINK[1], ("mirror", "mirror", "VSS"), ng=2)
    sinks = Placement(sheet, sink, row.left - WELL_CLEAR - sink.width, y, mirrored=True)
    sink_mirror, sink_source, sink_drain = sinks.strips
    wire(sheet, METAL1, [(mirror, y + 0.15), (sink_mirror, y + 0.15), (sink_mirror, sinks.top + 0.34)])
    sheet.rect(GATPOLY, sinks.gates[1] - SINK[1] / 2, sinks.top + 0.14, sinks.right, sinks.top + 0.48)
    poly_contact(sheet, sink_mirror, sinks.top + 0.31)
    side = levels["side_vss"]
    tap(sheet, "ptap1", sinks.left - 0.5, sinks.right - 0.15, levels["side_tap"], SIDE_TAP)
    wire(sheet, METAL1, [(sink_source, y + 0.15), (sink_source, side)])
    wire(sheet, METAL1, [(quad["row1"][0].strips[0], side), (sink_source, side)], SIDE_LINE)

    # SINK DRAIN
    # The line drops under the gain stage before it turns in, to keep away from the stage wires.
    drain_y = y + 0.75
    under = y - 0.15
    turn = stage + 0.3
    sheet.via1(sink_drain, drain_y)
    landing(sheet, switch.strips[1], under)
    wire(sheet, METAL1, [(sink_drain, y + 0.15), (sink_drain, drain_y)])
    wire(sheet, METAL2, [(sink_drain, drain_y), (turn, drain_y), (turn, under), (switch.strips[1], under)])
    wire(sheet, METAL1, [(switch.strips[1], under), (switch.strips[1], switch.middle)])

    # OUTPUT
    # The output line stands clear of the stage contact between the two columns.
    out_x = gain + 0.43
    sheet.rect(METAL1, outn.strips[1] - 0.08, outn.middle - 0.1, out_x + WIRE / 2, outn.middle + 0.1)
    sheet.rect(METAL1, outp.strips[1] - 0.08, outp.middle - 0.1, out_x + WIRE / 2, outp.middle + 0.1)
    wire(sheet, METAL1, [(out_x, outn.middle), (out_x, outp.middle)])
    sheet.via1(out_x, outn.middle)
    signal_port(sheet, lines, "OUT", out_x, outn.middle, edge)
    tap(sheet, "ptap1", outn.strips[0] + 0.2, outn.strips[0] + 2.6, levels["side_tap"], SIDE_TAP)
    wire(sheet, METAL1, [(outn.strips[0], outn.middle), (outn.strips[0], side)])
    wire(sheet, METAL1, [(outn.strips[0], side), (quad["row1"][3].strips[0], side)], SIDE_LINE)


def reset_string():
    sheet = Sheet("reset_string")
    chain = Row([Narrow("xs", "nmos", *MINIMUM, ("CAP", "GATE", "VSS"), RESET_SECTIONS)])
    chain.x = 0.5

    # The end strips leave downwards, so that no riser stands beside a gate head.
    elements = [Rail("VSS", "p"), Tracks("CAP"), chain, Tracks("GATE")]
    top = build(sheet, elements, 0.0)
    bridge(sheet, elements)
    edge = chain.x + chain.length + 1.0
    finish(sheet, elements, {}, edge=edge, ports=("CAP", "GATE", "VSS"))
    return Block(sheet, edge, top, port_lines(elements, ("CAP", "GATE", "VSS")))


def steer_switch():
    sheet = Sheet("steer_switch")
    row = Row([Short("xsteer", "pmos", *SWITCH, ("ICHG", "GATE", "CAP"))], bulk="VDD")
    row.x = 0.5
    elements = [Tracks("CAP", "ICHG", "GATE"), row, Rail("VDD", "n")]
    top = build(sheet, elements, 0.0)
    bridge(sheet, elements)
    edge = row.x + row.length + 1.0
    finish(sheet, elements, {}, edge=edge, ports=("CAP", "ICHG", "GATE", "VDD"))
    return Block(sheet, edge, top, port_lines(elements, ("CAP", "ICHG", "GATE", "VDD")))


def latch(trunks):
    """The latch, its inverter and the enable gates about x = 0; returns the sheet, its top and its trunk points."""
    sheet = Sheet("latch")
    nmos = Row([
        Short("xena_xnb", "nmos", *SWITCH, ("VSS", "resetbar", "ena_mid")),
        Short("xena_xna", "nmos", *SWITCH, ("ena_mid", "qlatch", "ena")),
        Short("xresetbar_xn", "nmos", *MINIMUM, ("VSS", "reset", "resetbar")),
        Short("xnorq_xna", "nmos", *MINIMUM, ("VSS", "reset", "Q")),
        Short("xnorq_xnb", "nmos", *MINIMUM, ("VSS", "qlatch", "Q")),
        Short("xinv_xn", "nmos", *SWITCH, ("VSS", "Q", "qbar")),
        Short("xnorl_xnb", "nmos", *MINIMUM, ("VSS", "Q", "qlatch")),
        Short("xnorl_xna", "nmos", *MINIMUM, ("VSS", "set", "qlatch")),
        Short("xsetbar_xn", "nmos", *MINIMUM, ("VSS", "set", "setbar")),
        Short("xenb_xna", "nmos", *SWITCH, ("enb_mid", "Q", "enb")),
        Short("xenb_xnb", "nmos", *SWITCH, ("VSS", "setbar", "enb_mid")),
    ])
    pmos = Row([
        Short("xena_xpb", "pmos", *SWITCH, ("VDD", "resetbar", "ena")),
        Short("xena_xpa", "pmos", *SWITCH, ("VDD", "qlatch", "ena")),
        Short("xresetbar_xp", "pmos", *SWITCH, ("VDD", "reset", "resetbar")),
        Short("xnorq_xpa", "pmos", *LATCH_P, ("VDD", "reset", "norq_mid")),
        Short("xnorq_xpb", "pmos", *LATCH_P, ("norq_mid", "qlatch", "Q")),
        Short("xinv_xp", "pmos", *LATCH_P, ("VDD", "Q", "qbar")),
        Short("xnorl_xpb", "pmos", *LATCH_P, ("norl_mid", "Q", "qlatch")),
        Short("xnorl_xpa", "pmos", *LATCH_P, ("VDD", "set", "norl_mid")),
        Short("xsetbar_xp", "pmos", *SWITCH, ("VDD", "set", "setbar")),
        Short("xenb_xpa", "pmos", *SWITCH, ("VDD", "Q", "enb")),
        Short("xenb_xpb", "pmos", *SWITCH, ("VDD", "setbar", "enb")),
    ], bulk="VDD")
    for row in (nmos, pmos):
        row.x = -row.length / 2
    elements = [Rail("VSS", "p"), nmos, Tracks(), Tracks(), pmos, Rail("VDD", "n")]
    top = build(sheet, elements, 0.0)
    bridge(sheet, elements)
    finish(sheet, elements, trunks)
    return sheet, top, trunk_points(elements, trunks)


# PLACEMENT

def spine_positions():
    trunks, x = {"ICHG": 0.0}, TRUNK / 2
    for left, right in SPINE:
        width = STUB if left in SUPPLIES else TRUNK
        x += TRUNK_SPACE + width / 2
        trunks[left], trunks[right] = -x, x
        x += width / 2
    return trunks


def place_pair(sheet, block, x, y, nets, trunks, points):
    """Place a block left of the axis and its mirror image right of it, and run each port line to its trunk."""
    index = block.sheet.cell.cell_index()
    sheet.cell.insert(pya.DCellInstArray(index, pya.DTrans(x, y)))
    sheet.cell.insert(pya.DCellInstArray(index, pya.DTrans(pya.DTrans.M90, -x, y)))
    for port, layer, line_y in block.lines:
        for side, net in ((1, nets[port][0]), (-1, nets[port][1])):
            start, end = side * (x + block.edge), trunks[net]
            end += PAD / 2 if end > start else -PAD / 2
            y_line = y + line_y
            if layer == METAL1:
                sheet.rect(METAL1, start, y_line - 0.3, end, y_line + 0.3)
                sheet.stack(trunks[net], y_line)
            else:
                sheet.rect(METAL2, start, y_line - TRACK / 2, end, y_line + TRACK / 2)
                sheet.via2(trunks[net], y_line)
            points.setdefault(net, []).append(y_line)


class Landings:
    """Stands in for capacitor()'s bus, and keeps where each plate lands on Metal3."""

    def __init__(self):
        self.points = {}

    def reach(self, net, x, y):
        self.points[net] = (x, y)


def mim():
    sheet = Sheet("osc_capacitor")
    landings = Landings()
    capacitor(sheet, landings, 0.0, 0.0, CAP_SIDE, "CAP")
    return sheet, landings.points


# OSCILLATOR

def draw():
    """The oscillator's sheet, with its port labels on Metal3 stubs at the top and bottom edges."""
    sheet = Sheet("oscillator")
    trunks = spine_positions()
    points = {}

    # LATCH
    logic, y, found = latch(trunks)
    sheet.place(logic.cell, 0.0, 0.0)
    for net, ys in found.items():
        points.setdefault(net, []).extend(ys)

    # SWITCHES AND COMPARATORS
    # Every block's port edge faces the spine, capa's side on the left and capb's on the right.
    right = trunks["capa"] - TRUNK / 2 - SPINE_CLEAR
    shared = {net: (net, net) for net in ("VDD", "VSS", "ICHG", "NB")}
    blocks = (
        (reset_string(), {"CAP": ("capa", "capb"), "GATE": ("qbar", "Q"), **shared}),
        (steer_switch(), {"CAP": ("capa", "capb"), "GATE": ("qbar", "Q"), **shared}),
        (comparator(), {"INP": ("capa", "capb"), "INN": ("VREF", "VREF"), "OUT": ("reset", "set"),
                        "EN": ("ena", "enb"), **shared}),
    )
    for block, nets in blocks:
        y += BLOCK_GAP
        place_pair(sheet, block, right - block.edge, y, nets, trunks, points)
        y += block.top

    # CAPACITORS
    # Each top plate lands on its own trunk, and the bottom plates run to VSS on Metal4.
    cap, landings = mim()
    top_x, top_y = landings["CAP"]
    bottom_x, bottom_y = landings["VSS"]
    cap_y = max(CAP_BOTTOM, y - CAP_SIDE)
    cap_x = trunks["capa"] - top_x
    sheet.place(cap.cell, cap_x, cap_y)
    sheet.cell.insert(pya.DCellInstArray(cap.cell.cell_index(), pya.DTrans(pya.DTrans.M90, -cap_x, cap_y)))
    for net in ("capa", "capb"):
        points.setdefault(net, []).append(cap_y + top_y)
    plate_y = cap_y + bottom_y
    for side in (1, -1):
        start = side * (cap_x + bottom_x)
        sheet.rect(METAL4, start, plate_y - PLATE_LINE / 2, trunks["VSS"], plate_y + PLATE_LINE / 2)
    sheet.via(trunks["VSS"], plate_y, VIA3, METAL3, METAL4)
    points["VSS"].append(plate_y)

    # PORT STUBS
    # The stubs are the trunks carried out to the edges, with nothing beyond their ends.
    # PB has no load in the oscillator, so its stub is only 2 um long.
    box = sheet.cell.dbbox()
    points["PB"] = [box.top - 2.0]
    for net in TOP_PORTS:
        points[net].append(box.top - PAD / 2)
    for net in BOTTOM_PORTS:
        points[net].append(box.bottom + PAD / 2)
    for net in SUPPLIES:
        ys = points.pop(net)
        sheet.rect(METAL3, trunks[net] - STUB / 2, min(ys) - PAD / 2, trunks[net] + STUB / 2, max(ys) + PAD / 2)
    draw_trunks(sheet, trunks, points)

    # LABELS
    for net in TOP_PORTS:
        sheet.label(METAL3, trunks[net], box.top - 1.0, net)
    for net in BOTTOM_PORTS:
        sheet.label(METAL3, trunks[net], box.bottom + 1.0, net)
    for net in ("capa", "capb"):
        sheet.label(METAL3, trunks[net], cap_y + top_y + 2.0, net)

    sheet.cell.transform(pya.DTrans(-box.left, -box.bottom))
    return sheet


if __name__ == "__main__":
    write(draw(), "oscillator")
