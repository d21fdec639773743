"""Check that every library cell is instantiated in a netlist."""

import argparse
import re
import sys
import tomllib
from collections import Counter


class RowCellsError(Exception):
    pass


NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"^[ \t]*({NAME})[ \t]+({NAME})[ \t]*\(", re.MULTILINE)
MODULE = re.compile(r"^\s*(?:module|macromodule)\s", re.MULTILINE)
COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.DOTALL)
KEYWORDS = {"module", "macromodule", "primitive", "task", "function"}


def library_cells(config_path):
    try:
        with open(config_path, "rb") as file:
            config = tomllib.load(file)
    except OSError as exc:
        raise RowCellsError(f"cannot read configuration {config_path}: {exc.strerror}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise RowCellsError(f"{config_path} is not valid TOML: {exc}") from exc

    library = config.get("library")
    if not isinstance(library, dict) or "cells" not in library:
        raise RowCellsError(f"{config_path} has no [library] cells")
    cells = library["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise RowCellsError(f"{config_path}: [library] cells must be a non-empty list of cell names")
    return cells


def instance_counts(netlist_path):
    """Instances per cell name; an escaped name counts under its plain spelling."""
    try:
        with open(netlist_path, encoding="utf-8") as file:
            text = file.read()
    except OSError as exc:
        raise RowCellsError(f"cannot read netlist {netlist_path}: {exc.strerror}") from exc
    except UnicodeDecodeError as exc:
        raise RowCellsError(f"netlist {netlist_path} is not text: {exc.reason}") from exc

    text = COMMENT.sub("", text)
    if not MODULE.search(text):
        raise RowCellsError(f"netlist {netlist_path} holds no module")

    counts = Counter()
    for match in INSTANCE.finditer(text):
        cell = match.group(1).removeprefix("\\")
        if cell not in KEYWORDS:
            counts[cell] += 1
    return counts


def check(config_path, netlist_path):
    """Lines for the report and the list of cells with no instance."""
    cells = library_cells(config_path)
    counts = instance_counts(netlist_path)
    missing = [cell for cell in cells if counts[cell] == 0]
    lines = [f"{cell}: {counts[cell]} instances" for cell in cells if counts[cell]]
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gadrix.rowcells",
        description="Fail unless every cell under [library] cells is instantiated in the netlist.",
    )
    parser.add_argument("config", help="signoff configuration, e.g. signoff/gadrix.toml")
    parser.add_argument("netlist", help="Verilog netlist, e.g. the routed 6_final.v")
    args = parser.parse_args(argv)

    try:
        lines, missing = check(args.config, args.netlist)
    except RowCellsError as exc:
        print(f"gadrix.rowcells: error: {exc}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for cell in missing:
        print(f"gadrix.rowcells: error: {args.netlist} has no instance of {cell}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
