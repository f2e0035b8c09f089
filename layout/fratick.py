import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import *  # noqa: E402,F403

import pya  # noqa: E402

import buffer  # noqa: E402
import core  # noqa: E402
import oscillator  # noqa: E402

# FLOORPLAN (um)
EDGE = 1.0               # outermost metal to the macro's boundary
LANE = 3.0               # the core's supply leads, which end as the VDD and VSS pins
VSS_LANE = EDGE + LANE / 2
VDD_LANE = VSS_LANE + LANE + 1.5
RING = 1.0               # substrate tie ring around the core
RING_CLEAR = 3.0
RING_LEFT = VDD_LANE + LANE / 2 + 1.5
SUPPLY_RUN = 2.0
SIGNAL_RUN = 0.5
RUN_PITCH = 3.0
JOG_PITCH = 1.5
BLOCK_GAP = 10.0         # oscillator to buffer
PIN_WIDTH = {"VREF": 1.0, "OUT": 2.0}
BOUNDARY = (189, 4)      # prBoundary
VIA_PITCH = 0.5


class Placed:
    """A block's sheet placed in the top cell, with its labelled stubs in the top cell's coordinates."""

    def __init__(self, top, sheet, name):
        self.sheet, self.name = sheet, name
        box = sheet.cell.dbbox()
        sheet.cell.transform(pya.DTrans(-box.left, -box.bottom))
        self.box = sheet.cell.dbbox()
        self.stubs = sheet.labels()
        self.x = self.y = None
        self.top = top

    def place(self, x, y):
        self.x, self.y = x - self.box.left, y - self.box.bottom
        self.top.cell.insert(pya.DCellInstArray(self.sheet.cell.cell_index(), pya.DTrans(self.x, self.y)))

    @property
    def width(self):
        return self.box.width()

    @property
    def bottom(self):
        return self.y + self.box.bottom

    @property
    def upper(self):
        return self.y + self.box.top

    def stub(self, net):
        """The x, width and y range of a labelled stub."""
        if net not in self.stubs:
            raise RuntimeError(f"{self.name} has no label {net}")
        _, _, box = self.stubs[net]
        return self.x + box.center().x, box.width(), self.y + box.bottom, self.y + box.top


