"""Critical charge of latch storage nodes under a double-exponential strike, on the stored value and on Q."""

from __future__ import annotations

import argparse
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

from .characterise import corners, ngspice
from .characterise.bench import internal_nets, numbers, subckt_ports
from .characterise.corners import CornerError
from .characterise.ngspice import NgspiceError, Point, Waves, control, read_point, run_deck
from .characterise.search import SearchError, bisect
from .reference import ReferenceError, guarded

CEILING = 1000.0
STEPS = 12
RISES = (10e-12, 20e-12, 50e-12)
FALLS = (200e-12, 250e-12, 300e-12)
SETTLED = 7
REFERENCE = Path("build/extracted/sg13g2_dlhq_1.spice")
# the kit latch never changes: its figures are measured by this target and committed with its netlist's hash
MEASURE = "make strike-reference"

# write with a G pulse, then hold G low while D and DN carry the opposite values
RAMP = 20e-12
WRITE = (50e-12, 400e-12)
DATA_SWAP = 550e-12
STRIKE = 700e-12
STEP = 10e-12

# before the strike every storage node must sit within this fraction of the supply from its rail
RAIL_MARGIN = 0.2

NODES = {"D": "d", "DN": "dn", "G": "g", "GATE": "g", "Q": "q", "VDD": "supply", "VSS": "0"}

# what a search judges a run by
STORED = "stored"
OUTPUT = "q"


class StrikeError(Exception):
    pass


@dataclass(frozen=True)
class Latch:
    cell: str
    label: str
    netlist: Path
    complement: bool
    true_nodes: tuple[str, ...]
    false_nodes: tuple[str, ...]
    output: str | None = None

    @property
    def storage(self) -> tuple[str, ...]:
        return self.true_nodes + self.false_nodes

    def level(self, node: str, state: int) -> int:
        return state if node in self.true_nodes else 1 - state


def dice(netlist: Path) -> Latch:
    return Latch("gadice_1", "gadice_1", netlist, True, ("x1", "x3"), ("x2", "x4"), "Q")


def dlhq(netlist: Path) -> Latch:
    return Latch("sg13g2_dlhq_1", "dlhq_1", netlist, False, ("qint",), ("qint_b",))


@dataclass(frozen=True)
class Shape:
    rise: float
    fall: float

    def current(self, charge_fc: float) -> float:
        return charge_fc * 1e-15 / (self.fall - self.rise)

    @property
    def stop(self) -> float:
        return STRIKE + SETTLED * self.fall


SHAPES = tuple(Shape(rise, fall) for rise in RISES for fall in FALLS)


@dataclass(frozen=True)
class Case:
    latch: Latch
    nodes: tuple[str, ...]
    state: int
    shape: Shape
    watch: str = STORED

    @property
    def strike(self) -> tuple:
        return self.latch.cell, self.nodes, self.state, self.shape


@dataclass(frozen=True)
class Finding:
    case: Case
    held: float
    flipped: float | None

    @property
    def figure(self) -> float:
        return self.held if self.flipped is not None else CEILING


def describe(case: Case) -> str:
    judged = " judged on Q" if case.watch == OUTPUT else ""
    return (f"{case.latch.cell} {'+'.join(case.nodes)} state {case.state} "
            f"Tr {case.shape.rise * 1e12:g} ps Tf {case.shape.fall * 1e12:g} ps{judged}")


def effect(case: Case) -> str:
    return "moves Q" if case.watch == OUTPUT else "flips"


# Charge search

def search(flips: Callable[[list[Case], list[float]], list[bool]], cases: list[Case],
           steps: int = STEPS) -> list[Finding]:
    """Strike every case at the ceiling, then bisect those that flipped over (0, ceiling] in lockstep.

    A case that holds at the ceiling reads exactly the ceiling. One that flips reads the greatest charge
    seen to hold, so a flip at the ceiling never prints the ceiling. A case judged on Q flips when Q moves.
    """
    at_ceiling = checked(flips, cases, [CEILING] * len(cases))
    struck = [index for index, flipped in enumerate(at_ceiling) if flipped]

    def judge(indices: list[int], charges: list[float]) -> list[bool]:
        return checked(flips, [cases[struck[index]] for index in indices], charges)

    # a flip is the bisection's passing side, so its failing bound is the greatest charge that held
    outcomes = bisect(judge, [(0.0, CEILING)] * len(struck), steps)
    findings = [Finding(case, CEILING, None) for case in cases]
    for index, outcome in zip(struck, outcomes):
        case = cases[index]
        if not outcome.found and checked(flips, [case], [0.0])[0]:
            raise StrikeError(f"{describe(case)}: {effect(case)} with no charge, so the written state does not hold")
        if not outcome.found:
            raise StrikeError(f"{describe(case)}: judged both ways at the ceiling")
        findings[index] = Finding(case, outcome.failing, outcome.passing)
    return findings


