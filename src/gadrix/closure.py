"""CI check of the committed baseline period against its run and doc/baseline_sweep.rst."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from gadrix.sweep import (
    AREA, HOLD_WS, LOOSE, SETUP_WS, MetricsError, SweepError, Table, TableError, failures, period_text,
    read_table, run_metrics, sdc_period, slack_ps,
)
from gadrix.versions import VersionError, flow_version, folder_from, kit_version


LOOSE_ROW = "garf16x8_flops:closure:loose"


def listed(pending: Path, key: str) -> bool:
    """Whether signoff/pending holds a row with this key."""
    if not pending.is_file():
        raise SweepError(f"{pending}: no pending list")
    return any(line.split()[:1] == [key] for line in pending.read_text().splitlines())


def problems(figures: dict[str, float], period: int, table: Table, flow: str, kit: str,
             loose_listed: bool = False) -> tuple[list[str], list[str]]:
    """Problems that fail the check, and misses listed in signoff/pending that are only printed."""
    found = [f"the run does not close, {reason}" for reason in failures(figures)]
    misses = []
    setup = slack_ps(figures[SETUP_WS])
    if setup >= LOOSE:
        text = f"setup slack {setup:.1f} ps is {LOOSE} ps or more, so {period_text(period)} ns is loose"
        (misses if loose_listed else found).append(text)
    elif loose_listed:
        found.append(f"setup slack {setup:.1f} ps is under {LOOSE} ps, so the row {LOOSE_ROW} must leave signoff/pending")
    if table.shortest is None:
        found.append("no target closed in the table")
    elif period != table.shortest:
        found.append(f"SDC period {period_text(period)} ns is not the table's shortest closing target, "
                     f"{period_text(table.shortest)} ns")
    if flow != table.flow:
        found.append(f"installed flow '{flow}' differs from the table's '{table.flow}'")
    if kit != table.kit:
        found.append(f"installed kit '{kit}' differs from the table's '{table.kit}'")
    return found, misses


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.closure", description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="ORFS run folder (WORK_HOME) at the committed period")
    parser.add_argument("--sdc", type=Path, required=True, help="committed SDC")
    parser.add_argument("--table", type=Path, required=True, help="page written by python -m gadrix.sweep")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table.read_text())
        period = sdc_period(args.sdc.read_text(), str(args.sdc))
        figures = run_metrics(args.run)
        flow = flow_version(folder_from(args.flow_home, "FLOW_HOME"))
        kit = kit_version(folder_from(args.pdk_root, "PDK_ROOT"))
        loose_listed = listed(args.pending, LOOSE_ROW)
    except TableError as error:
        print(f"closure: {args.table}: {error}", file=sys.stderr)
        return 1
    except (SweepError, MetricsError, VersionError, OSError, UnicodeDecodeError) as error:
        print(f"closure: {error}", file=sys.stderr)
        return 1

    print(f"target_ns = {period_text(period)}")
    print(f"setup_slack_ps = {slack_ps(figures[SETUP_WS]):.1f}")
    print(f"hold_slack_ps = {slack_ps(figures[HOLD_WS]):.1f}")
    print(f"cell_area_um2 = {figures[AREA]:g}")
    found, misses = problems(figures, period, table, flow, kit, loose_listed)
    for miss in misses:
        print(f"closure: listed miss ({LOOSE_ROW}): {miss}")
    for problem in found:
        print(f"closure: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
