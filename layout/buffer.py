import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import *  # noqa: E402,F403

# DEVICE SIZES (um)
PREDRIVER_P = (0.6, 0.13)
PREDRIVER_N = (0.3, 0.13)
DRIVER_P = (4.0, 0.13)
DRIVER_N = (2.0, 0.13)
DRIVER_FINGERS = 2

# SPINE
ORDER = ("VSS", "VDD", "IN", "mid", "OUT")
PORTS = ("VDD", "VSS", "IN", "OUT")
WIDE_TRUNK = 2.0         # VDD, VSS and OUT, for the 1 pF edge currents
WIDE_NETS = ("VDD", "VSS", "OUT")
SPREAD = (-0.6, 0.0, 0.6)  # cuts across a wide trunk


class Short(Mos):
    """A minimum-length MOS whose gates are contacted beside the row by gate_taps."""

    def terminals(self):
        for net, x, kind in super().terminals():
            if kind == "strip":
                yield net, x, kind


def gate_taps(sheet, row, channel, step):
    """Contact each gate over its neighbouring source strip, on the side of the channel.

    At 0.13 um a head straight past the gate would sit 0.01 um from the drain's riser.
    The source strips leave the row on the other side, so the column above them is free."""
    for device, x in row.positions():
        edge = row.y + (device.height if step > 0 else 0.0)
        track = channel.find(device.gate)

        def box(layer, x1, near, x2, far):
            sheet.rect(layer, x1, edge + step * near, x2, edge + step * far)

        for index, gate in enumerate(device.gates):
            gate_x = x + gate
            source_x = x + device.strips[index + index % 2]
            box(GATPOLY, gate_x - 0.065, 0.0, gate_x + 0.065, 0.55)
            box(GATPOLY, min(source_x - 0.15, gate_x - 0.065), 0.25, max(source_x + 0.15, gate_x + 0.065), 0.55)
            box(CONT, source_x - 0.08, 0.32, source_x + 0.08, 0.48)
            box(METAL1, source_x - PAD / 2, 0.255, source_x + PAD / 2, 0.545)
            sheet.rect(METAL1, source_x - RISER / 2, edge + step * 0.255, source_x + RISER / 2, track.y)
            sheet.via1(source_x, track.y)
            track.xs.append(source_x)


def draw():
    """The buffer's sheet, with its ports on Metal3 stubs down to the lower edge."""
    sheet = Sheet("buffer")

    trunks, widths, x = {}, {}, 0.0
    for net in ORDER:
        widths[net] = WIDE_TRUNK if net in WIDE_NETS else TRUNK
        trunks[net] = x + widths[net] / 2
        x += widths[net] + TRUNK_SPACE

    # ROWS
    nmos = Row([Short("xnre", "nmos", *PREDRIVER_N, ("VSS", "IN", "mid")),
                Short("xndrv", "nmos", *DRIVER_N, ("VSS", "mid", "OUT"), ng=DRIVER_FINGERS)])
    pmos = Row([Short("xpre", "pmos", *PREDRIVER_P, ("VDD", "IN", "mid")),
                Short("xpdrv", "pmos", *DRIVER_P, ("VDD", "mid", "OUT"), ng=DRIVER_FINGERS)], bulk="VDD")
    nmos.x = pmos.x = x + 1.0
    lower, upper = Tracks("IN", "mid", "OUT"), Tracks("OUT", "mid", "IN")
    elements = [Rail("VSS", "p"), nmos, lower, Gap(0.8), upper, pmos, Rail("VDD", "n")]
    build(sheet, elements, 0.5)
    gate_taps(sheet, nmos, lower, 1)
    gate_taps(sheet, pmos, upper, -1)

    # WIDE NETS
    for track in tracks_of(elements):
        if track.net in WIDE_NETS:
            track.xs.extend(trunks[track.net] + dx for dx in SPREAD if dx)
    finish(sheet, elements, trunks)
    for track in tracks_of(elements):
        if track.net in WIDE_NETS:
            for dx in SPREAD:
                sheet.via2(trunks[track.net] + dx, track.y)
    for rail in rails_of(elements):
        x, middle = trunks[rail.net], rail.y + RAIL / 2
        sheet.rect(METAL1, x + SPREAD[0] - PAD / 2, middle - 0.3, x + SPREAD[-1] + PAD / 2, middle + 0.3)
        sheet.rect(METAL2, x + SPREAD[0] - 0.2, middle - 0.2, x + SPREAD[-1] + 0.2, middle + 0.2)
        for dx in SPREAD:
            sheet.stack(x + dx, middle)

    # TRUNKS AND PORTS
    for net, ys in trunk_points(elements, trunks).items():
        x, half = trunks[net], widths[net] / 2
        bottom = 0.0 if net in PORTS else min(ys) - PAD / 2
        sheet.rect(METAL3, x - half, bottom, x + half, max(ys) + PAD / 2)
        if net in PORTS:
            sheet.label(METAL3, x, 0.5, net)

    box = sheet.cell.dbbox()
    if box.left != 0 or box.bottom != 0:
        raise RuntimeError(f"the buffer's lower left corner is at ({box.left}, {box.bottom}), not at the origin")
    return sheet


if __name__ == "__main__":
    write(draw(), "buffer")
