"""Clock sweep of the flop-and-mux baseline through ORFS, written up as doc/baseline_sweep.rst."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

from gadrix.versions import VersionError, flow_version, folder_from, kit_version

DESIGN = "garf16x8_flops"
PLATFORM = "ihp-sg13g2"
BLOCK = Path("block") / DESIGN
COARSE = 50
FINE = 10
FINEST = 2
FAILURES = 2
POLL = 2
STOP_WAIT = 60
LOOSE = 10
WIDTH = 115

REPORT = "6_report.json"
ROUTE = "5_2_route.json"
SETUP_WS = "finish__timing__setup__ws"
HOLD_WS = "finish__timing__hold__ws"
AREA = "finish__design__instance__area"
SLACKS = {SETUP_WS: "setup slack", HOLD_WS: "hold slack"}
ZEROS = {
    "finish__timing__setup__tns": "setup TNS",
    "finish__timing__hold__tns": "hold TNS",
    "finish__timing__drv__max_slew": "max slew violations",
    "finish__timing__drv__max_cap": "max capacitance violations",
    "finish__timing__drv__max_fanout": "max fanout violations",
    "finish__timing__drv__setup_violation_count": "setup violations",
    "finish__timing__drv__hold_violation_count": "hold violations",
}
DRC = "detailedroute__route__drc_errors"

PERIOD = re.compile(r"^(\s*create_clock\s.*?-period\s+)(\d+(?:\.\d*)?|\.\d+)(?=\s|$)")
RUNS = "Runs"
SHORTEST = "Shortest closing target"
VERSIONS = "Versions"
RUNS_HEADER = ["Target (ns)", "Setup slack (ps)", "Hold slack (ps)", "Cell area (um2)", "Closed", "Flow time (s)"]
VERSIONS_HEADER = ["Part", "Version"]
ROW = re.compile(r"^   \* -(?: (.*))?$")
CELL = re.compile(r"^     -(?: (.*))?$")
MORE = re.compile(r"^       +(\S.*)$")
LITERAL = re.compile(r"^``(.+)``$")


class SweepError(Exception):
    pass


class MetricsError(Exception):
    pass


class TableError(Exception):
    pass


# periods

def period_text(target: int) -> str:
    text = f"{target / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def picoseconds(text: str) -> int:
    try:
        value = float(text) * 1000
    except ValueError:
        raise SweepError(f"period {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0 or abs(value - round(value)) > 1e-6:
        raise SweepError(f"period {text} ns is not a positive whole number of ps")
    return round(value)


def period_line(text: str, where: str) -> tuple[int, re.Match]:
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if "-period" in line]
    if len(found) != 1:
        raise SweepError(f"{where}: {len(found)} lines with -period, need exactly one create_clock line")
    match = PERIOD.match(lines[found[0]])
    if not match:
        raise SweepError(f"{where}: unreadable clock line: {lines[found[0]].strip()}")
    return found[0], match


def sdc_period(text: str, where: str) -> int:
    return picoseconds(period_line(text, where)[1].group(2))


def with_period(text: str, target: int, where: str) -> str:
    index, match = period_line(text, where)
    lines = text.splitlines(keepends=True)
    lines[index] = match.group(1) + period_text(target) + lines[index][match.end(2):]
    return "".join(lines)


# metrics and the closure rule

def read_json(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MetricsError(f"{path}: {error.strerror}") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise MetricsError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise MetricsError(f"{path}: not a JSON object")
    return data


def number(data: dict, key: str, path: Path) -> float:
    if key not in data:
        raise MetricsError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MetricsError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def metrics(report: Path, route: Path) -> dict[str, float]:
    finish, routing = read_json(report), read_json(route)
    figures = {key: number(finish, key, report) for key in [*SLACKS, AREA, *ZEROS]}
    figures[DRC] = number(routing, DRC, route)
    return figures


def run_metrics(run: Path) -> dict[str, float]:
    logs = run / "logs" / PLATFORM / DESIGN / "base"
    return metrics(logs / REPORT, logs / ROUTE)


def slack_ps(value: float) -> float:
    # ORFS gives slack in ns to 1 fs, and rounding to 1 fs keeps float error off the loose limit
    return round(value * 1000, 3)


def failures(figures: dict[str, float]) -> list[str]:
    reasons = [f"{name} {slack_ps(figures[key]):.1f} ps" for key, name in SLACKS.items() if figures[key] < 0]
    reasons += [f"{name} {figures[key]:g}" for key, name in ZEROS.items() if figures[key] != 0]
    if figures[DRC] != 0:
        reasons.append(f"DRC errors after routing {figures[DRC]:g}")
    return reasons


@dataclass(frozen=True)
class Run:
    target: int
    seconds: float
    reasons: tuple[str, ...] = ()
    figures: dict[str, float] = field(default_factory=dict)
    # a run kept from the committed page, whose row is written again as it stands
    row: tuple[str, ...] = ()

    @property
    def closed(self) -> bool:
        return not self.reasons


def judge(target: int, folder: Path, returncode: int, seconds: float) -> Run:
    try:
        figures = run_metrics(folder)
    except MetricsError as error:
        if returncode != 0:
            return Run(target, seconds, (f"flow exit {returncode}",))
        return Run(target, seconds, (str(error),))
    reasons = failures(figures)
    if returncode != 0:
        reasons.insert(0, f"flow exit {returncode}")
    return Run(target, seconds, tuple(reasons), figures)


# targets

def coarse_targets(start: int, outcomes: dict[int, bool]) -> tuple[list[int], bool]:
    """50 ps targets down to the second failure in order of target, and whether every one has its outcome."""
    targets, failed = [], 0
    for target in range(start, 0, -COARSE):
        targets.append(target)
        if outcomes.get(target) is False:
            failed += 1
            if failed == FAILURES:
                break
    return targets, all(target in outcomes for target in targets)


def fine_targets(start: int, outcomes: dict[int, bool]) -> list[int]:
    targets, decided = coarse_targets(start, outcomes)
    closed = [target for target in targets if outcomes.get(target)]
    if not decided or not closed:
        return []
    last = min(closed)
    return [target for target in range(last - FINE, last - COARSE, -FINE) if target > 0]


def finest_targets(start: int, outcomes: dict[int, bool]) -> list[int]:
    """2 ps targets below the shortest target of the first two phases that closed, once every one has its outcome."""
    fine = fine_targets(start, outcomes)
    targets = coarse_targets(start, outcomes)[0] + fine
    if not fine or not all(target in outcomes for target in targets):
        return []
    last = min(target for target in targets if outcomes[target])
    return [target for target in range(last - FINEST, last - FINE, -FINEST) if target > 0]


def needed(start: int, outcomes: dict[int, bool]) -> list[int]:
    return coarse_targets(start, outcomes)[0] + fine_targets(start, outcomes) + finest_targets(start, outcomes)


def next_targets(start: int, outcomes: dict[int, bool], running: set[int], slots: int) -> list[int]:
    """Targets to start now, in order, up to the free slots. A 50 ps target can start before those above it end."""
    targets, decided = coarse_targets(start, outcomes)
    if decided:
        targets = fine_targets(start, outcomes)
        if all(target in outcomes for target in targets):
            targets = finest_targets(start, outcomes)
    waiting = [target for target in targets if target not in outcomes and target not in running]
    return waiting[:max(slots, 0)]


def surplus(start: int, outcomes: dict[int, bool], running: set[int]) -> list[int]:
    """Running targets past the end of the 50 ps phase."""
    wanted = set(needed(start, outcomes))
    return sorted((target for target in running if target not in wanted), reverse=True)


def counted(start: int, outcomes: dict[int, bool]) -> list[int]:
    return [target for target in needed(start, outcomes) if target in outcomes]


def shortest(outcomes: dict[int, bool]) -> int | None:
    closed = [target for target, good in outcomes.items() if good]
    return min(closed) if closed else None


# page

def list_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def heading(title: str, underline: str) -> list[str]:
    return [title, underline * len(title), ""]


def run_row(run: Run) -> list[str]:
    if run.row:
        return list(run.row)
    figures = run.figures
    closed = "yes" if run.closed else f"no ({', '.join(run.reasons)})"
    return [
        period_text(run.target),
        f"{slack_ps(figures[SETUP_WS]):.1f}" if figures else "",
        f"{slack_ps(figures[HOLD_WS]):.1f}" if figures else "",
        f"{figures[AREA]:.0f}" if figures else "",
        closed,
        f"{run.seconds:.0f}",
    ]


def page(runs: list[Run], start: int, flow: str, kit: str) -> str:
    best = shortest({run.target: run.closed for run in runs})
    lines = heading("Baseline clock sweep", "=")
    paragraphs = [
        f"The flop-and-mux baseline ({BLOCK.as_posix()}) is taken through ORFS at a series of clock periods, and "
        "the shortest one that closes becomes the period of its committed SDC. Timing is at the typical corner, "
        f"the only timing corner of the flow. The sweep starts at {period_text(start)} ns and steps down by "
        f"{COARSE} ps until two targets have failed, then tries the targets {FINE} ps apart below the last one "
        f"that closed, and then the targets {FINEST} ps apart below the shortest of those that closed.",
        "A target closes when the flow exits without error, setup and hold slack are not negative, setup and hold "
        "TNS are zero, there are no slew, capacitance, fanout, setup or hold violations and detailed routing "
        "leaves no DRC errors. In CI, ``python -m gadrix.closure`` applies the same rule to a run at the "
        f"committed period. It also fails when the worst setup slack there is {LOOSE} ps or more, when the period "
        "is not the shortest closing target below, or when the installed flow or kit differs from the versions "
        "below.",
        "This page is generated by ``make baseline-sweep`` with src/gadrix/sweep.py, which is not run in CI. A "
        "sweep given the page keeps its rows and runs only the targets that it lacks, with the flow and kit that "
        "the page names.",
    ]
    for paragraph in paragraphs:
        lines += [textwrap.fill(paragraph, WIDTH), ""]
    lines += heading(RUNS, "-")
    lines += list_table(RUNS_HEADER, [run_row(run) for run in sorted(runs, key=lambda run: -run.target)])
    lines += ["Cell area is that of the standard cells without fill.", ""]
    lines += heading(SHORTEST, "-")
    if best is None:
        lines += ["No target closed.", ""]
    else:
        lines += [f"The shortest target that closed is {period_text(best)} ns.", ""]
    lines += heading(VERSIONS, "-")
    lines += list_table(VERSIONS_HEADER, [["flow", f"``{flow}``"], ["kit", f"``{kit}``"]])
    return "\n".join(lines)


def sections(text: str) -> dict[str, list[str]]:
    lines = text.splitlines()
    found: dict[str, list[str]] = {}
    current = None
    index = 0
    while index < len(lines):
        line = lines[index]
        below = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and below and set(below) <= {"=", "-"} and len(below) >= len(line.rstrip()):
            current = line.strip()
            if current in found:
                raise TableError(f"section {current} appears twice")
            found[current] = []
            index += 2
            continue
        if current is not None:
            found[current].append(line)
        index += 1
    return found


def table_rows(found: dict[str, list[str]], title: str, header: list[str]) -> list[list[str]]:
    if title not in found:
        raise TableError(f"no section {title}")
    lines = found[title]
    starts = [index for index, line in enumerate(lines) if line.strip() == ".. list-table::"]
    if len(starts) != 1:
        raise TableError(f"section {title} holds {len(starts)} list-tables, not one")

    rows: list[list[str]] = []
    for line in lines[starts[0] + 1:]:
        if not line.strip() or line.strip() == ":header-rows: 1":
            continue
        if not line.startswith(" "):
            break
        if match := ROW.match(line):
            rows.append([match.group(1) or ""])
        elif (match := CELL.match(line)) and rows:
            rows[-1].append(match.group(1) or "")
        elif (match := MORE.match(line)) and rows:
            rows[-1][-1] = f"{rows[-1][-1]} {match.group(1)}".strip()
        else:
            raise TableError(f"section {title}: unparsed line {line.strip()!r}")

    if not rows or rows[0] != header:
        raise TableError(f"section {title}: header is not {', '.join(header)}")
    for row in rows[1:]:
        if len(row) != len(header):
            raise TableError(f"section {title}: row {row} has {len(row)} cells, not {len(header)}")
    return rows[1:]


@dataclass(frozen=True)
class Table:
    outcomes: dict[int, bool]
    flow: str
    kit: str
    rows: dict[int, tuple[str, ...]] = field(default_factory=dict)

    @property
    def shortest(self) -> int | None:
        return shortest(self.outcomes)


def read_table(text: str) -> Table:
    found = sections(text)
    outcomes, rows = {}, {}
    for row in table_rows(found, RUNS, RUNS_HEADER):
        try:
            target = picoseconds(row[0])
        except SweepError:
            raise TableError(f"section {RUNS}: unreadable target {row[0]!r}") from None
        if row[4] != "yes" and row[4] != "no" and not row[4].startswith("no ("):
            raise TableError(f"section {RUNS}: closed is {row[4]!r}, not yes or no")
        if target in outcomes:
            raise TableError(f"section {RUNS}: target {row[0]} appears twice")
        outcomes[target] = row[4] == "yes"
        rows[target] = tuple(row)

    versions = {}
    for part, cell in table_rows(found, VERSIONS, VERSIONS_HEADER):
        match = LITERAL.match(cell)
        if part not in ("flow", "kit") or part in versions or not match:
            raise TableError(f"section {VERSIONS}: unreadable row {part} {cell}")
        versions[part] = match.group(1)
    if set(versions) != {"flow", "kit"}:
        raise TableError(f"section {VERSIONS}: needs a flow and a kit row")
    return Table(outcomes, versions["flow"], versions["kit"], rows)


def kept_runs(table: Table, flow: str, kit: str) -> dict[int, Run]:
    """The page's runs, to be kept by a sweep that goes on from it with the same flow and kit."""
    if (flow, kit) != (table.flow, table.kit):
        raise SweepError(f"the page was swept with '{table.flow}' and '{table.kit}', and this machine has "
                         f"'{flow}' and '{kit}': sweep again from the start")
    runs = {}
    for target, row in table.rows.items():
        reasons = () if table.outcomes[target] else (row[4],)
        try:
            seconds = float(row[5])
        except ValueError:
            raise SweepError(f"the page's row for {row[0]} ns has flow time {row[5]!r}") from None
        runs[target] = Run(target, seconds, reasons, row=row)
    return runs


