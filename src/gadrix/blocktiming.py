"""CI check of garf16x8's setup and hold at each corner, from the reports of block/garf16x8/timing.tcl."""

from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CHECKS = ("setup", "hold")
CORNER = re.compile(r"^corner ([A-Za-z0-9_]+)$")
SETTING = re.compile(r"^(period|hold_margin) (\d+\.\d+)$")
CHECK = re.compile(r"^(setup|hold) (\S+) slack (-?\d+\.\d+) violating (\d+) from (\S+) to (\S+)$")


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    check: str
    group: str
    slack: float
    violating: int
    start: str
    end: str


@dataclass
class Report:
    path: Path
    corner: str | None = None
    period: float | None = None
    hold_margin: float | None = None
    checks: list[Check] = field(default_factory=list)

    def worst(self, check: str) -> Check:
        return min((each for each in self.checks if each.check == check), key=lambda each: each.slack)


def read_report(path: Path) -> Report:
    if not path.is_file():
        raise TimingError(f"{path}: no report")
    report = Report(path)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith("#"):
            continue

        if match := CORNER.match(line):
            if report.corner is not None:
                raise TimingError(f"{where}: a second corner line")
            report.corner = match[1]

        elif match := SETTING.match(line):
            if getattr(report, match[1]) is not None:
                raise TimingError(f"{where}: a second {match[1]} line")
            setattr(report, match[1], float(match[2]))

        elif match := CHECK.match(line):
            check = Check(match[1], match[2], float(match[3]), int(match[4]), match[5], match[6])
            if any((each.check, each.group) == (check.check, check.group) for each in report.checks):
                raise TimingError(f"{where}: {check.check} of group {check.group} again")
            report.checks.append(check)

        else:
            raise TimingError(f"{where}: cannot parse '{line}'")

    for name in ("corner", "period", "hold_margin"):
        if getattr(report, name) is None:
            raise TimingError(f"{path}: no {name} line")
    if not report.checks:
        raise TimingError(f"{path}: no path group at {report.corner}")
    for check in CHECKS:
        if not any(each.check == check for each in report.checks):
            raise TimingError(f"{path}: no {check} check in any path group at {report.corner}")
    return report


def read_periods(path: Path, corners: list[str]) -> dict[str, int]:
    """Committed read period of each corner, in ps."""
    if not path.is_file():
        raise TimingError(f"{path}: no committed periods")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TimingError(f"{path}: {error}") from None
    if type(data.get("step_ps")) is not int or data["step_ps"] <= 0:
        raise TimingError(f"{path}: no whole step_ps")

    periods = {}
    for corner in corners:
        entry = data.get(corner)
        value = entry.get("read_period_ps") if isinstance(entry, dict) else None
        if type(value) is not int or value <= 0:
            raise TimingError(f"{path}: no whole read_period_ps for {corner}")
        periods[corner] = value
    return periods


def reports_by_corner(reports: list[Report], corners: list[str]) -> dict[str, Report]:
    found: dict[str, Report] = {}
    for report in reports:
        if report.corner not in corners:
            raise TimingError(f"{report.path}: corner {report.corner} is not one of {', '.join(corners)}")
        if report.corner in found:
            raise TimingError(f"{report.path}: corner {report.corner} again, after {found[report.corner].path}")
        found[report.corner] = report
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise TimingError(f"no report for {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def margin(report: Report, check: str) -> str:
    return f" beyond the {report.hold_margin:.4f} ns margin" if check == "hold" else ""


PENDING_ROW = "garf16x8:timing:{corner}"


def listed(pending: Path, key: str) -> bool:
    """Whether signoff/pending holds a row with this key."""
    if not pending.is_file():
        raise TimingError(f"{pending}: no pending list")
    return any(line.split()[:1] == [key] for line in pending.read_text().splitlines())


def problems(reports: dict[str, Report], periods: dict[str, int],
             listed_corners: set[str] = frozenset()) -> tuple[list[str], list[str]]:
    """Problems that fail the check, and setup violations at a corner listed in signoff/pending, which are only
    printed."""
    found, misses = [], []
    for corner, report in reports.items():
        # the report gives the period to 0.1 ps
        if abs(report.period * 1000 - periods[corner]) > 0.05:
            found.append(f"{corner}: timed at {report.period:.4f} ns, not the committed {periods[corner]} ps")
        for each in report.checks:
            if each.slack >= 0 and each.violating == 0:
                continue
            text = (f"{corner}: {each.check} slack {each.slack:.4f} ns{margin(report, each.check)} in group "
                    f"{each.group} ({each.violating} endpoints below zero, worst {each.start} to {each.end})")
            # a listed corner's row covers its setup violations only
            (misses if corner in listed_corners and each.check == "setup" else found).append(text)
        if corner in listed_corners and not any(each.check == "setup" and (each.slack < 0 or each.violating > 0)
                                                for each in report.checks):
            found.append(f"{corner} has no setup violation, so the row {PENDING_ROW.format(corner=corner)} must "
                         f"leave signoff/pending")
    return found, misses


def summary(reports: dict[str, Report]) -> list[str]:
    lines = []
    for corner, report in reports.items():
        for check in CHECKS:
            worst = report.worst(check)
            lines.append(f"{corner} at {report.period:.4f} ns: worst {check} slack {worst.slack:.4f} ns"
                         f"{margin(report, check)} in group {worst.group}, {worst.start} to {worst.end}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.blocktiming", description=__doc__)
    parser.add_argument("reports", type=Path, nargs="*", help="one report of timing.tcl per corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--periods", type=Path, default=Path("block/garf16x8/periods.toml"),
                        help="committed read periods, which each report must be timed at")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                        help="pending list, whose garf16x8:timing:CORNER rows make that corner's setup violations misses")
    parser.add_argument("--print-periods", action="store_true",
                        help="print each corner's committed read period in ns, one a line, and check nothing")
    args = parser.parse_args(argv)

    try:
        if len(set(args.corners)) != len(args.corners):
            raise TimingError(f"a corner is given twice in {' '.join(args.corners)}")
        periods = read_periods(args.periods, args.corners)
        if args.print_periods:
            if args.reports:
                raise TimingError("--print-periods takes no reports")
            for corner in args.corners:
                print(f"{periods[corner] / 1000:.3f}")
            return 0
        reports = reports_by_corner([read_report(path) for path in args.reports], args.corners)
        listed_corners = {corner for corner in args.corners if listed(args.pending, PENDING_ROW.format(corner=corner))}
    except (TimingError, OSError, UnicodeDecodeError) as error:
        print(f"blocktiming: {error}", file=sys.stderr)
        return 1

    for line in summary(reports):
        print(line)
    found, misses = problems(reports, periods, listed_corners)
    for miss in misses:
        print(f"blocktiming: listed in signoff/pending: {miss}")
    for problem in found:
        print(f"blocktiming: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
