"""LEF abstract of a cell, read from its GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from gadrix.template import HEIGHT, LAYERS, SITE

METAL1 = LAYERS["Metal1"]
METAL1_PIN = LAYERS["Metal1.pin"]
METAL1_TEXT = LAYERS["Metal1.text"]
VIA1 = LAYERS["Via1"]
METAL2 = LAYERS["Metal2"]
METAL2_PIN = LAYERS["Metal2.pin"]
METAL2_TEXT = LAYERS["Metal2.text"]
PR_BOUNDARY = LAYERS["prBoundary"]

SITE_WIDTH_NM = SITE
SITE_HEIGHT_NM = HEIGHT

DIRECTIONS = {
    "input": "INPUT",
    "output": "OUTPUT",
    "tristate": "OUTPUT TRISTATE",
    "inout": "INOUT",
}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


# Layout access

def open_cell(path, cell_name, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise error(f"{path}: cannot read: {exc}") from exc
    if not layout.has_cell(cell_name):
        raise error(f"{path}: no cell named {cell_name}")
    return layout, layout.cell(cell_name)


def flat_region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def top_region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def top_labels(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    return [
        (shape.text_string, db.Point(shape.text.x, shape.text.y))
        for shape in cell.shapes(index).each(db.Shapes.STexts)
    ]


def polygons_at(region, point):
    return db.Region([polygon for polygon in region.each_merged() if polygon.inside(point)])


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# Connectivity

def grow_net(seed, metal1, via1, metal2):
    """Metal1, Metal2 and Via1 reached from the Metal1 in seed."""
    net1 = metal1.interacting(seed)
    net2 = db.Region()
    while True:
        vias = via1.interacting(net1) + via1.interacting(net2)
        grown1 = metal1.interacting(seed + vias)
        grown2 = metal2.interacting(vias)
        if grown1.count() == net1.count() and grown2.count() == net2.count():
            return net1, net2, vias
        net1, net2 = grown1, grown2


# Rectangles

def maximal_rectangles(polygon):
    """Every largest rectangle that fits inside a Manhattan polygon."""
    slabs = [piece.bbox() for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    xs = sorted({x for slab in slabs for x in (slab.left, slab.right)})
    ys = sorted({y for slab in slabs for y in (slab.bottom, slab.top)})
    column = {x: i for i, x in enumerate(xs)}
    row = {y: j for j, y in enumerate(ys)}
    columns, rows = len(xs) - 1, len(ys) - 1

    filled = [[False] * columns for _ in range(rows)]
    for slab in slabs:
        for j in range(row[slab.bottom], row[slab.top]):
            for i in range(column[slab.left], column[slab.right]):
                filled[j][i] = True

    found = []
    for bottom in range(rows):
        span = [True] * columns
        for top in range(bottom, rows):
            span = [a and b for a, b in zip(span, filled[top])]
            if not any(span):
                break
            i = 0
            while i < columns:
                if not span[i]:
                    i += 1
                    continue
                start = i
                while i < columns and span[i]:
                    i += 1
                below = bottom > 0 and all(filled[bottom - 1][start:i])
                above = top + 1 < rows and all(filled[top + 1][start:i])
                if not below and not above:
                    found.append(db.Box(xs[start], ys[bottom], xs[i], ys[top + 1]))
    return found


def drop_covered(boxes):
    # Drop, smallest first, each rectangle that the rest still cover. This leaves the same
    # overlapping cover as the kit's LEF for all but one sg13g2_stdcell macro.
    kept = sorted(set(boxes), key=lambda box: (box.area(), box.left, box.bottom, box.right, box.top))
    index = 0
    while index < len(kept):
        others = db.Region(kept[:index] + kept[index + 1:])
        if (db.Region(kept[index]) - others).is_empty():
            del kept[index]
        else:
            index += 1
    return kept


def rectangles(region, layer_name, dbu):
    boxes = set()
    for polygon in region.each_merged():
        if not polygon.is_rectilinear():
            box = polygon.bbox()
            raise LefError(
                f"{layer_name} shape near {where(box.center(), dbu)} is not Manhattan"
            )
        for box in drop_covered(maximal_rectangles(polygon)):
            boxes.add((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def microns(value, dbu):
    thousandths = round(value * dbu * 1000)
    if abs(value * dbu * 1000 - thousandths) > 1e-6:
        raise LefError(f"coordinate {value * dbu} um is off the 1 nm grid")
    text = f"{thousandths / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# Pin list

def parse_pins(specs):
    pins = {}
    for spec in specs:
        name, colon, direction = spec.partition(":")
        if not colon or not name or direction not in DIRECTIONS:
            raise LefError(
                f"pin {spec!r}: expected NAME:DIRECTION with DIRECTION one of "
                + ", ".join(DIRECTIONS)
            )
        if name in SUPPLIES:
            raise LefError(f"pin {name}: VDD and VSS are always written, do not list them")
        if name in pins:
            raise LefError(f"pin {name} listed twice")
        pins[name] = direction
    return pins


# Abstract

def cell_size(cell):
    boundary = top_region(cell, PR_BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{cell.name}: no prBoundary (189/4) box in the top cell")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{cell.name}: prBoundary (189/4) must be a single box")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary must start at 0 0 to match ORIGIN 0 0")

    dbu = cell.layout().dbu
    width_nm, height_nm = round(box.width() * dbu * 1000), round(box.height() * dbu * 1000)
    if width_nm % SITE_WIDTH_NM or height_nm % SITE_HEIGHT_NM:
        raise LefError(
            f"{cell.name}: prBoundary {width_nm / 1000} by {height_nm / 1000} um"
            " is not a whole number of CoreSite rows and columns (0.48 by 3.78)"
        )
    return box


def find_ports(cell, wanted):
    dbu = cell.layout().dbu
    pin_shapes = top_region(cell, METAL1_PIN).merged()
    ports, others = {}, set()
    for name, point in top_labels(cell, METAL1_TEXT):
        if any(shape.inside(point) for shape in pin_shapes.each()):
            ports.setdefault(name, []).append(point)
        else:
            others.add(name)

    metal2_pin_shapes = top_region(cell, METAL2_PIN).merged()
    for name, point in top_labels(cell, METAL2_TEXT):
        if any(shape.inside(point) for shape in metal2_pin_shapes.each()):
            raise LefError(
                f"{cell.name}: Metal2 port label {name} at {where(point, dbu)};"
                " only Metal1 ports are supported"
            )

    unexpected = sorted(set(ports) - set(wanted))
    if unexpected:
        raise LefError(f"{cell.name}: port label(s) not in the pin list: {', '.join(unexpected)}")
    for name in wanted:
        if name in ports:
            continue
        if name in others:
            raise LefError(f"{cell.name}: label {name} is not inside a Metal1.pin (8/2) shape")
        raise LefError(f"{cell.name}: pin {name} has no Metal1.text (8/25) label")
    return ports


def abstract(gds_path, cell_name, pins):
    layout, cell = open_cell(gds_path, cell_name, LefError)
    dbu = layout.dbu
    box = cell_size(cell)

    signals = sorted(pins)
    wanted = signals + list(SUPPLIES)
    ports = find_ports(cell, wanted)

    metal1 = flat_region(cell, METAL1)
    via1 = flat_region(cell, VIA1)
    metal2 = flat_region(cell, METAL2)

    # Pin nets
    nets, seeds = {}, {}
    for name in wanted:
        seed = db.Region()
        for point in ports[name]:
            under = polygons_at(metal1, point)
            if under.is_empty():
                raise LefError(f"{cell_name}: label {name} at {where(point, dbu)} is not on Metal1")
            seed += under
        seeds[name] = seed
        nets[name] = grow_net(seed, metal1, via1, metal2)

    for position, first in enumerate(wanted):
        for second in wanted[position + 1:]:
            if not (nets[first][0] & seeds[second]).is_empty():
                raise LefError(f"{cell_name}: pins {first} and {second} are joined in metal")

    # Obstructions
    pin_metal1, pin_metal2 = db.Region(), db.Region()
    for net1, net2, _ in nets.values():
        pin_metal1 += net1
        pin_metal2 += net2
    obstructions = [
        ("Metal1", metal1 - pin_metal1),
        ("Via1", via1.not_interacting(pin_metal1 + pin_metal2)),
        ("Metal2", metal2 - pin_metal2),
    ]

    def rect_lines(region, layer_name, indent):
        return [
            f"{indent}RECT {' '.join(microns(value, dbu) for value in rect)} ;"
            for rect in rectangles(region, layer_name, dbu)
        ]

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    for name in wanted:
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += [
                "    DIRECTION INOUT ;",
                f"    USE {SUPPLIES[name]} ;",
                "    SHAPE ABUTMENT ;",
            ]
        else:
            lines += [f"    DIRECTION {DIRECTIONS[pins[name]]} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        net1, net2, _ = nets[name]
        for layer_name, region in (("Metal1", net1), ("Metal2", net2)):
            if not region.is_empty():
                lines.append(f"      LAYER {layer_name} ;")
                lines += rect_lines(region, layer_name, "        ")
        lines += ["    END", f"  END {name}"]

    obstruction_lines = []
    for layer_name, region in obstructions:
        if not region.is_empty():
            obstruction_lines.append(f"    LAYER {layer_name} ;")
            obstruction_lines += rect_lines(region, layer_name, "      ")
    if obstruction_lines:
        lines += ["  OBS", *obstruction_lines, "  END"]

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gadrix.lef", description="Write the LEF abstract of one GDS cell."
    )
    parser.add_argument("gds", help="GDS file holding the cell")
    parser.add_argument("--cell", required=True, help="top cell to abstract")
    parser.add_argument(
        "--pins",
        nargs="*",
        default=[],
        metavar="NAME:DIRECTION",
        help="signal pins, DIRECTION one of " + ", ".join(DIRECTIONS) + "; VDD and VSS are implied",
    )
    parser.add_argument("-o", "--output", help="LEF file to write (default: standard output)")
    args = parser.parse_args(argv)

    try:
        text = abstract(args.gds, args.cell, parse_pins(args.pins))
    except LefError as exc:
        print(f"gadrix.lef: error: {exc}", file=sys.stderr)
        return 1

    if args.output:
        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
