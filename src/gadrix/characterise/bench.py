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
    if not netlist.is_file():
        raise NgspiceError(f"{netlist}: no such netlist (run `signoff extract` first)")
    for match in SUBCKT.finditer(netlist.read_text()):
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


def pwl(pin: str, initial: int, edges: list[Edge], invert: bool = False) -> str:
    def volts(level: int) -> str:
        return "'vdd'" if level ^ invert else "0"

    points = [f"0 {volts(initial)}"]
    level = initial
    for edge in edges:
        if edge.pin != pin or edge.level == level:
            continue
        half = f"{ramp(pin)}/2"
        points.append(f"'{edge.time}-{half}' {volts(level)}")
        points.append(f"'{edge.time}+{half}' {volts(edge.level)}")
        level = edge.level
    return "pwl(" + " ".join(points) + ")"


class Circuit(list):
    """Testbench lines, with the stimulus and loads that made them."""

    def __init__(self, lines: list[str], stimulus: Stimulus, loads: dict[str, str], complements: dict[str, str],
                 defaults: dict[str, float]):
        super().__init__(lines)
        self.defaults = defaults
        self.stimulus = stimulus
        self.loads = loads
        self.complements = complements

    def alters(self, params: dict[str, float], vdd: float) -> tuple[str, ...]:
        """The same sources and loads with this point's numbers, as ngspice alter commands."""
        lines = []
        params = self.defaults | params
        pins = [(pin, pin, False) for pin in self.stimulus.initial]
        pins += [(pin, source, True) for pin, source in self.complements.items()]
        for pin, source, invert in pins:
            level = self.stimulus.initial[source]
            width = params[ramp(source)] if ramp(source) in params else None
            corners = [0.0, (level ^ invert) * vdd]
            for edge in self.stimulus.edges:
                if edge.pin != source or edge.level == level:
                    continue
                if width is None:
                    raise NgspiceError(f"no ramp for {source} in the point's parameters")
                middle = params[edge.time]
                corners += [middle - width / 2, (level ^ invert) * vdd, middle + width / 2, (edge.level ^ invert) * vdd]
                level = edge.level
            lines.append(f"@vin_{pin.lower()}[pwl] = [ {' '.join(f'{value:.12g}' for value in corners)} ]")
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

    def circuit(self, stimulus: Stimulus, loads: dict[str, str], params: dict[str, float]) -> list[str]:
        """Cell with its own VDD source (vdd_cell), one PWL source per driven input and load capacitors."""
        lines = [f".param {name}={value:.12g}" for name, value in params.items()]
        lines += ["Vsupply vdd_cell 0 'vdd'"]
        for pin, level in stimulus.initial.items():
            lines.append(f"Vin_{pin.lower()} {pin.lower()} 0 {pwl(pin, level, stimulus.edges)}")
        for pin, source in self.complements.items():
            if source not in stimulus.initial:
                raise NgspiceError(f"{pin} is the complement of {source}, which the stimulus does not drive")
            edges = [Edge(pin, edge.level, edge.time) for edge in stimulus.edges if edge.pin == source]
            lines.append(f"Vin_{pin.lower()} {pin.lower()} 0 {pwl(pin, stimulus.initial[source], edges, True)}")
            lines.append(f".param {ramp(pin)}='{ramp(source)}'")
        undriven = [pin for pin in self.inputs if pin not in stimulus.initial and pin not in self.complements]
        if undriven:
            raise NgspiceError(f"the stimulus leaves {', '.join(undriven)} of {self.cell} undriven")

        nodes = ["vdd_cell" if port == "VDD" else SUPPLIES.get(port, port.lower()) for port in self.ports]
        lines.append(f"Xdut {' '.join(nodes)} {self.cell}")
        for pin, value in loads.items():
            lines.append(f"Cload_{pin.lower()} {pin.lower()} 0 '{value}'")
        return Circuit(lines, stimulus, loads, self.complements, dict(params))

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
