"""LEF abstract of a cell, read from its GDS."""

import argparse
import re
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
ACTIV = LAYERS["Activ"]
GATPOLY = LAYERS["GatPoly"]
CONT = LAYERS["Cont"]

# routing and cut layers of the technology LEF, bottom up, as the kit's GDS numbers them
STACK = [
    ("Metal1", METAL1),
    ("Via1", VIA1),
    ("Metal2", METAL2),
    ("Via2", (29, 0)),
    ("Metal3", (30, 0)),
    ("Via3", (49, 0)),
    ("Metal4", (50, 0)),
    ("Via4", (66, 0)),
    ("Metal5", (67, 0)),
    ("TopVia1", (125, 0)),
    ("TopMetal1", (126, 0)),
    ("TopVia2", (133, 0)),
    ("TopMetal2", (134, 0)),
]
STACK_NAMES = [name for name, _ in STACK]
CUTS = set(STACK_NAMES[1::2])
LINKS = [tuple(STACK_NAMES[index:index + 3]) for index in range(0, len(STACK_NAMES) - 2, 2)]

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

def connected(seed, regions, links, start="Metal1"):
    """Shapes of each layer joined to the seed, which lies on the start layer.

    links holds (lower, cut, upper) triples. A cut belongs to the net when it overlaps the net's metal
    on either side, and a shape joins when it overlaps one of the net's cuts.
    """
    net = {name: db.Region() for name in regions}
    net[start] = regions[start].interacting(seed)
    while True:
        sizes = [net[name].count() for name in regions]
        for lower, cut, upper in links:
            net[cut] = regions[cut].overlapping(net[lower] + net[upper])
            net[lower] = regions[lower].overlapping(net[lower] + net[cut])
            net[upper] = regions[upper].overlapping(net[upper] + net[cut])
        if [net[name].count() for name in regions] == sizes:
            return net


def grow_net(seed, metal1, via1, metal2):
    """Metal1, Metal2 and Via1 reached from the Metal1 in seed."""
    net = connected(seed, {"Metal1": metal1, "Via1": via1, "Metal2": metal2}, [("Metal1", "Via1", "Metal2")])
    return net["Metal1"], net["Metal2"], net["Via1"]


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


def stack_regions(cell):
    return {name: flat_region(cell, layer) for name, layer in STACK}


def label_seed(cell, metal1, name, points, error):
    """The Metal1 polygons under a net's labels."""
    seed = db.Region()
    for point in points:
        under = polygons_at(metal1, point)
        if under.is_empty():
            raise error(f"{cell.name}: label {name} at {where(point, cell.layout().dbu)} is not on Metal1")
        seed += under
    return seed


def pin_seeds(cell, metal1, ports):
    return {name: label_seed(cell, metal1, name, points, LefError) for name, points in ports.items()}


# Antenna figures

def antenna_areas(cell, seeds, regions):
    """Gate area and diffusion area in um2 behind each pin, through metal, poly and contacts."""
    activ = flat_region(cell, ACTIV)
    poly = flat_region(cell, GATPOLY)
    regions = regions | {"Cont": flat_region(cell, CONT), "GatPoly": poly, "SD": (activ - poly).merged()}
    links = LINKS + [("GatPoly", "Cont", "Metal1"), ("SD", "Cont", "Metal1")]
    square = cell.layout().dbu ** 2
    areas = {}
    for name, seed in seeds.items():
        net = connected(seed, regions, links)
        gate = (net["GatPoly"] & activ).area() * square
        diffusion = net["SD"].area() * square
        areas[name] = (round(gate, 4), round(diffusion, 4))
    return areas


def antenna_lines(gate, diffusion, layers):
    lines = [f"    ANTENNADIFFAREA {area_text(diffusion)} LAYER {layer} ;" for layer in layers if diffusion]
    if gate:
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines += [f"      ANTENNAGATEAREA {area_text(gate)} LAYER {layer} ;" for layer in layers]
    return lines


def area_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


# Abstract