# flows

def launch(target: int, args: argparse.Namespace, cores: int) -> subprocess.Popen:
    folder = args.runs / str(target)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sdc = folder / args.sdc.name
    sdc.write_text(with_period(args.sdc.read_text(), target, str(args.sdc)))
    command = [
        "make", "-j1", "-C", str(args.flow_home), "--no-print-directory",
        f"DESIGN_CONFIG={args.config}", f"GADRIX={Path.cwd().resolve()}", f"WORK_HOME={folder}",
        f"NUM_CORES={cores}", f"SDC_FILE={sdc}", "finish",
    ]
    with open(folder / "flow.log", "w") as log:
        # own session, so that a flow no longer needed can be stopped with its children
        return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)


def stop(process: subprocess.Popen) -> None:
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=STOP_WAIT)
    except ProcessLookupError:
        pass
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


def summary(run: Run) -> str:
    verdict = "closed" if run.closed else f"not closed ({', '.join(run.reasons)})"
    slack = f", setup slack {slack_ps(run.figures[SETUP_WS]):.1f} ps" if run.figures else ""
    return f"{period_text(run.target)} ns: {verdict}{slack}, {run.seconds:.0f} s"


def sweep(args: argparse.Namespace, start: int, kept: dict[int, Run] | None = None) -> list[Run]:
    cores = args.cores // args.parallel
    runs: dict[int, Run] = dict(kept or {})
    outcomes: dict[int, bool] = {target: run.closed for target, run in runs.items()}
    running: dict[int, tuple[subprocess.Popen, float]] = {}
    try:
        while True:
            for target in surplus(start, outcomes, set(running)):
                stop(running.pop(target)[0])
                print(f"{period_text(target)} ns: stopped, past the end of the {COARSE} ps phase", flush=True)
            for target in next_targets(start, outcomes, set(running), args.parallel - len(running)):
                running[target] = (launch(target, args, cores), time.monotonic())
                print(f"{period_text(target)} ns: started in {args.runs / str(target)}", flush=True)
            if not running:
                break

            time.sleep(POLL)
            for target, (process, began) in list(running.items()):
                if process.poll() is None:
                    continue
                del running[target]
                runs[target] = judge(target, args.runs / str(target), process.returncode, time.monotonic() - began)
                outcomes[target] = runs[target].closed
                print(summary(runs[target]), flush=True)
    finally:
        for process, _ in running.values():
            stop(process)
    return [runs[target] for target in counted(start, outcomes)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.sweep", description=__doc__)
    parser.add_argument("--config", type=Path, default=BLOCK / "config.mk", help="ORFS design config")
    parser.add_argument("--sdc", type=Path, default=BLOCK / f"{DESIGN}.sdc", help="SDC whose period is swept")
    parser.add_argument("--runs", type=Path, default=Path("build/sweep") / DESIGN, help="one folder per target below")
    parser.add_argument("--parallel", type=int, default=2, help="flows at once")
    parser.add_argument("--cores", type=int, default=4, help="cores shared by the flows")
    parser.add_argument("--start", type=str, default="1.0", help="first target (ns)")
    parser.add_argument("--output", type=Path, default=Path("doc/baseline_sweep.rst"))
    parser.add_argument("--resume", action="store_true",
                        help="keep the runs of the page at --output and run only the targets that it lacks")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)

    try:
        if args.parallel < 1 or args.cores < args.parallel:
            raise SweepError(f"{args.cores} cores cannot run {args.parallel} flows")
        start = picoseconds(args.start)
        args.flow_home = folder_from(args.flow_home, "FLOW_HOME").resolve()
        args.config, args.sdc, args.runs = args.config.resolve(), args.sdc.resolve(), args.runs.resolve()
        if not args.config.is_file():
            raise SweepError(f"{args.config}: no such file")
        with_period(args.sdc.read_text(), start, str(args.sdc))
        flow = flow_version(args.flow_home)
        kit = kit_version(folder_from(args.pdk_root, "PDK_ROOT"))
        kept = kept_runs(read_table(args.output.read_text()), flow, kit) if args.resume else {}
        runs = sweep(args, start, kept)
    except TableError as error:
        print(f"sweep: {args.output}: {error}", file=sys.stderr)
        return 1
    except (SweepError, VersionError, OSError, UnicodeDecodeError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    args.output.write_text(page(runs, start, flow, kit))
    best = shortest({run.target: run.closed for run in runs})
    if best is None:
        print(f"no target closed, table in {args.output}")
        return 1
    print(f"shortest closing target: {period_text(best)} ns, table in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