def checked(flips, cases: list[Case], charges: list[float]) -> list[bool]:
    verdicts = list(flips(cases, charges)) if cases else []
    if len(verdicts) != len(cases):
        raise SearchError(f"{len(verdicts)} verdicts for {len(cases)} strikes")
    return verdicts


def least(findings: list[Finding]) -> Finding:
    if not findings:
        raise StrikeError("no strike cases to take the least of")
    return min(findings, key=lambda finding: finding.figure)


# Circuits

def pwl(pairs: list[tuple[float, float]]) -> str:
    return numbers([value for pair in pairs for value in pair])


def data_levels(state: int, vdd: float) -> list[tuple[float, float]]:
    written, holding = state * vdd, (1 - state) * vdd
    return [(0.0, written), (DATA_SWAP - RAMP / 2, written), (DATA_SWAP + RAMP / 2, holding)]


def enable_levels(vdd: float) -> list[tuple[float, float]]:
    rise, fall = WRITE
    return [(0.0, 0.0), (rise - RAMP / 2, 0.0), (rise + RAMP / 2, vdd), (fall - RAMP / 2, vdd), (fall + RAMP / 2, 0.0)]


def source(node: str) -> str:
    return f"istrike_{node}"


def exp_values(amplitude: float, shape: Shape) -> str:
    """EXP source values for Io (exp(-t/Tf) - exp(-t/Tr)) from the strike time on."""
    return f"0 {amplitude:.12g} {STRIKE:.12g} {shape.rise:.12g} {STRIKE:.12g} {shape.fall:.12g}"


def circuit(latch: Latch, vdd: float) -> list[str]:
    ports = subckt_ports(latch.netlist, latch.cell)
    strange = [port for port in ports if port not in NODES]
    if strange:
        raise StrikeError(f"{latch.netlist}: {latch.cell} has ports {', '.join(strange)} that the bench cannot drive")
    if latch.output and latch.output not in ports:
        raise StrikeError(f"{latch.netlist}: {latch.cell} has no port {latch.output}")
    nets = {net.lower() for net in internal_nets(latch.netlist, latch.cell)}
    missing = [node for node in latch.storage if node not in nets]
    if missing:
        raise StrikeError(f"{latch.netlist}: {latch.cell} has no net {', '.join(missing)}")

    lines = ["Vsupply supply 0 'vdd'", f"Vg g 0 pwl({pwl(enable_levels(vdd))})",
             f"Vd d 0 pwl({pwl(data_levels(0, vdd))})"]
    if latch.complement:
        lines.append(f"Vdn dn 0 pwl({pwl(data_levels(1, vdd))})")
    # Q is left unloaded, the worst case for a disturb: a load would slow Q and hide a short dip
    lines.append(f"Xdut {' '.join(NODES[port] for port in ports)} {latch.cell}")
    lines += [f"{source(node)} xdut.{node} 0 exp({exp_values(0.0, SHAPES[0])})" for node in latch.storage]
    return lines


def alters(case: Case, charge: float, vdd: float) -> tuple[str, ...]:
    """One strike's sources: current out of a node at 1 and into a node at 0."""
    latch, shape = case.latch, case.shape
    lines = [f"@vd[pwl] = [ {pwl(data_levels(case.state, vdd))} ]"]
    if latch.complement:
        lines.append(f"@vdn[pwl] = [ {pwl(data_levels(1 - case.state, vdd))} ]")
    for node in latch.storage:
        amplitude = 0.0
        if node in case.nodes:
            amplitude = shape.current(charge) * (1 if latch.level(node, case.state) else -1)
        lines.append(f"@{source(node)}[exp] = [ {exp_values(amplitude, shape)} ]")
    return tuple(lines)


def vectors(latch: Latch) -> list[str]:
    # a port has no name inside the instance, so Q is read on the bench's net
    names = [f"v(xdut.{node})" for node in latch.storage]
    if latch.output:
        names.append(output_vector(latch))
    return names


def output_vector(latch: Latch) -> str:
    return f"v({NODES[latch.output]})"


def rail(value: float, vdd: float) -> int | None:
    if value >= (1 - RAIL_MARGIN) * vdd:
        return 1
    if value <= RAIL_MARGIN * vdd:
        return 0
    return None


