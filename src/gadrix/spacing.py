"""Spacing between like diffusions of sensitive net pairs."""

import argparse
import math
import sys

import klayout.db as db

from gadrix.lef import (
    METAL1,
    METAL1_TEXT,
    METAL2,
    VIA1,
    flat_region,
    grow_net,
    label_seed,
    open_cell,
    top_labels,
)

from gadrix.template import LAYERS

ACTIV = LAYERS["Activ"]
GATPOLY = LAYERS["GatPoly"]
CONT = LAYERS["Cont"]
PSD = LAYERS["pSD"]


class SpacingError(Exception):
    pass


# Geometry

def point_to_edge(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length2 = dx * dx + dy * dy
    t = 0.0
    if length2:
        t = max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def polygon_distance(first, second):
    if not db.Region(first).interacting(db.Region(second)).is_empty():
        return 0.0
    best = math.inf
    for edge in first.each_edge():
        for other in second.each_edge():
            best = min(
                best,
                point_to_edge(edge.p1, other),
                point_to_edge(edge.p2, other),
                point_to_edge(other.p1, edge),
                point_to_edge(other.p2, edge),
            )
    return best


# Nets and diffusion

def net_metal1(cell, name, labels, layers):
    points = [point for label, point in labels if label == name]
    if not points:
        raise SpacingError(f"{cell.name}: net {name} has no Metal1.text (8/25) label")

    metal1, via1, metal2 = layers
    seed = label_seed(cell, metal1, name, points, SpacingError)
    return grow_net(seed, metal1, via1, metal2)[0]


def pair_spacing(gds_path, cell_name, pairs):
    """Rows of (first, second, kind, um) for each pair and diffusion kind."""
    layout, cell = open_cell(gds_path, cell_name, SpacingError)
    dbu = layout.dbu

    layers = tuple(flat_region(cell, layer) for layer in (METAL1, VIA1, METAL2))
    labels = top_labels(cell, METAL1_TEXT)

    source_drain = flat_region(cell, ACTIV) - flat_region(cell, GATPOLY)
    psd = flat_region(cell, PSD)
    kinds = {"n": source_drain - psd, "p": source_drain & psd}
    contacts = flat_region(cell, CONT)

    # A contact that only abuts a diffusion piece (say one on the gate next to it)
    # does not tie it to the net, so both steps ask for overlap, not contact.
    nets = {}
    for name in sorted({name for pair in pairs for name in pair}):
        metal1 = net_metal1(cell, name, labels, layers)
        tied = contacts.overlapping(metal1)
        nets[name] = (metal1, {kind: region.overlapping(tied) for kind, region in kinds.items()})

    rows = []
    for first, second in pairs:
        if first == second:
            raise SpacingError(f"pair {first} {second} names one net twice")
        if not (nets[first][0] & nets[second][0]).is_empty():
            raise SpacingError(f"{cell_name}: nets {first} and {second} are joined in metal")

        gaps = kind_gaps(nets[first][1], nets[second][1], kinds, dbu)
        rows += [(first, second, kind, gap) for kind, gap in gaps]
        if not gaps:
            raise SpacingError(
                f"{cell_name}: nets {first} and {second} share no diffusion type"
                " (each needs a contacted n or p piece of the same type)"
            )
    return rows


def kind_gaps(first, second, kinds, dbu):
    """Least gap in um between two nets' diffusion of each kind that both have."""
    gaps = []
    for kind in kinds:
        if first[kind].is_empty() or second[kind].is_empty():
            continue
        gap = min(
            polygon_distance(one, other)
            for one in first[kind].each_merged()
            for other in second[kind].each_merged()
        )
        gaps.append((kind, gap * dbu))
    return gaps


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gadrix.spacing",
        description="Shortest edge-to-edge distance between like diffusions of net pairs.",
    )
    parser.add_argument("gds", help="GDS file holding the cell")
    parser.add_argument("--cell", required=True, help="top cell to measure")
    parser.add_argument(
        "--pair",
        nargs=2,
        action="append",
        required=True,
        metavar=("NET", "NET"),
        help="two nets named by their Metal1.text labels; repeat for more pairs",
    )
    args = parser.parse_args(argv)

    try:
        rows = pair_spacing(args.gds, args.cell, [tuple(pair) for pair in args.pair])
    except SpacingError as exc:
        print(f"gadrix.spacing: error: {exc}", file=sys.stderr)
        return 1

    for first, second, kind, um in rows:
        print(f"{first} {second} {kind}_um = {um:.3f}")
    print(f"pair_um = {min(um for *_, um in rows):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
