"""Characterise cells at one corner and write their Liberty file."""

from __future__ import annotations

import argparse
import json
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

from gadrix.lef import LefError, macro_areas

from .arcs import ArcError, characterise
from .bench import Bench
from .cells import CellError, load_spec
from .corners import CornerError, corner
from .library import CellView, LibraryError, write_library
from .ngspice import NgspiceError
from .search import SearchError
from .waves import MeasureError


def lef_area(path: Path, cell: str) -> float:
    try:
        area = macro_areas(path).get(cell)
    except LefError as error:
        raise CellError(str(error)) from None
    if area is None:
        raise CellError(f"{path}: no SIZE of {cell}")
    return round(area, 6)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.characterise", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--library", required=True, help="library name, such as gadrix_typ_1p20V_25C")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("lef"))
    parser.add_argument("--work", type=Path, default=Path("build/characterise"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/gadrix.limits.toml"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        where = corner(args.corner, args.limits)
        views = []
        summary = {}
        for name in args.cells:
            started = time.monotonic()
            spec = load_spec(Path("cells") / name / "characterise.toml", name)
            bench = Bench(name, where, args.netlists / f"{name}.spice", args.work, spec.inputs,
                          dict(spec.complements), args.workers)
            results = characterise(bench, spec)
            views.append(CellView(spec, lef_area(args.lef / f"{name}.lef", name), results))
            summary[name] = {"runs": bench.runs, "seconds": round(time.monotonic() - started, 1),
                             "workers": args.workers, "results": asdict(results)}
            print(f"{name} at {args.corner}: {bench.runs} ngspice runs in {summary[name]['seconds']} s")
        command = f"python -m gadrix.characterise {' '.join(args.cells)} --corner {args.corner} " \
                  f"--library {args.library}"
        text = write_library(args.library, where, views, command)
    except (CellError, CornerError, NgspiceError, ArcError, MeasureError, SearchError, LibraryError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    partial = args.output.with_name(args.output.name + ".partial")
    partial.write_text(text)
    partial.replace(args.output)
    report = args.work / args.corner / "summary.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(summary, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