def verdict(case: Case, waves: Waves, vdd: float) -> str:
    """held, flipped or undecided, from the storage nodes at the end against the written state.

    A node still recovering at the end is read against half the supply, as the value it stores. Nodes
    that disagree leave the run undecided, which the search counts as a flip.
    """
    latch = case.latch
    before = max(0, int((waves.time < STRIKE).sum()) - 1)
    for node in latch.storage:
        value = waves[f"v(xdut.{node})"][before]
        if rail(value, vdd) != latch.level(node, case.state):
            raise StrikeError(f"{describe(case)}: {node} is at {value:.3f} V before the strike, "
                              f"not at the written level {latch.level(node, case.state)}")

    ends = [int(waves[f"v(xdut.{node})"][-1] > vdd / 2) for node in latch.storage]
    written = [latch.level(node, case.state) for node in latch.storage]
    if ends == written:
        return "held"
    if ends == [1 - value for value in written]:
        return "flipped"
    return "undecided"


def disturbed(case: Case, waves: Waves, vdd: float) -> bool:
    """Whether Q reads the other side of half the supply at any sample from the strike on.

    Q carries the written value, and must sit at its rail before the strike.
    """
    vector = output_vector(case.latch)
    time, values = waves.time, waves[vector]
    before = max(0, int((time < STRIKE).sum()) - 1)
    if rail(values[before], vdd) != case.state:
        raise StrikeError(f"{describe(case)}: {vector} is at {values[before]:.3f} V before the strike, "
                          f"not at the written level {case.state}")

    reads = values[time >= STRIKE] > vdd / 2
    return bool((reads != bool(case.state)).any())


@dataclass(frozen=True)
class Judgement:
    stored: str
    moved: bool | None

    def upset(self, case: Case) -> bool:
        if case.watch == STORED:
            return self.stored != "held"
        if self.moved is None:
            raise StrikeError(f"{describe(case)}: Q is not read in the runs of {case.latch.cell}")
        return self.moved


def judgement(case: Case, waves: Waves, vdd: float) -> Judgement:
    moved = disturbed(case, waves, vdd) if case.latch.output else None
    return Judgement(verdict(case, waves, vdd), moved)


# Batches

class Striker:
    """Strikes in rounds, each round's runs in batches over a pool of ngspice processes."""

    def __init__(self, latches: list[Latch], header: Path, vdd: float, work: Path, workers: int):
        if not header.is_file():
            raise StrikeError(f"{header}: no simulation header")
        self.header = header
        self.vdd = vdd
        self.work = work
        self.workers = max(1, workers)
        self.circuits = {latch.cell: circuit(latch, vdd) for latch in latches}
        self.known: dict[tuple, Judgement] = {}
        self.undecided: dict[tuple, int] = {}
        self.runs = 0
        self.output_runs = 0
        self.batches = 0
        self.rounds = 0

    @staticmethod
    def key(case: Case, charge: float) -> tuple:
        # every unstruck run of a latch in one state is the same run, and a run serves both judgements
        if charge == 0:
            return case.latch.cell, case.state
        return case.strike, charge

    def flips(self, cases: list[Case], charges: list[float]) -> list[bool]:
        wanted, for_stored = {}, set()
        for case, charge in zip(cases, charges):
            key = self.key(case, charge)
            if key not in self.known:
                wanted.setdefault(key, (case, charge))
                if case.watch == STORED:
                    for_stored.add(key)
        if wanted:
            self.simulate(list(wanted.values()))
            self.output_runs += len(wanted) - len(for_stored)
        return [self.known[self.key(case, charge)].upset(case) for case, charge in zip(cases, charges)]

    def simulate(self, trials: list[tuple[Case, float]]) -> None:
        self.rounds += 1
        batches = []
        for cell in self.circuits:
            mine = [trial for trial in trials if trial[0].latch.cell == cell]
            if not mine:
                continue
            count = min(len(mine), max(1, round(self.workers * len(mine) / len(trials))))
            for part in range(count):
                folder = self.work / f"round{self.rounds:02d}" / f"{cell}_{part}"
                batches.append((folder, mine[part::count]))

        with ThreadPoolExecutor(max_workers=min(self.workers, len(batches))) as pool:
            results = list(pool.map(self.batch, batches))
        for (_, chunk), outcomes in zip(batches, results):
            for (case, charge), outcome in zip(chunk, outcomes):
                self.known[self.key(case, charge)] = outcome
                if outcome.stored == "undecided":
                    self.undecided[case.strike] = self.undecided.get(case.strike, 0) + 1
        self.runs += len(trials)
        self.batches += len(batches)

    def batch(self, batch: tuple[Path, list[tuple[Case, float]]]) -> list[Judgement]:
        folder, chunk = batch
        latch = chunk[0][0].latch
        points = [Point({}, case.shape.stop, alters(case, charge, self.vdd)) for case, charge in chunk]
        names = vectors(latch)
        deck = [f"* strike on {latch.cell}", f'.include "{self.header.resolve()}"',
                f'.include "{latch.netlist.resolve()}"', *self.circuits[latch.cell],
                *control(points, names, STEP), ".end"]
        run_deck(folder, deck)
        outcomes = []
        for index, (case, _) in enumerate(chunk):
            waves = read_point(folder / f"point{index}.txt", names, points[index].stop)
            outcomes.append(judgement(case, waves, self.vdd))
        return outcomes