def abstract(gds_path, cell_name, pins):
    layout, cell = open_cell(gds_path, cell_name, LefError)
    dbu = layout.dbu
    box = cell_size(cell)

    signals = sorted(pins)
    wanted = signals + list(SUPPLIES)
    ports = find_ports(cell, wanted)
    regions = stack_regions(cell)

    # Pin nets
    seeds = pin_seeds(cell, regions["Metal1"], {name: ports[name] for name in wanted})
    nets = {name: connected(seeds[name], regions, LINKS) for name in wanted}
    for position, first in enumerate(wanted):
        for second in wanted[position + 1:]:
            if not (nets[first]["Metal1"] & seeds[second]).is_empty():
                raise LefError(f"{cell_name}: pins {first} and {second} are joined in metal")
    antennas = antenna_areas(cell, {name: seeds[name] for name in signals}, regions)

    # Obstructions: whatever no pin holds, on every routing and cut layer
    obstructions = {}
    for layer_name in STACK_NAMES:
        held = db.Region()
        for net in nets.values():
            held += net[layer_name]
        obstructions[layer_name] = regions[layer_name] - held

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
        layers = [layer for layer in STACK_NAMES if layer not in CUTS and not nets[name][layer].is_empty()]
        if name in SUPPLIES:
            lines += [
                "    DIRECTION INOUT ;",
                f"    USE {SUPPLIES[name]} ;",
                "    SHAPE ABUTMENT ;",
            ]
        else:
            lines += [f"    DIRECTION {DIRECTIONS[pins[name]]} ;", "    USE SIGNAL ;"]
            lines += antenna_lines(*antennas[name], layers)
        lines.append("    PORT")
        for layer_name in STACK_NAMES:
            region = nets[name][layer_name]
            if not region.is_empty():
                lines.append(f"      LAYER {layer_name} ;")
                lines += rect_lines(region, layer_name, "        ")
        lines += ["    END", f"  END {name}"]

    obstruction_lines = []
    for layer_name in STACK_NAMES:
        region = obstructions[layer_name]
        if not region.is_empty():
            obstruction_lines.append(f"    LAYER {layer_name} ;")
            obstruction_lines += rect_lines(region, layer_name, "      ")
    if obstruction_lines:
        lines += ["  OBS", *obstruction_lines, "  END"]

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    text = "\n".join(lines)

    missing = uncovered(cell, text, regions)
    if missing:
        raise LefError(f"{cell_name}: the abstract leaves out " + describe(missing, dbu))
    return text


# Reading an abstract back

def read_shapes(text, cell_name):
    """RECTs of the macro by section (a pin's name, or OBS) and layer, in um."""
    body = re.search(rf"^\s*MACRO\s+{re.escape(cell_name)}\s*$(.*?)^\s*END\s+{re.escape(cell_name)}\s*$",
                     text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise LefError(f"LEF has no MACRO {cell_name}")
    shapes, section, layer = {}, None, None
    for number, line in enumerate(body.group(1).splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "PIN" and len(words) == 2:
            section, layer = words[1], None
        elif words[0] == "OBS":
            section, layer = "OBS", None
        elif words[0] == "END" and len(words) == 2 and words[1] == section:
            section, layer = None, None
        elif words[0] == "LAYER":
            if section is None or len(words) != 3 or words[2] != ";":
                raise LefError(f"MACRO {cell_name}, line {number}: cannot read {line.strip()!r}")
            layer = words[1]
        elif words[0] == "RECT":
            try:
                values = [float(word) for word in words[1:5]]
            except ValueError:
                raise LefError(f"MACRO {cell_name}, line {number}: cannot read {line.strip()!r}") from None
            if section is None or layer is None or len(words) != 6 or words[5] != ";":
                raise LefError(f"MACRO {cell_name}, line {number}: cannot read {line.strip()!r}")
            shapes.setdefault(section, {}).setdefault(layer, []).append(values)
        elif words[0] in ("POLYGON", "PATH", "VIA"):
            raise LefError(f"MACRO {cell_name}, line {number}: {words[0]} shapes are not read")
    return shapes


def uncovered(cell, text, regions):
    """Shapes of the cell's stack_regions that no pin port or obstruction of the LEF text covers."""
    dbu = cell.layout().dbu
    shapes = read_shapes(text, cell.name)
    missing = {}
    for layer_name in STACK_NAMES:
        covered = db.Region()
        for section in shapes.values():
            for left, bottom, right, top in section.get(layer_name, []):
                covered.insert(db.Box(*(round(value / dbu) for value in (left, bottom, right, top))))
        left_out = regions[layer_name] - covered
        if not left_out.is_empty():
            missing[layer_name] = left_out
    return missing


def describe(missing, dbu):
    parts = []
    for layer_name, region in missing.items():
        places = [where(polygon.bbox().center(), dbu) for polygon in region.each()]
        parts.append(f"{region.count()} {layer_name} shape(s) at {', '.join(places[:6])}")
    return "; ".join(parts)


MACRO = re.compile(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", re.MULTILINE | re.DOTALL)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def macro_areas(path):
    """Area in um2 of each MACRO of a LEF file that has a SIZE; None for one that has none."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF")
    areas = {}
    for name, body in MACRO.findall(path.read_text()):
        size = SIZE.search(body)
        if not size:
            areas[name] = None
            continue
        try:
            areas[name] = float(size[1]) * float(size[2])
        except ValueError:
            raise LefError(f"{path}: unreadable SIZE of {name}") from None
    return areas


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