def via3_array(sheet, x, y, width, height):
    """Via3 cuts filling a Metal3 to Metal4 overlap of the given size.

    The pitch keeps the 0.29 um space that arrays of more than three rows and columns need (V3.b1)."""
    columns = max(1, int((width - 0.2) // VIA_PITCH))
    rows = max(1, int((height - 0.2) // VIA_PITCH))
    for column in range(columns):
        for row in range(rows):
            cx = x + (column - (columns - 1) / 2) * VIA_PITCH
            cy = y + (row - (rows - 1) / 2) * VIA_PITCH
            sheet.rect(VIA3, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    sheet.rect(METAL3, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    sheet.rect(METAL4, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def drop(sheet, x, width, low, end, drop_width=None):
    """A block's Metal3 stub carried out below the block, then down on Metal4 to y = end."""
    vertical(sheet, METAL3, x, width, low - 1.4, low + 0.2)
    via3_array(sheet, x, low - 0.8, width, 0.8)
    vertical(sheet, METAL4, x, drop_width or width, low - 1.2, end)


def vertical(sheet, layer, x, width, y1, y2):
    sheet.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(sheet, layer, y, width, x1, x2, ends=0.0):
    sheet.rect(layer, min(x1, x2) - ends, y - width / 2, max(x1, x2) + ends, y + width / 2)


def ring(sheet, box):
    """Four ptap strips around a box, joined on Metal1 at the corners; returns the strips' outer box."""
    outer = box.enlarged(RING_CLEAR + RING, RING_CLEAR + RING)
    inner = box.enlarged(RING_CLEAR, RING_CLEAR)
    strips = [
        (outer.left, outer.bottom, outer.width(), RING),
        (outer.left, inner.top, outer.width(), RING),
        (outer.left, inner.bottom + 1.0, RING, inner.height() - 2.0),
        (inner.right, inner.bottom + 1.0, RING, inner.height() - 2.0),
    ]
    for x, y, width, height in strips:
        sheet.place(pcell("ptap1", w=f"{width:.3f}u", l=f"{height:.3f}u"), x, y)
    for x in (outer.left, inner.right):
        sheet.rect(METAL1, x, outer.bottom, x + RING, outer.top)
    return outer


# TOP LEVEL

def draw():
    sheet = Sheet("fratick")
    core_block = Placed(sheet, core.draw(), "core")
    osc = Placed(sheet, oscillator.draw(), "oscillator")
    buf = Placed(sheet, buffer.draw(), "buffer")

    # CHANNEL
    # Each run below the oscillator and the buffer has its own Metal3 track, so that the
    # buffer's supply current meets the others only at the pins.
    runs = [("VDD", osc), ("VSS", osc), ("VDD", buf), ("VSS", buf), ("Q", osc)]
    run_y = [EDGE + 1.5 + n * RUN_PITCH for n in range(len(runs))]
    channel_top = run_y[-1] + 3.5

    # BLOCKS
    osc_x = RING_LEFT
    osc.place(osc_x, channel_top)
    buf.place(osc_x + osc.width + BLOCK_GAP, channel_top)

    # Trunk ends below the core, from the top: VSS, VDD, then the jogs of ICHG, PB and NB.
    jogs = ("ICHG", "PB", "NB")
    jog_y = {net: osc.upper + 2.0 + n * JOG_PITCH for n, net in enumerate(reversed(jogs))}
    vdd_y = max(jog_y.values()) + 1.0 + RUN_PITCH
    vss_y = vdd_y + RUN_PITCH
    ring_bottom = vss_y + SUPPLY_RUN / 2 + 1.0
    core_block.place(RING_LEFT + RING + RING_CLEAR, ring_bottom + RING + RING_CLEAR)
    core_box = pya.DBox(core_block.x + core_block.box.left, core_block.bottom,
                        core_block.x + core_block.box.right, core_block.upper)
    outer = ring(sheet, core_box)

    # CORE TO OSCILLATOR
    for net in jogs:
        x, width, low, _ = core_block.stub(net)
        target, target_width, _, target_top = osc.stub(net)
        y = jog_y[net]
        vertical(sheet, METAL3, x, width, low + 0.5, y)
        via3_array(sheet, x, y, width, 0.5)
        horizontal(sheet, METAL4, y, SIGNAL_RUN, x, target, ends=0.25)
        via3_array(sheet, target, y, target_width, 0.5)
        vertical(sheet, METAL3, target, target_width, y, target_top - 0.5)

    # CORE SUPPLY
    # The core's trunks go on down as Metal4 lanes at the macro's left edge, which end as the pins.
    for net, lane, y in (("VSS", VSS_LANE, vss_y), ("VDD", VDD_LANE, vdd_y)):
        x, width, low, _ = core_block.stub(net)
        vertical(sheet, METAL3, x, width, low + 0.5, y)
        via3_array(sheet, x, y, width, SUPPLY_RUN)
        horizontal(sheet, METAL4, y, SUPPLY_RUN, lane, x, ends=width / 2)
        top = y + SUPPLY_RUN / 2
        if net == "VSS":
            top = outer.bottom + RING
        vertical(sheet, METAL4, lane, LANE, 0.0, top)

    # RING TIE
    sheet.rect(METAL1, VSS_LANE - LANE / 2, outer.bottom, outer.left + RING, outer.bottom + RING)
    sheet.place(pcell("via_stack", b_layer="Metal1", t_layer="Metal4", vn_columns=4, vn_rows=2),
                VSS_LANE, outer.bottom + RING / 2)

    # CHANNEL RUNS
    lanes = {"VDD": VDD_LANE, "VSS": VSS_LANE}
    for (net, block), y in zip(runs, run_y):
        x, width, low, _ = block.stub(net)
        run = SUPPLY_RUN if net in lanes else SIGNAL_RUN
        drop(sheet, x, width, low, y)
        via3_array(sheet, x, y, width, run)
        if net in lanes:
            target, target_width = lanes[net], LANE
        else:
            target, target_width, target_low, _ = buf.stub("IN")
            drop(sheet, target, target_width, target_low, y)
        horizontal(sheet, METAL3, y, run, x, target, ends=max(width, target_width) / 2)
        via3_array(sheet, target, y, target_width, run)
    sheet.label(METAL3, osc.stub("Q")[0], run_y[runs.index(("Q", osc))], "q")

    # PINS
    pins = {"VDD": (VDD_LANE, LANE), "VSS": (VSS_LANE, LANE)}
    for net, block in (("VREF", osc), ("OUT", buf)):
        x, width, low, _ = block.stub(net)
        drop(sheet, x, width, low, 0.0, max(width, PIN_WIDTH[net]))
        pins[net] = (x, max(width, PIN_WIDTH[net]))
    for net, (x, width) in pins.items():
        sheet.label(METAL4, x, 0.5, net)

    # INNER NETS
    # Labels that the benches reach under a layout fault, named as signoff names the nets of
    # an extracted cell.
    for net in ("capa", "capb"):
        metal, point, _ = osc.stubs[net]
        sheet.label(metal, osc.x + point.x, osc.y + point.y, f"xosc_{net}")

    # BOUNDARY
    # The pins end on the lower edge, and the other three edges lie EDGE beyond the metal.
    box = sheet.cell.dbbox()
    sheet.rect(BOUNDARY, box.left - EDGE, box.bottom, box.right + EDGE, box.top + EDGE)
    return sheet, (core_block, osc, buf)


if __name__ == "__main__":
    macro, blocks = draw()
    for block in blocks:
        write(block.sheet, block.name)
    write(macro, "fratick")