# Figures

def singles(latch: Latch) -> list[Case]:
    return [Case(latch, (node,), state, shape)
            for node in sorted(latch.storage) for state in (0, 1) for shape in SHAPES]


def disturbs(latch: Latch) -> list[Case]:
    return [replace(case, watch=OUTPUT) for case in singles(latch)]


def pairs(latch: Latch) -> list[Case]:
    return [Case(latch, nodes, state, shape)
            for nodes in (latch.true_nodes, latch.false_nodes) for state in (0, 1) for shape in SHAPES]


def least_of(findings: list[Finding], nodes: tuple[str, ...] | None = None, state: int | None = None) -> float:
    chosen = [finding for finding in findings
              if (nodes is None or finding.case.nodes == nodes) and (state is None or finding.case.state == state)]
    return least(chosen).figure


def dice_figures(dice_singles: list[Finding], dice_pairs: list[Finding],
                 dice_disturbs: list[Finding]) -> dict[str, float]:
    found = {"single_qcrit_fc": least_of(dice_singles)}
    for (node,) in sorted({finding.case.nodes for finding in dice_singles}):
        for state in (0, 1):
            found[f"{node}_state{state}_qcrit_fc"] = least_of(dice_singles, (node,), state)

    found["q_disturb_qcrit_fc"] = least_of(dice_disturbs)
    for (node,) in sorted({finding.case.nodes for finding in dice_disturbs}):
        for state in (0, 1):
            found[f"q_disturb_{node}_state{state}_qcrit_fc"] = least_of(dice_disturbs, (node,), state)

    for nodes in sorted({finding.case.nodes for finding in dice_pairs}):
        name = "pair_" + "_".join(nodes)
        found[f"{name}_qcrit_fc"] = least_of(dice_pairs, nodes)
        for state in (0, 1):
            found[f"{name}_state{state}_qcrit_fc"] = least_of(dice_pairs, nodes, state)
    return found


def reference_figures(reference: list[Finding]) -> dict[str, float]:
    label = least(reference).case.latch.label
    found = {f"{label}_qcrit_fc": least_of(reference)}
    for (node,) in sorted({finding.case.nodes for finding in reference}):
        found[f"{label}_{node}_qcrit_fc"] = least_of(reference, (node,))
        for state in (0, 1):
            found[f"{label}_{node}_state{state}_qcrit_fc"] = least_of(reference, (node,), state)
    return found


def figures(dice_singles: list[Finding], dice_pairs: list[Finding], reference: list[Finding],
            dice_disturbs: list[Finding]) -> dict[str, float]:
    return dice_figures(dice_singles, dice_pairs, dice_disturbs) | reference_figures(reference)


def reference_names(latch: Latch) -> list[str]:
    """Every figure that reference_figures gives for the latch."""
    names = [f"{latch.label}_qcrit_fc"]
    for node in sorted(latch.storage):
        names += [f"{latch.label}_{node}_qcrit_fc", *(f"{latch.label}_{node}_state{state}_qcrit_fc" for state in (0, 1))]
    return names


def regroup(findings: list[Finding], groups: list[list[Case]]) -> list[list[Finding]]:
    grouped, start = [], 0
    for group in groups:
        grouped.append(findings[start:start + len(group)])
        start += len(group)
    return grouped


def bound(finding: Finding) -> str:
    return f">= {CEILING:g}" if finding.flipped is None else f"{finding.held:.2f}"


