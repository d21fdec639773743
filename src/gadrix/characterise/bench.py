"""Testbench circuits around one cell, and a pool of ngspice workers."""

from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner
from .ngspice import NgspiceError, Point, Waves, run_batch

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SUPPLIES = {"VDD": "vdd", "VSS": "0"}


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports of one .subckt, continuation lines included (Magic wraps them on a block)."""
    if not netlist.is_file():
        raise NgspiceError(f"{netlist}: no such netlist")
    for match in SUBCKT.finditer(re.sub(r"\n\+", " ", netlist.read_text())):
        if match.group(1) == cell:
            return match.group(2).split()
    raise NgspiceError(f"{netlist}: no .subckt {cell}")


def internal_nets(netlist: Path, cell: str) -> list[str]:
    """Nets of the cell that are not ports, from its device and capacitor lines."""
    ports = subckt_ports(netlist, cell)
    nets, inside = set(), False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0] in "*+.":
            continue
        if words[0][0] in "CcRr":
            nets.update(words[1:3])
        elif words[0][0] in "XxMm":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            nets.update(nodes)
    return sorted(net for net in nets if net not in ports and net != "0")


@dataclass
class Edge:
    """One input transition, its 50% point at the time parameter."""

    pin: str
    level: int
    time: str


@dataclass
class Stimulus:
    initial: dict[str, int]
    edges: list[Edge] = field(default_factory=list)

    def add(self, pin: str, level: int, time: str) -> None:
        self.edges.append(Edge(pin, level, time))


def ramp(pin: str) -> str:
    return f"ramp_{pin.lower()}"


def pwl(stimulus: Stimulus, source: str, invert: bool, params: dict[str, float], vdd: float) -> list[float]:
    """Time and voltage pairs of one input's straight ramps, each centred on its edge's time."""
    level = stimulus.initial[source]
    corners = [0.0, (level ^ invert) * vdd]
    for edge in stimulus.edges:
        if edge.pin != source or edge.level == level:
            continue
        if ramp(source) not in params:
            raise NgspiceError(f"no ramp for {source} in the point's parameters")
        middle, width = params[edge.time], params[ramp(source)]
        corners += [middle - width / 2, (level ^ invert) * vdd, middle + width / 2, (edge.level ^ invert) * vdd]
        level = edge.level
    return corners


def numbers(values: list[float]) -> str:
    return " ".join(f"{value:.12g}" for value in values)


class Circuit(list):
    """Testbench lines, with the stimulus and loads that made them."""

    def __init__(self, lines: list[str], stimulus: Stimulus, loads: dict[str, str], complements: dict[str, str],
                 defaults: dict[str, float]):
        super().__init__(lines)
        self.defaults = defaults
        self.stimulus = stimulus
        self.loads = loads
        self.complements = complements

    def sources(self) -> list[tuple[str, str, bool]]:
        """Each driven pin with the pin whose edges it follows and whether it is inverted."""
        pins = [(pin, pin, False) for pin in self.stimulus.initial]
        return pins + [(pin, source, True) for pin, source in self.complements.items()]

    def alters(self, params: dict[str, float], vdd: float) -> tuple[str, ...]:
        """The same sources and loads with this point's numbers, as ngspice alter commands."""
        params = self.defaults | params
        lines = [f"@vin_{pin.lower()}[pwl] = [ {numbers(pwl(self.stimulus, source, invert, params, vdd))} ]"
                 for pin, source, invert in self.sources()]
        for pin, value in self.loads.items():
            lines.append(f"cload_{pin.lower()} = {params[value]:.12g}")
        return tuple(lines)


@dataclass
class Bench:
    cell: str
    corner: Corner
    netlist: Path
    work: Path
    inputs: list[str] = field(default_factory=list)
    complements: dict[str, str] = field(default_factory=dict)
    workers: int = field(default_factory=lambda: os.cpu_count() or 1)
    step: float = 10e-12
    runs: int = 0

    def __post_init__(self):
        self.ports = subckt_ports(self.netlist, self.cell)
        missing = [port for port in [*SUPPLIES, *self.inputs] if port not in self.ports]
        if missing:
            raise NgspiceError(f"{self.netlist}: {self.cell} has no {', '.join(missing)} port")

    def circuit(self, stimulus: Stimulus, loads: dict[str, str], params: dict[str, float]) -> Circuit:
        """Cell with its own VDD source (vdd_cell), one PWL source per driven input and load capacitors."""
        missing = [source for source in self.complements.values() if source not in stimulus.initial]
        if missing:
            raise NgspiceError(f"the stimulus does not drive {', '.join(missing)}, whose complement the cell needs")
        undriven = [pin for pin in self.inputs if pin not in stimulus.initial and pin not in self.complements]
        if undriven:
            raise NgspiceError(f"the stimulus leaves {', '.join(undriven)} of {self.cell} undriven")

        circuit = Circuit([], stimulus, loads, self.complements, dict(params))
        lines = [f".param {name}={value:.12g}" for name, value in params.items()]
        lines.append("Vsupply vdd_cell 0 'vdd'")
        for pin, source, invert in circuit.sources():
            corners = pwl(stimulus, source, invert, params, self.corner.vdd)
            lines.append(f"Vin_{pin.lower()} {pin.lower()} 0 pwl({numbers(corners)})")
        lines.append(self.instance())
        for pin, value in loads.items():
            lines.append(f"Cload_{pin.lower()} {pin.lower()} 0 '{value}'")
        circuit.extend(lines)
        return circuit

    def instance(self) -> str:
        """The cell with its own supply node, so that its supply current can be measured alone."""
        nodes = ["vdd_cell" if port == "VDD" else SUPPLIES.get(port, port.lower()) for port in self.ports]
        return f"Xdut {' '.join(nodes)} {self.cell}"

    def simulate(self, name: str, circuit: list[str], points: list[Point], vectors: list[str]) -> list[Waves]:
        return self.simulate_many([(name, circuit, points, vectors)])[0]

    def simulate_many(self, jobs: list[tuple[str, list[str], list[Point], list[str]]], step: float | None = None,
                      options: list[str] | None = None) -> list[list[Waves]]:
        """Run every job's points in up to `workers` ngspice processes, each in its own folder."""
        parts = []
        for job, (name, circuit, points, vectors) in enumerate(jobs):
            if not points:
                raise NgspiceError(f"{name}: no points to simulate")
            if isinstance(circuit, Circuit):
                points = [Point(point.params, point.stop, circuit.alters(point.params, self.corner.vdd))
                          for point in points]
            chunks = max(1, min(self.workers, len(points) // 4))
            size = -(-len(points) // chunks)
            for number, start in enumerate(range(0, len(points), size)):
                folder = self.work / self.corner.name / name / f"part{number}"
                parts.append((job, folder, circuit, points[start:start + size], vectors, name))

        def one(part) -> list[Waves]:
            _, folder, circuit, points, vectors, name = part
            settings = [f".option {option}" for option in options or []]
            return run_batch(folder, self.corner, [self.netlist], settings + circuit, points, vectors,
                             step or self.step, title=f"{self.cell} {name} at {self.corner.name}")

        with ThreadPoolExecutor(max_workers=max(1, min(self.workers, len(parts)))) as pool:
            results = list(pool.map(one, parts))
        self.runs += sum(len(part[3]) for part in parts)
        collected: list[list[Waves]] = [[] for _ in jobs]
        for part, waves in zip(parts, results):
            collected[part[0]].extend(waves)
        return collected
