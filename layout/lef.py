import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
# LEF name: drawing layer, label layer, minimum space (um), from the kit's technology LEF
METALS = {
    "Metal1": ((8, 0), (8, 25), 0.18),
    "Metal2": ((10, 0), (10, 25), 0.21),
    "Metal3": ((30, 0), (30, 25), 0.21),
    "Metal4": ((50, 0), (50, 25), 0.21),
    "Metal5": ((67, 0), (67, 25), 0.21),
    "TopMetal1": ((126, 0), (126, 25), 1.64),
    "TopMetal2": ((134, 0), (134, 25), 2.0),
}

# PORTS
# name: direction, use
PORTS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VREF": ("INPUT", "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
}
# Labels of inner nets, which the benches reach under a layout fault; their metal is obstruction.
INNER = ("q", "xosc_capa", "xosc_capb")

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND")

GRID = 0.005             # manufacturing grid, um


class AbstractError(Exception):
    pass


# LAYOUT

def load(path):
    if not Path(path).is_file():
        raise AbstractError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbstractError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise AbstractError(f"{path} must hold exactly one top cell, not {len(tops)} ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise AbstractError(f"cell {top.name} in {path} holds no shapes")
    return layout, top


def layer_region(layout, cell, layer, hierarchy):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    if hierarchy:
        return db.Region(cell.begin_shapes_rec(index)).merged()
    return db.Region(cell.shapes(index)).merged()


def outline(layout, top):
    """The macro's size in database units, rounded outward to the grid."""
    box = top.bbox()
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"the lower left corner of {top.name} is at ({box.left * layout.dbu:g}, "
                            f"{box.bottom * layout.dbu:g}) um, not at the origin")
    grid = round(GRID / layout.dbu)
    return math.ceil(box.right / grid) * grid, math.ceil(box.top / grid) * grid


# PINS

def pins(layout, top, ports):
    """Each port's shapes, by LEF layer: the merged drawn metal of the top cell under its labels."""
    found = {}
    for metal, (drawing, label, _) in METALS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        shapes = None
        for shape in top.shapes(index).each(db.Shapes.STexts):
            name = shape.text_string
            if name in INNER:
                continue
            where = f"label {name} at ({shape.text_pos.x * layout.dbu:g}, {shape.text_pos.y * layout.dbu:g}) um on {metal}"
            if name not in ports:
                raise AbstractError(f"{where} names no known port ({', '.join(ports)})")
            if shapes is None:
                shapes = layer_region(layout, top, drawing, hierarchy=False)
            under = [polygon for polygon in shapes.each() if polygon.inside(shape.text_pos)]
            if not under:
                raise AbstractError(f"{where} sits on no {metal} shape of {top.name}")
            found.setdefault(name, {}).setdefault(metal, db.Region()).insert(under[0])

    # One shape under two names would join two ports.
    for metal in METALS:
        seen = db.Region()
        for name in sorted(found):
            region = found[name].get(metal)
            if region is None:
                continue
            region.merge()
            if not (seen & region).is_empty():
                raise AbstractError(f"port {name} shares its {metal} shape with another port")
            seen += region
    if not found:
        raise AbstractError(f"{top.name} has no port label on metal")
    return found


# OBSTRUCTIONS

def obstructions(layout, top, found):
    """Per layer, the whole outline but for each pin and one space around it.

    Routing over the macro is blocked on every layer, because its rows work at tens of
    nanoamperes and its capacitors ramp slowly. Metal within a pin's space is added as
    drawn, so that every piece is covered."""
    bounds = db.Region(top.bbox())
    covers = {}
    for metal, (drawing, _, space) in METALS.items():
        pin_region = db.Region()
        for layers in found.values():
            pin_region += layers.get(metal, db.Region())
        pin_region.merge()
        clear = pin_region.sized(round(space / layout.dbu))
        cover = bounds - clear
        cover += (layer_region(layout, top, drawing, hierarchy=True) - pin_region) & clear
        if not cover.is_empty():
            covers[metal] = cover.merged()
    return covers


# LEF

def pieces(region):
    """Rectangles where the shape allows, otherwise convex polygons."""
    for polygon in region.each_merged():
        if polygon.is_box():
            yield polygon.bbox()
            continue
        for part in polygon.decompose_convex(db.Polygon.PO_any):
            yield part.bbox() if part.is_box() else part


def um(value, dbu):
    """Database units as um, without trailing zeros."""
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def geometry(region, dbu, indent):
    lines = []
    for piece in pieces(region):
        if isinstance(piece, db.Box):
            corners = " ".join(um(value, dbu) for value in (piece.left, piece.bottom, piece.right, piece.top))
            lines.append(f"{indent}RECT {corners} ;")
        else:
            points = " ".join(f"{um(point.x, dbu)} {um(point.y, dbu)}" for point in piece.each_point())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def abstract(gds, ports=PORTS):
    layout, top = load(gds)
    width, height = outline(layout, top)
    found = pins(layout, top, ports)
    covers = obstructions(layout, top, found)
    name = top.name
    lines = [f"# generated by layout/lef.py from {shown(gds)}",
             "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {um(width, layout.dbu)} BY {um(height, layout.dbu)} ;",
             "  SYMMETRY X Y ;"]
    for pin in sorted(found):
        direction, use = ports[pin]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in METALS:
            if metal in found[pin]:
                lines.append(f"      LAYER {metal} ;")
                lines += geometry(found[pin][metal], layout.dbu, "        ")
        lines += ["    END", f"  END {pin}"]
    if covers:
        lines.append("  OBS")
        for metal, cover in covers.items():
            lines.append(f"    LAYER {metal} ;")
            lines += geometry(cover, layout.dbu, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def port_table(extra):
    ports = dict(PORTS)
    for name, direction, use in extra or ():
        direction, use = direction.upper(), use.upper()
        if direction not in DIRECTIONS or use not in USES:
            raise AbstractError(f"port {name}: direction must be one of {', '.join(DIRECTIONS)} "
                                f"and use one of {', '.join(USES)}")
        ports[name] = (direction, use)
    return ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a LEF abstract of a GDS's top cell.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--port", nargs=3, action="append", metavar=("NAME", "DIRECTION", "USE"),
                        help="a port beyond the macro's own, for a block inside it")
    args = parser.parse_args(argv)
    try:
        text = abstract(args.gds, port_table(args.port))
    except AbstractError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    path = Path(args.lef)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