def write_table(path: Path, corner: str, findings: list[Finding], undecided: dict[tuple, int]) -> None:
    """One row for each strike; q_disturb_fc is empty where Q was not judged."""
    on_output = {finding.case.strike: finding for finding in findings if finding.case.watch == OUTPUT}
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "nodes", "state", "tr_ps", "tf_ps", "qcrit_fc", "flipped_at_fc",
                         "q_disturb_fc", "undecided_runs"])
        for finding in findings:
            case = finding.case
            if case.watch != STORED:
                continue
            flipped = "" if finding.flipped is None else f"{finding.flipped:.2f}"
            disturb = bound(on_output[case.strike]) if case.strike in on_output else ""
            writer.writerow([corner, case.latch.cell, "+".join(case.nodes), case.state,
                             f"{case.shape.rise * 1e12:g}", f"{case.shape.fall * 1e12:g}", bound(finding), flipped,
                             disturb, undecided.get(case.strike, 0)])


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise StrikeError(f"{name} is not set: run the bench through signoff, or give the option")
    return value


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.strike", description=__doc__)
    parser.add_argument("--netlist", type=Path, help="gadice_1 netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--reference", type=Path, default=REFERENCE, help="netlist of sg13g2_dlhq_1")
    parser.add_argument("--reference-figures", type=Path,
                        help="committed figures of sg13g2_dlhq_1: its netlist's hash must match theirs, and they are "
                             "printed in place of striking it")
    parser.add_argument("--reference-only", action="store_true",
                        help="strike sg13g2_dlhq_1 alone, for its committed figures")
    parser.add_argument("--own-header", action="store_true",
                        help="models and supply of --corner from the locked limits, for a run outside signoff")
    parser.add_argument("--limits", type=Path, default=Path("signoff/gadrix.limits.toml"))
    parser.add_argument("--summary", type=Path, help="a copy of the figures as name = value lines")
    parser.add_argument("--header", type=Path, help="models, corner and supply (default $SIGNOFF_HEADER)")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--corner", help="corner named in the table (default $SIGNOFF_CORNER)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--table", default="strike_cases.csv", help="per-case table, in the run folder")
    args = parser.parse_args(argv)
    if args.reference_only and args.reference_figures:
        parser.error("--reference-only strikes the kit latch, and --reference-figures takes its committed figures")

    started = time.monotonic()
    try:
        work = args.work or Path(environment("SIGNOFF_DIR"))
        corner = args.corner or environment("SIGNOFF_CORNER")
        if not args.reference.is_file():
            raise StrikeError(f"{args.reference}: no such netlist")
        committed = {}
        if args.reference_figures:
            kit, digest = guarded(args.reference_figures, args.reference, args.limits, corner,
                                  reference_names(dlhq(args.reference)), MEASURE)
            committed = kit.corner(corner)
        if args.own_header:
            where = corners.corner(corner)
            work.mkdir(parents=True, exist_ok=True)
            header, vdd = work / "header.spice", where.vdd
            header.write_text("\n".join(ngspice.header(where, [])) + "\n")
        else:
            header = args.header or Path(environment("SIGNOFF_HEADER"))
            vdd = args.vdd if args.vdd is not None else float(environment("SIGNOFF_VDD"))

        reference = dlhq(args.reference)
        if args.reference_only:
            latches, groups = [reference], [singles(reference)]
        else:
            netlist = args.netlist or Path(environment("SIGNOFF_NETLIST"))
            if not netlist.is_file():
                raise StrikeError(f"{netlist}: no such netlist")
            latch = dice(netlist)
            if committed:
                latches, groups = [latch], [singles(latch), pairs(latch), disturbs(latch)]
            else:
                latches, groups = [latch, reference], [singles(latch), pairs(latch), singles(reference), disturbs(latch)]
        striker = Striker(latches, header, vdd, work / "strike", args.workers)
        findings = search(striker.flips, [case for group in groups for case in group], args.steps)
    except (StrikeError, NgspiceError, SearchError, ReferenceError, CornerError, ValueError, OSError) as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1

    table = work / args.table
    write_table(table, corner, findings, striker.undecided)
    grouped = regroup(findings, groups)
    if args.reference_only:
        found = reference_figures(grouped[0])
    elif committed:
        found = dice_figures(*grouped) | committed
        print(f"strike: {args.reference} hashes to {digest}, as in {args.reference_figures}; the dlhq_1 figures at "
              f"{corner} were measured at {kit.commit} by `{kit.command}` and are not simulated here")
    else:
        found = figures(*grouped)
    found["undecided_runs"] = sum(striker.undecided.values())
    text = "".join(f"{name} = {value:.6g}\n" for name, value in found.items())
    print(text, end="")
    if args.summary:
        args.summary.parent.mkdir(parents=True, exist_ok=True)
        args.summary.write_text(text)
    print(f"strike at {corner}: {striker.runs} ngspice runs ({striker.output_runs} for Q alone) in {striker.batches} "
          f"batches over {striker.rounds} rounds on {args.workers} workers, {time.monotonic() - started:.0f} s; "
          f"cases in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
