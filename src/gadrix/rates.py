"""Rate bench of a register file block after extraction: read access, read and write periods, clock charge."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gadrix.blockcost import RAMP, ramps
from gadrix.characterise.bench import subckt_ports
from gadrix.characterise import corners, ngspice
from gadrix.characterise.corners import CornerError
from gadrix.characterise.ngspice import NgspiceError, Waves, kit_root, read_point, run_deck
from gadrix.lef import LefError, macro_areas
from gadrix.reference import ReferenceError, guarded

TOP = "garf16x8_flops"
PREFIX = "flops"
WORDS = 16
WIDTH = 8
BUSES = {"WE": 3, "WA": 4, "WD": 8, "RA": 4}
DRIVER = "sg13g2_buf_4"
LOAD = 10e-15
FIRST_EDGE = 0.3e-9
# After the last edge, until the words are judged: the last write lands in the high phase after that edge, and in
# garf16x8 at the slow corner a bitcell's Q moves up to 1.3 ns after the edge (clock tree, clock gate, word line, the
# DICE nodes, then Q's C-element), so the 1.35 ns that the baseline's flops needed judged a word still moving.
SETTLE = 2.5e-9
# after the last edge of a read sequence, whose last sample is where the RD register's clock rises
READ_SETTLE = 0.8e-9
# with a largest step given, the step no longer caps the timestep; 100 ps took no fewer points than 50 ps
STEP = 10e-12
MAX_STEP = 50e-12
# The kit's fill cells each hold a floating piece that Magic extracts as a node with only capacitors;
# rshunt gives those nodes the DC path that the operating point needs. KLU's first Newton pass at the
# operating point meets a singular matrix at a PSP noise node, so noopiter goes straight to gmin stepping.
OPTIONS = ["method=gear", "reltol=1e-3", "rshunt=1e12", "klu", "noopiter"]
STEP_PS = 2
# a bit between these fractions of the supply is neither value, and fails
LOW, HIGH = 0.2, 0.8
PATHS = 8
# A whole sequence is 15 to 25 ns of a 9,000-device netlist, up to 25 minutes of one core; with the two corners,
# the strike bench and the rest of signoff sharing two cores, one run took over the characteriser's 30 minutes.
RUN_TIMEOUT = 7200
RAW_WORDS = 2
RELEASE = 0.1e-9
PRELOAD_OHMS = 1e3
# quiet tail of the write run: the words are set by switches with CLK low, then CLK runs alone
QUIET_EDGES = 3
RELOAD = 0.1e-9
RELOAD_GAP = 0.3e-9
CLOCK_DOWN = 0.8e-9

STORAGE = "words[{word}].data[{bit}]"


class RateError(Exception):
    pass


# sequences

@dataclass(frozen=True)
class Cycle:
    """Inputs launched at one CLK port edge and taken at the next."""

    we: int
    wa: int
    wd: int
    ra: int


@dataclass
class Plan:
    name: str
    cycles: list[Cycle]
    preload: list[int]
    # cycles whose RD capture is judged
    reads: list[int] = field(default_factory=list)
    # cycles whose RA change is one bit, for the access measure
    toggles: list[int] = field(default_factory=list)
    check_words: bool = False
    # quiet cycles after the check, with the words set all zeros and then all ones
    tail: bool = False
    # the cycles that ran before a window, latest last, and the word that the last of them read
    before: list[Cycle] = field(default_factory=list)
    last_read: int | None = None

    def prefix(self, count: int) -> Plan:
        """The first count cycles, judged as a whole sequence."""
        return self.window(0, count)

    def window(self, start: int, end: int) -> Plan:
        """Cycles start to end - 1 as a sequence of their own, on the words that the cycles before leave."""
        if not 0 <= start < end <= len(self.cycles):
            raise RateError(f"a window of the {self.name} sequence must lie in cycles 0 to {len(self.cycles)}, "
                            f"not {start} to {end}")
        words = list(self.preload)
        for cycle in self.cycles[:start]:
            if vote(cycle.we):
                words[cycle.wa] = cycle.wd
        name = f"{self.name}{end}" if start == 0 else f"{self.name}{start}to{end}"
        return Plan(name, self.cycles[start:end], words,
                    [cycle - start for cycle in self.reads if start <= cycle < end],
                    [cycle - start for cycle in self.toggles if start < cycle < end], self.check_words,
                    before=self.before + self.cycles[:start],
                    last_read=model(self)[0][start - 1] if start else self.last_read)


def vote(we: int) -> bool:
    return bin(we & 0b111).count("1") >= 2


def model(plan: Plan) -> tuple[list[int], list[int]]:
    """RD captured for each cycle and the words after the last edge, as the baseline's RTL has them."""
    words = list(plan.preload)
    captured = []
    for cycle in plan.cycles:
        captured.append(words[cycle.ra])
        if vote(cycle.we):
            words[cycle.wa] = cycle.wd
    return captured, words


def parity(word: int) -> int:
    return 0xFF if bin(word).count("1") % 2 else 0x00


# Each step of the read walk changes one RA bit, each bit moves both ways with every D rising and falling, and
# garf16x8's groups of four words are entered and left along all eight single-bit group changes.
WALK = [0, 1, 3, 7, 15, 11, 3, 2, 0, 8, 9, 11, 15, 7, 3]


def other_word(last: int, written: list[int]) -> int:
    """A word for the read after the last hit read: not written, and reading it flips every RD bit."""
    for change in (0b0101, 0b1010, 0b0011, 0b1100, 0b0110, 0b1001):
        if last ^ change not in written:
            return last ^ change
    raise RateError(f"no word left to read after word {last}")


def read_plan(written: list[int]) -> Plan:
    """RA walk over words preloaded so that every step flips all of RD, then writes each read in the next cycle,
    then a read of another word right after the last of those reads."""
    if len(set(written)) != len(written) or not all(0 <= word < WORDS for word in written):
        raise RateError(f"words written in the read sequence must be distinct word numbers, not {written}")
    preload = [parity(word) for word in range(WORDS)]
    cycles = [Cycle(we=0, wa=0, wd=0, ra=address) for address in WALK]
    toggles = list(range(1, len(WALK)))
    previous = WALK[-1]
    for word in written:
        cycles.append(Cycle(we=0b111, wa=word, wd=~preload[word] & 0xFF, ra=previous))
        previous = word
    cycles.append(Cycle(we=0, wa=previous, wd=preload[previous], ra=previous))

    # the write-through serves the read above, and this one must come from the array again
    other = other_word(previous, written)
    cycles.append(Cycle(we=0, wa=other, wd=~preload[other] & 0xFF, ra=other))
    return Plan("read", cycles, preload, reads=list(range(len(cycles))), toggles=toggles)


def write_plan(tail: bool = False) -> Plan:
    """An idle cycle, a write and a write of the opposite data, plain and then with each WE copy against the others."""
    preload = [0] * WORDS
    cycles = []
    data = [0xA5, 0x3C, 0x96, 0x0F]
    for group, held in enumerate([None, 0, 1, 2]):
        idle_we = 0 if held is None else 1 << held
        write_we = 0b111 if held is None else 0b111 & ~(1 << held)
        idle, first, second = 3 * group, 3 * group + 1, 3 * group + 2
        preload[idle] = data[group] ^ 0x55
        preload[first] = ~data[group] & 0xFF
        preload[second] = data[group]
        cycles.append(Cycle(we=idle_we, wa=idle, wd=~preload[idle] & 0xFF, ra=0))
        cycles.append(Cycle(we=write_we, wa=first, wd=data[group], ra=0))
        cycles.append(Cycle(we=write_we, wa=second, wd=~data[group] & 0xFF, ra=0))
    for word in range(3 * 4, WORDS):
        preload[word] = 0x69 ^ word
    return Plan("write_quiet" if tail else "write", cycles, preload, check_words=True, tail=tail)


def edge(index: int, period: float) -> float:
    return FIRST_EDGE + index * period


@dataclass(frozen=True)
class Tail:
    """Times of the quiet tail: each reload of the words, the clock's rising edges after it and the window
    of one cycle over which the supply's charge is taken."""

    reloads: tuple[tuple[float, float], tuple[float, float]]
    edges: tuple[float, ...]
    windows: tuple[tuple[float, float], tuple[float, float]]


def check_time(plan: Plan, period: float) -> float:
    """When the words are judged: after the last capture has settled, even at the slow corner."""
    return edge(len(plan.cycles), period) + 0.9 * SETTLE


def tail_times(plan: Plan, period: float) -> Tail:
    # The clock stays low from the last edge's fall, so every storage flop holds with its master open; each
    # reload waits for the clock tree to fall, and two quiet cycles follow it, the second of which is measured.
    start = check_time(plan, period) + RAMP
    reloads, edges, windows = [], [], []
    for _ in range(2):
        reloads.append((start, start + RELOAD))
        first = start + RELOAD + RELOAD_GAP
        rising = [first + index * period for index in range(QUIET_EDGES)]
        edges += rising
        windows.append((rising[1], rising[2]))
        start = rising[-1] + period / 2 + CLOCK_DOWN
    return Tail(tuple(reloads), tuple(edges), tuple(windows))


def stop_time(plan: Plan, period: float) -> float:
    if plan.tail:
        return tail_times(plan, period).windows[1][1]
    # reads are sampled at the edge after their capture
    if plan.reads:
        return edge(len(plan.cycles) + 1, period) + READ_SETTLE
    return edge(len(plan.cycles), period) + SETTLE


def clock_edges(plan: Plan) -> int:
    """Rising edges 0, 1, ... of the sequence; edge k + 1 takes cycle k."""
    return len(plan.cycles) + (2 if plan.reads else 1)


# netlist

NAME_CHARACTERS = re.compile(r"[\[\].#]")


def plain(net: str) -> str:
    """The net's name as ngspice can address it: brackets, dots and hashes mean other things there."""
    return NAME_CHARACTERS.sub("_", net)


def node(port: str) -> str:
    if port == "VSS":
        return "0"
    if port == "VDD":
        return "vdd_block"
    return re.sub(r"\[(\d+)\]$", r"\1", port).lower()


def wanted_ports() -> list[str]:
    names = ["CLK", "VDD", "VSS"]
    names += [f"{bus}[{index}]" for bus, width in BUSES.items() for index in range(width)]
    return names + [f"RD[{index}]" for index in range(WIDTH)]


@dataclass
class Block:
    top: str
    ports: list[str]
    text: str
    nets: set[str]
    # devices as (drain, gate, source, kind)
    devices: list[tuple[str, str, str, str]]

    @property
    def transistors(self) -> int:
        return len(self.devices)


def read_block(netlist: Path, top: str) -> Block:
    ports = subckt_ports(netlist, top)
    missing = [port for port in wanted_ports() if port not in ports]
    extra = [port for port in ports if port not in wanted_ports()]
    if missing or extra:
        raise RateError(f"{netlist}: ports differ from {top}'s: missing {missing}, unexpected {extra}")
    text = netlist.read_text()
    nets, devices = set(), []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XxCc":
            continue
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise RateError(f"{netlist}: unreadable capacitor: {line}")
            nets.update(words[1:3])
            continue
        fields = [word for word in words[1:] if "=" not in word]
        if len(fields) != 5:
            raise RateError(f"{netlist}: unreadable device: {line}")
        drain, gate, source, bulk, kind = fields
        if not re.fullmatch(r"sg13_(lv|hv)_[np]mos", kind):
            raise RateError(f"{netlist}: unknown device {kind}: {line}")
        nets.update((drain, gate, source, bulk))
        devices.append((drain, gate, source, "p" if kind.endswith("pmos") else "n"))
    if not devices:
        raise RateError(f"{netlist}: no transistors")
    return Block(top, ports, text, nets, devices)


SIZES = re.compile(r"^(ad|as|pd|ps|w|l)=([0-9.]+)([munpf]?)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def size(text: str) -> tuple[str, float]:
    match = SIZES.match(text)
    if not match:
        raise RateError(f"unreadable device parameter {text}")
    return match[1], float(match[2]) * SCALE[match[3]]


def merged(lines: list[str]) -> list[str]:
    """Device lines with the fingers of each transistor joined into one device with m.

    Magic extracts each finger as a device of its own. Fingers with the same nets, width and length are
    joined with m = their count and the mean of their diffusion areas and perimeters, so every total is kept
    and the simulator evaluates one device instead of up to sixteen.
    """
    groups: dict[tuple, list[dict[str, float]]] = {}
    names: dict[tuple, str] = {}
    for line in lines:
        words = line.split()
        nets, model = words[1:5], words[5]
        if words[-1] != "pre_layout=0":
            raise RateError(f"an extracted device must set pre_layout=0, or the models add their own overlap: {line}")
        values = dict(size(word) for word in words[6:-1])
        if set(values) != {"ad", "as", "pd", "ps", "w", "l"}:
            raise RateError(f"unexpected device parameters: {line}")
        drain, gate, source, bulk = nets
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        key = (drain, gate, source, bulk, model, round(values["w"] * 1e12), round(values["l"] * 1e12))
        groups.setdefault(key, []).append(values)
        names.setdefault(key, words[0])
    result = []
    for key, fingers in groups.items():
        drain, gate, source, bulk, model = key[:5]
        mean = {name: sum(finger[name] for finger in fingers) / len(fingers) for name in ("ad", "as", "pd", "ps")}
        result.append(f"{names[key]} {drain} {gate} {source} {bulk} {model} w={fingers[0]['w']:.6g} "
                      f"l={fingers[0]['l']:.6g} ad={mean['ad']:.6g} as={mean['as']:.6g} pd={mean['pd']:.6g} "
                      f"ps={mean['ps']:.6g} m={len(fingers)} pre_layout=0")
    return result


def plain_netlist(block: Block) -> str:
    """The netlist with every net renamed by plain() and fingers joined; two nets that would meet fail."""
    seen: dict[str, str] = {}
    for net in block.nets | set(block.ports):
        other = seen.setdefault(plain(net), net)
        if other != net:
            raise RateError(f"nets {other} and {net} would both be {plain(net)} in ngspice")
    lines, devices = [], []
    for line in block.text.splitlines():
        words = line.split()
        if not words:
            pass
        elif words[0].lower() == ".subckt":
            line = " ".join(words[:2] + [plain(word) for word in words[2:]])
        elif words[0] == "+":
            line = " ".join(["+"] + [plain(word) for word in words[1:]])
        elif words[0][0] in "Cc":
            line = " ".join([words[0], plain(words[1]), plain(words[2]), *words[3:]])
        elif words[0][0] in "Xx":
            devices.append(" ".join([words[0], *(plain(word) for word in words[1:5]), *words[5:]]))
            continue
        elif words[0].lower().startswith(".ends"):
            lines += merged(devices)
            devices = []
        lines.append(line)
    if devices:
        raise RateError("device lines after the last .ends")
    return "\n".join(lines) + "\n"


def inverter_input(block: Block, output: str) -> str:
    """Gate net of the inverter that drives output: every device from output to a supply shares one gate."""
    gates = set()
    kinds = set()
    for drain, gate, source, kind in block.devices:
        for near, far in ((drain, source), (source, drain)):
            if near == output and far in ("VDD", "VSS"):
                if (kind == "p") != (far == "VDD"):
                    raise RateError(f"{output}: a {kind}mos device ties it to {far}")
                gates.add(gate)
                kinds.add(kind)
    if len(gates) != 1 or kinds != {"n", "p"}:
        raise RateError(f"{output} is not driven by one inverter (gates {sorted(gates)}, devices {sorted(kinds)})")
    return gates.pop()


@dataclass(frozen=True)
class Stored:
    """One stored bit: the net judged for its value and the nodes that switches set, each with whether it holds
    the complement."""

    judged: str
    nodes: tuple[tuple[str, bool], ...]


def storage_nodes(block: Block) -> dict[tuple[int, int], Stored]:
    """Each storage flop's Q, judged, and the slave latch node behind Q's two inverters, set by the switches."""
    found = {}
    for word in range(WORDS):
        for bit in range(WIDTH):
            q = STORAGE.format(word=word, bit=bit)
            if q not in block.nets:
                raise RateError(f"no storage net {q} in the netlist")
            middle = inverter_input(block, q)
            found[(word, bit)] = Stored(q, ((inverter_input(block, middle), False),))
    return found


# routed design facts from OpenSTA

@dataclass(frozen=True)
class Access:
    address: int
    bit: int
    edge: str
    arrival_ns: float


@dataclass
class Paths:
    d_nets: dict[int, str]
    clock_nets: dict[int, str]
    access: list[Access]
    words: dict[int, float]
    periods: dict[str, float] = field(default_factory=dict)

    def worst_access(self, count: int) -> list[Access]:
        return sorted(self.access, key=lambda path: -path.arrival_ns)[:count]

    def worst_words(self, count: int) -> list[int]:
        return [word for word, _ in sorted(self.words.items(), key=lambda item: (-item[1], item[0]))[:count]]


REGISTER = re.compile(r"^register RD\[(\d+)\] d (\S+) clock (\S+)$")
ACCESS = re.compile(r"^access RA\[(\d+)\] RD\[(\d+)\] (rise|fall) (\S+)$")
WORD = re.compile(r"^word (\d+) (\S+)$")
PERIOD = re.compile(r"^period (read|read_after_write|write) (\S+)$")


def index(text: str, count: int) -> int:
    value = int(text)
    if not 0 <= value < count:
        raise ValueError(f"{value} is out of range")
    return value


def finite(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value


def read_paths(path: Path) -> Paths:
    if not path.is_file():
        raise RateError(f"{path}: no path report (run paths.tcl on the routed block)")
    d_nets, clock_nets, access, words, periods = {}, {}, [], {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        try:
            if match := REGISTER.match(line):
                bit = index(match[1], WIDTH)
                if bit in d_nets:
                    raise ValueError("register listed twice")
                d_nets[bit], clock_nets[bit] = match[2], match[3]
            elif match := ACCESS.match(line):
                entry = Access(index(match[1], 4), index(match[2], WIDTH), match[3], finite(match[4]))
                if any((other.address, other.bit, other.edge) == (entry.address, entry.bit, entry.edge) for other in access):
                    raise ValueError("path listed twice")
                access.append(entry)
            elif match := WORD.match(line):
                word = index(match[1], WORDS)
                if word in words:
                    raise ValueError("word listed twice")
                words[word] = finite(match[2])
            elif match := PERIOD.match(line):
                if match[1] in periods:
                    raise ValueError("period listed twice")
                periods[match[1]] = finite(match[2])
            else:
                raise ValueError("unknown line")
        except ValueError:
            raise RateError(f"{path}:{number}: unreadable line: {line}") from None
    if sorted(d_nets) != list(range(WIDTH)) or len(access) != 4 * WIDTH * 2 or sorted(words) != list(range(WORDS)):
        raise RateError(f"{path}: needs {WIDTH} registers, {4 * WIDTH * 2} access paths and {WORDS} words; "
                        f"has {len(d_nets)}, {len(access)} and {len(words)}")
    if sorted(periods) != ["read", "read_after_write", "write"]:
        raise RateError(f"{path}: needs the read, read_after_write and write periods, has {sorted(periods)}")
    return Paths(d_nets, clock_nets, access, words, periods)


# area

def sta_figures(paths: Paths, prefix: str = PREFIX) -> dict[str, float]:
    """OpenSTA's worst RA arrival and, where the report has them, its shortest read and write periods."""
    figures = {f"{prefix}_sta_typ_read_access_ns": paths.worst_access(1)[0].arrival_ns}
    if paths.periods:
        figures[f"{prefix}_sta_typ_read_period_ns"] = max(paths.periods["read"], paths.periods["read_after_write"])
        figures[f"{prefix}_sta_typ_write_period_ns"] = paths.periods["write"]
    return figures


def cell_area(verilog: Path, lefs: list[Path]) -> float:
    """Cell area of the routed netlist from the cells' LEF sizes, fill left out."""
    sizes = {}
    for lef in lefs:
        try:
            areas = macro_areas(lef)
        except LefError as error:
            raise RateError(str(error)) from None
        sizes |= {name: area for name, area in areas.items() if area is not None}
    if not verilog.is_file():
        raise RateError(f"{verilog}: no routed netlist")
    cells = re.findall(r"^\s*(sg13g2_\w+|ga\w+)\s+\S+\s*\(", verilog.read_text(), re.MULTILINE)
    if not cells:
        raise RateError(f"{verilog}: no cell instances")
    unknown = sorted({cell for cell in cells if cell not in sizes})
    if unknown:
        raise RateError(f"{verilog}: no LEF size for {', '.join(unknown)}")
    return sum(sizes[cell] for cell in cells if not re.match(r"sg13g2_(fill|decap)_", cell))


# deck

def levels(plan: Plan, bus: str, index: int) -> list[int]:
    return [(getattr(cycle, bus.lower()) >> index) & 1 for cycle in plan.cycles]


def clock_wave(plan: Plan, period: float, vdd: float) -> list[float]:
    rising = [edge(index, period) for index in range(clock_edges(plan))]
    if plan.tail:
        rising += list(tail_times(plan, period).edges)
    changes = []
    for moment in rising:
        changes += [(moment, 1), (moment + period / 2, 0)]
    return ramps(0, changes, vdd)


def input_wave(plan: Plan, bus: str, index: int, period: float, vdd: float) -> list[float]:
    # Cycle k moves at edge k, with the clock, as the zero input delay of the constraints has it. Before
    # edge 0 the inputs hold cycle 0's values with WE low, and after the last cycle WE falls again.
    values = levels(plan, bus, index)
    changes = [(edge(cycle, period), value) for cycle, value in enumerate(values)]
    if bus == "WE":
        changes.append((edge(len(plan.cycles), period), 0))
    return ramps(0 if bus == "WE" else values[0], changes, vdd)


def numbers(values: list[float]) -> str:
    return " ".join(f"{value:.6g}" for value in values)


def vectors(plan: Plan, paths: Paths | None, storage: dict, extras=None) -> list[str]:
    names = ["v(clk)", "i(vblock)"] if plan.tail else ["v(clk)"]
    if plan.reads:
        names += [f"v(ra{index})" for index in range(4)]
        names += [f"v(rd{index})" for index in range(WIDTH)]
        names += [f"v(xblock.{plain(paths.d_nets[bit])})" for bit in range(WIDTH)]
        names += [f"v(xblock.{plain(net)})" for net in sorted(set(paths.clock_nets.values()))]
    names += [f"v(xblock.{plain(storage[key].judged)})" for key in sorted(storage)]
    if extras is not None:
        names += extras.vectors(plan)
    return list(dict.fromkeys(names))


# vectors per wrdata file, to keep ngspice's control lines short
CHUNK = 100


def chunks(names: list[str]) -> list[list[str]]:
    return [names[start:start + CHUNK] for start in range(0, len(names), CHUNK)]


def read_waves(folder: Path, names: list[str], stop: float) -> Waves:
    time_, found = None, {}
    for index, group in enumerate(chunks(names)):
        part = read_point(folder / f"waves{index}.txt", group, stop)
        if time_ is not None and not np.array_equal(time_, part.time):
            raise RateError(f"{folder}: the wave files do not share one time axis")
        time_ = part.time
        found |= part.vectors
    return Waves(time_, found)


def switch_to(node: str, level: int, control: str, name: str) -> str:
    return f"S{name} {plain(node)} {'VDD' if level else 'VSS'} {control} 0 gadrix_preload"


def preloaded(text: str, storage: dict, preload: list[int], tail: bool = False,
              flops: dict[str, tuple[str, int]] | None = None, extra: list[str] = ()) -> str:
    """The renamed netlist with a switch from each stored node to the supply of its preloaded value, from each
    flop of flops (name to its slave node and value) to its own, and the extra lines, all before .ends.

    .ic held the nodes through gmin stepping, which then took over ten minutes, and a .nodeset is lost in gmin
    stepping, so the words are set by switches inside the block that open before the first edge.
    """
    lines = text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise RateError(f"the block netlist must hold one .subckt, found {len(ends)} .ends lines")
    switches = []
    for (word, bit), stored in sorted(storage.items()):
        value = (preload[word] >> bit) & 1
        for number, (node, complement) in enumerate(stored.nodes):
            switches.append(switch_to(node, value ^ complement, "preload_hold", f"preload_{word}_{bit}_{number}"))
            if tail:
                switches += [switch_to(node, level ^ complement, control, f"{control}_{word}_{bit}_{number}")
                             for level, control in ((0, "reload_zeros"), (1, "reload_ones"))]
    for name, (node, value) in sorted((flops or {}).items()):
        switches.append(switch_to(node, value, "preload_hold", f"preload_{name}"))
    lines[ends[0]:ends[0]] = [*extra, *switches]
    return "\n".join(lines) + "\n"


def deck(plan: Plan, period: float, vdd: float, header: list[str], netlist: Path, block: Block,
         names: list[str]) -> list[str]:
    cells = kit_root().parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not cells.is_file():
        raise RateError(f"{cells}: the kit's standard cell netlist is missing")
    lines = [f"* {block.top} extracted, {plan.name} sequence at {period * 1e12:.0f} ps", *header,
             f'.include "{netlist.resolve()}"', f'.include "{cells}"']
    lines += [f".option {option}" for option in OPTIONS]

    # supplies: the block on its own source, so that its charge can be read
    lines += ["Vsupply vdd 0 'vdd'", "Vblock vdd_block 0 'vdd'"]

    # inputs, each through a kit driver
    waves = {"CLK": clock_wave(plan, period, vdd)}
    for bus, width in BUSES.items():
        for index in range(width):
            waves[f"{bus}[{index}]"] = input_wave(plan, bus, index, period, vdd)
    for port, points in waves.items():
        name = node(port)
        lines.append(f"Vin_{name} in_{name} 0 pwl({numbers(points)})")
        lines.append(f"Xdrive_{name} {name} in_{name} vdd 0 {DRIVER}")

    lines.append(f"Xblock {' '.join(node(port) for port in block.ports)} {block.top}")
    lines += [f"Cload_rd{index} rd{index} 0 {LOAD:.3g}" for index in range(WIDTH)]

    # switches of the preload, closed for the operating point and opened before the first edge
    lines += [".global preload_hold", f"Vpreload preload_hold 0 pwl(0 1 {RELEASE:.4g} 1 {RELEASE + RAMP / 5:.4g} 0)",
              f".model gadrix_preload sw vt=0.5 vh=0.1 ron={PRELOAD_OHMS:g} roff=1e12"]
    if plan.tail:
        for control, (start, end) in zip(("reload_zeros", "reload_ones"), tail_times(plan, period).reloads):
            lines += [f".global {control}", f"V{control} {control} 0 pwl({numbers(ramps(0, [(start, 1), (end, 0)], 1.0))})"]

    stop = stop_time(plan, period)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    lines += [f"save {' '.join(group)}" for group in chunks(names)]
    lines += [f"tran {STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}", "rusage all"]
    lines += [f"wrdata waves{index}.txt {' '.join(group)}" for index, group in enumerate(chunks(names))]
    return lines + ["quit", ".endc", ".end"]


# judging

def crossings(time_: np.ndarray, values: np.ndarray, level: float, start: float, stop: float) -> list[tuple[float, str]]:
    """Times and senses of every crossing of level between start and stop, linearly interpolated."""
    found = []
    above = values >= level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time_[index], time_[index + 1], values[index], values[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= at <= stop:
            found.append((float(at), "rise" if v1 > v0 else "fall"))
    return found


def at(time_: np.ndarray, values: np.ndarray, moment: float) -> float:
    if not time_[0] <= moment <= time_[-1]:
        raise RateError(f"no sample at {moment * 1e9:.3f} ns (the run spans {time_[0] * 1e9:.3f} to {time_[-1] * 1e9:.3f} ns)")
    return float(np.interp(moment, time_, values))


def bits_of(volts: list[float], vdd: float) -> str:
    """Most significant bit first; x for a level between LOW and HIGH of the supply."""
    return "".join("1" if value > HIGH * vdd else "0" if value < LOW * vdd else "x" for value in reversed(volts))


def judge_words(found: dict[tuple[int, int], float], expected: list[int], vdd: float) -> list[str]:
    problems = []
    for word, value in enumerate(expected):
        volts = []
        for bit in range(WIDTH):
            if (word, bit) not in found:
                raise RateError(f"no level for word {word} bit {bit}")
            volts.append(found[(word, bit)])
        seen = bits_of(volts, vdd)
        if seen != f"{value:08b}":
            problems.append(f"word {word} holds {seen}, expected {value:08b}")
    return problems


def judge_reads(found: dict[int, list[float]], expected: list[int], cycles: list[int], vdd: float) -> list[str]:
    problems = []
    for cycle in cycles:
        if cycle not in found:
            raise RateError(f"no RD sample for cycle {cycle}")
        seen = bits_of(found[cycle], vdd)
        if seen != f"{expected[cycle]:08b}":
            problems.append(f"cycle {cycle} read {seen}, expected {expected[cycle]:08b}")
    return problems


def first_bad_read(found: dict[int, list[float]], expected: list[int], cycles: list[int], vdd: float) -> int | None:
    wrong = [cycle for cycle in cycles if bits_of(found[cycle], vdd) != f"{expected[cycle]:08b}"]
    return min(wrong, default=None)


def first_bad_write(found: dict[tuple[int, int], float], expected: list[int], plan: Plan, vdd: float) -> int | None:
    """The last cycle that addressed the first wrongly held word; a word never addressed counts at the end."""
    bad = []
    for word, value in enumerate(expected):
        if bits_of([found[(word, bit)] for bit in range(WIDTH)], vdd) != f"{value:08b}":
            touched = [index for index, cycle in enumerate(plan.cycles) if cycle.wa == word]
            bad.append(max(touched, default=len(plan.cycles) - 1))
    return min(bad, default=None)


def clock_rise(waves, paths: Paths, bit: int, port_edge: float, period: float, vdd: float) -> float:
    """When the clock of the RD[bit] register first rises after a CLK port edge, within a period."""
    clock = waves[f"v(xblock.{plain(paths.clock_nets[bit])})"]
    rises = [moment for moment, sense in crossings(waves.time, clock, vdd / 2, port_edge, port_edge + period)
             if sense == "rise"]
    if not rises:
        raise RateError(f"the clock of RD[{bit}] does not rise within a period of the edge at {port_edge * 1e9:.3f} ns")
    return rises[0]


def rd_samples(waves, plan: Plan, paths: Paths, period: float, vdd: float) -> dict[int, list[float]]:
    """RD of cycle k, taken where each output flop's own clock rises for edge k + 2, before its Q can move."""
    samples = {}
    for cycle in plan.reads:
        samples[cycle] = [at(waves.time, waves[f"v(rd{bit})"],
                             clock_rise(waves, paths, bit, edge(cycle + 2, period), period, vdd)) for bit in range(WIDTH)]
    return samples


def access_delays(waves, plan: Plan, paths: Paths, period: float, vdd: float, count: int) -> list[tuple[Access, float]]:
    """RA at 50% to the output register's D at 50%, for each of OpenSTA's worst paths, worst over the walk's steps."""
    measured = []
    for path in paths.worst_access(count):
        delays = []
        for cycle in plan.toggles:
            before, after = plan.cycles[cycle - 1], plan.cycles[cycle]
            if (before.ra ^ after.ra) != 1 << path.address:
                continue
            old, new = (parity(before.ra) >> path.bit) & 1, (parity(after.ra) >> path.bit) & 1
            if old == new or ("rise" if new else "fall") != path.edge:
                continue
            start = edge(cycle, period) - period / 2
            moves = crossings(waves.time, waves[f"v(ra{path.address})"], vdd / 2, start, edge(cycle, period) + period / 2)
            if len(moves) != 1:
                raise RateError(f"RA[{path.address}] crosses half the supply {len(moves)} times near edge {cycle}")
            # D's last crossing before the RD register's clock rises for the capture is where it settled; at the
            # slow corner that comes after RA has moved again for the next step
            stop = clock_rise(waves, paths, path.bit, edge(cycle + 1, period), period, vdd)
            d = crossings(waves.time, waves[f"v(xblock.{plain(paths.d_nets[path.bit])})"], vdd / 2, moves[0][0], stop)
            if not d or d[-1][1] != path.edge:
                raise RateError(f"D of RD[{path.bit}] does not settle with a {path.edge} after RA[{path.address}] "
                                f"moves at edge {cycle}")
            delays.append(d[-1][0] - moves[0][0])
        if not delays:
            raise RateError(f"the read walk never moves RA[{path.address}] with D of RD[{path.bit}] making a {path.edge}")
        measured.append((path, max(delays)))
    return measured


def clock_to_output(waves, plan: Plan, paths: Paths, period: float, vdd: float) -> float:
    """CLK port at 50% to RD's settling 50% crossing, worst over every read whose RD bit changes from the read before."""
    captured, _ = model(plan)
    worst = None
    for cycle in plan.reads:
        if cycle - 1 not in plan.reads:
            continue
        rises = [moment for moment, sense in crossings(waves.time, waves["v(clk)"], vdd / 2,
                                                        edge(cycle + 1, period) - period / 4,
                                                        edge(cycle + 1, period) + period / 4) if sense == "rise"]
        if len(rises) != 1:
            raise RateError(f"CLK rises {len(rises)} times near edge {cycle + 1}")
        for bit in range(WIDTH):
            old, new = (captured[cycle - 1] >> bit) & 1, (captured[cycle] >> bit) & 1
            if old == new:
                continue
            stop = clock_rise(waves, paths, bit, edge(cycle + 2, period), period, vdd)
            moves = crossings(waves.time, waves[f"v(rd{bit})"], vdd / 2, rises[0], stop)
            if not moves or moves[-1][1] != ("rise" if new else "fall"):
                raise RateError(f"RD[{bit}] does not settle to {new} after edge {cycle + 1}")
            delay = moves[-1][0] - rises[0]
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise RateError("no read changes RD, so there is no clock to output")
    return worst


def clock_charge_ff(time_: np.ndarray, current: np.ndarray, start: float, stop: float, vdd: float) -> float:
    """Charge drawn from the block's supply source between start and stop, over the supply, in fF."""
    if not time_[0] <= start < stop <= time_[-1] + 1e-15:
        raise RateError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run")
    inside = (time_ > start) & (time_ < stop)
    moments = np.concatenate(([start], time_[inside], [stop]))
    values = np.interp(moments, time_, current)
    # ngspice gives a source's current flowing into its positive node, so the supply's delivery is negative
    charge = -float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(moments)))
    return charge / vdd * 1e15


# runs

@dataclass
class Result:
    plan: str
    period_ps: int
    passed: bool
    problems: list[str]
    seconds: float
    simulated_ns: float
    access: list[tuple[Access, float]] = field(default_factory=list)
    # CLK port edge to RD settled, worst over the reads whose RD bit changes
    clock_to_output: float | None = None
    # charge over VDD in fF of one quiet cycle, words all zeros and all ones
    clock_ff: list[float] | None = None
    # first cycle whose capture went wrong, for the prefix that CI runs one step below
    first_bad: int | None = None
    # the block's own figures and report lines (garf16x8's driver overlap)
    figures: dict[str, float | str] = field(default_factory=dict)
    lines: list[str] = field(default_factory=list)


def judged_levels(waves, storage: dict, moment: float) -> dict[tuple[int, int], float]:
    return {key: at(waves.time, waves[f"v(xblock.{plain(stored.judged)})"], moment) for key, stored in storage.items()}


@dataclass
class Bench:
    header: list[str]
    renamed: str
    block: Block
    storage: dict
    paths: Paths
    vdd: float
    work: Path
    count: int = PATHS
    # what only garf16x8 has: the flops set by switches and the driver overlap
    extras: object | None = None

    def plan(self, kind: str, cycles: tuple[int, int] | None = None) -> Plan:
        if kind == "read":
            plan = read_plan(self.paths.worst_words(RAW_WORDS))
        elif kind == "write":
            plan = write_plan()
        elif kind == "write_quiet":
            plan = write_plan(tail=True)
        else:
            raise RateError(f"no sequence named {kind}")
        return plan if cycles is None else plan.window(*cycles)

    def run(self, kind: str, period_ps: int, cycles: tuple[int, int] | None = None, access: bool = True) -> Result:
        plan = self.plan(kind, cycles)
        period = period_ps * 1e-12
        folder = self.work / f"{plan.name}_{period_ps}ps"
        netlist = self.work / f"{self.block.top}_{plan.name}_{period_ps}ps.spice"
        flops = self.extras.switched(plan) if self.extras is not None else None
        netlist.write_text(preloaded(self.renamed, self.storage, plan.preload, plan.tail, flops))
        names = vectors(plan, self.paths, self.storage, self.extras)
        lines = deck(plan, period, self.vdd, self.header, netlist, self.block, names)
        started = time.monotonic()
        run_deck(folder, lines, RUN_TIMEOUT)
        seconds = time.monotonic() - started
        stop = stop_time(plan, period)
        waves = read_waves(folder, names, stop)
        result = Result(plan.name, period_ps, True, [], seconds, stop * 1e9)

        # A node off its value at the operating point would start the run from a state that no earlier cycle
        # leaves, so the run stops rather than judge it.
        captured, words = model(plan)
        for moment, when in ((0.0, "at the operating point"), (FIRST_EDGE - RAMP, "before the first edge")):
            missed = judge_words(judged_levels(waves, self.storage, moment), plan.preload, self.vdd)
            if missed:
                raise RateError(f"{folder}: the preload is off {when}: {'; '.join(missed[:3])}")
            if self.extras is not None:
                self.extras.check_start(waves, plan, moment, self.vdd, f"{folder}: {when}")
        if plan.tail:
            times = tail_times(plan, period)
            result.clock_ff = [clock_charge_ff(waves.time, waves["i(vblock)"], start, end, self.vdd)
                               for start, end in times.windows]
            for value, (_, end) in zip((0x00, 0xFF), times.reloads):
                held = judged_levels(waves, self.storage, end + RELOAD_GAP - RAMP)
                missed = judge_words(held, [value] * WORDS, self.vdd)
                if missed:
                    raise RateError(f"{folder}: the reload to {value:08b} did not hold: {'; '.join(missed[:3])}")
        if plan.check_words:
            found = judged_levels(waves, self.storage, check_time(plan, period))
            result.problems += judge_words(found, words, self.vdd)
            result.first_bad = first_bad_write(found, words, plan, self.vdd)
        if plan.reads:
            samples = rd_samples(waves, plan, self.paths, period, self.vdd)
            result.problems += judge_reads(samples, captured, plan.reads, self.vdd)
            bad = first_bad_read(samples, captured, plan.reads, self.vdd)
            if bad is not None and (result.first_bad is None or bad < result.first_bad):
                result.first_bad = bad
            if access and not result.problems:
                result.access = access_delays(waves, plan, self.paths, period, self.vdd, self.count)
                result.clock_to_output = clock_to_output(waves, plan, self.paths, period, self.vdd)
                if self.extras is not None:
                    result.figures, result.lines = self.extras.measure(waves, plan, period, self.vdd)
        result.passed = not result.problems
        (folder / "result.txt").write_text(summary(result) + "\n")
        return result


def summary(result: Result) -> str:
    lines = [f"{result.plan} at {result.period_ps} ps: {'pass' if result.passed else 'FAIL'}, "
             f"{result.simulated_ns:.2f} ns simulated in {result.seconds:.0f} s"]
    lines += [f"  {problem}" for problem in result.problems]
    lines += [f"  RA[{path.address}] to D of RD[{path.bit}] ({path.edge}): {delay * 1e12:.1f} ps, "
              f"OpenSTA {path.arrival_ns * 1e3:.1f} ps" for path, delay in result.access]
    if result.clock_to_output is not None:
        lines.append(f"  CLK to RD: {result.clock_to_output * 1e12:.1f} ps")
    lines += [f"  {line}" for line in result.lines]
    if result.clock_ff is not None:
        lines.append(f"  clock charge over VDD, words all zeros and all ones: {result.clock_ff[0]:.1f} fF and "
                     f"{result.clock_ff[1]:.1f} fF")
    return "\n".join(lines)


def failing_window(kind: str, first_bad: int, bench: Bench) -> tuple[int, int]:
    """The sequence from its start to the cycle after the one that failed first in the search."""
    count = len(bench.plan(kind).cycles)
    if not 0 <= first_bad < count:
        raise RateError(f"the {kind} sequence has no cycle {first_bad} to fail at")
    return 0, min(count, first_bad + 2)


def in_pool(jobs: list, workers: int, work) -> list:
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        return list(pool.map(lambda job: work(*job), jobs))


# period search

def spread(low: int, spaces: int, step: int, count: int) -> list[int]:
    """Up to count grid periods spread evenly inside the open bracket of spaces steps above low."""
    return sorted({low + min(spaces - 1, max(1, round(spaces * (index + 1) / (count + 1)))) * step
                   for index in range(count)})


def search(judge, first: int, second: int, step: int, workers: int = 1, trusted: bool = False) -> tuple[int, int, int]:
    """Least passing period on a grid of step ps, between two bounds in either order.

    judge takes a list of periods in ps and returns a verdict for each. The bounds are tried first, with as many
    periods spread between them as the workers leave room for: the upper bound must pass and the lower fail.
    Each later round tries up to workers periods spread over the open bracket. Returns the least passing period,
    the greatest failing one below it and the number of trials.
    """
    if step < 1:
        raise RateError("the search step must be at least 1 ps")
    low, high = sorted((first, second))
    if (high - low) % step:
        raise RateError(f"the bounds {low} and {high} ps are not a whole number of {step} ps steps apart")
    trials = 0
    if not trusted:
        # trusted bounds come from runs already made: the lower failed and the upper passed
        spaces = (high - low) // step
        tries = [low, *spread(low, spaces, step, max(0, min(workers - 2, spaces - 1))), high]
        verdicts = judge(tries)
        trials = len(tries)
        if not verdicts[-1]:
            raise RateError(f"fails even at {high} ps")
        if verdicts[0]:
            raise RateError(f"passes already at {low} ps, so the bracket holds no boundary")
        high = min(period for period, verdict in zip(tries, verdicts) if verdict)
        low = max(period for period, verdict in zip(tries, verdicts) if not verdict and period < high)
    while high - low > step:
        spaces = (high - low) // step
        tries = spread(low, spaces, step, max(1, min(workers, spaces - 1)))
        verdicts = judge(tries)
        trials += len(tries)
        for period, verdict in zip(tries, verdicts):
            if verdict:
                high = min(high, period)
        low = max([low] + [period for period, verdict in zip(tries, verdicts) if not verdict and period < high])
    return high, low, trials


# committed periods

def whole(value) -> int:
    if type(value) is not int:
        raise ValueError(f"{value!r} is not a whole number of ps")
    return value


PERIOD_ENTRIES = ["read_period_ps", "write_period_ps", "read_fails_by_cycle", "write_fails_by_cycle"]


def read_periods(path: Path, corner: str) -> tuple[int, int, int, int, int]:
    if not path.is_file():
        raise RateError(f"{path}: no committed periods (run the period search)")
    try:
        data = tomllib.loads(path.read_text())
        step = whole(data["step_ps"])
        entry = data[corner]
        periods = tuple(whole(entry[name]) for name in PERIOD_ENTRIES)
    except tomllib.TOMLDecodeError as error:
        raise RateError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise RateError(f"{path}: no step_ps, or not every one of {', '.join(PERIOD_ENTRIES)} for {corner} "
                        f"({error})") from None
    if not 1 <= step <= STEP_PS:
        raise RateError(f"{path}: step_ps = {step}, and the step may be at most {STEP_PS} ps")
    return (*periods, step)


def write_periods(path: Path, found: dict[str, dict[str, int]], step: int, note: list[str],
                  command: str = "make rates-search") -> None:
    lines = [f"# Generated by `{command}` with src/gadrix/rates.py; the rate bench runs at these and one step below.",
             *[f"# {line}" for line in note], f"step_ps = {step}", ""]
    for corner, periods in found.items():
        lines.append(f"[{corner}]")
        lines += [f"{name} = {value}" for name, value in periods.items()]
        lines.append("")
    path.write_text("\n".join(lines))


# command line

def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise RateError(f"{name} is not set: run the bench through signoff, or give the option")
    return value


def header_lines(path: Path) -> list[str]:
    if not path.is_file():
        raise RateError(f"{path}: no simulation header")
    return [f'.include "{path.resolve()}"']


def ratios(design: dict[str, float], baseline: dict[str, float], prefix: str) -> dict[str, float]:
    """The block's figures over the baseline's committed ones; periods over the baseline's less one step, the
    block's clock figure over the baseline's least, and the rates in MHz of both."""
    def take(table: dict, name: str) -> float:
        value = table.get(name)
        if not isinstance(value, (int, float)) or value <= 0:
            raise RateError(f"no positive {name} for the ratios")
        return float(value)

    step = take(baseline, f"{PREFIX}_period_step_ns")
    found = {"read_access_ratio": take(design, f"{prefix}_read_access_ns") / take(baseline, f"{PREFIX}_read_access_ns")}
    for kind in ("read", "write"):
        period = take(design, f"{prefix}_{kind}_period_ns")
        found[f"{kind}_period_ratio"] = period / (take(baseline, f"{PREFIX}_{kind}_period_ns") - step)
        found[f"{kind}_rate_mhz"] = 1000 / period
        found[f"{PREFIX}_{kind}_rate_mhz"] = 1000 / take(baseline, f"{PREFIX}_{kind}_period_ns")
    found["area_ratio"] = take(design, f"{prefix}_area_um2") / take(baseline, f"{PREFIX}_area_um2")
    found["clock_cap_ratio"] = take(design, f"{prefix}_clock_cap_fF") / take(baseline, f"{PREFIX}_clock_cap_fF")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.rates", description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat extraction of the routed block")
    parser.add_argument("--reference", type=Path,
                        help="committed figures of a block that is not simulated here: the netlist's hash must match "
                             "theirs, and they are printed as they stand")
    parser.add_argument("--limits", type=Path, default=Path("signoff/gadrix.limits.toml"),
                        help="locked limits, whose corners a committed reference must all hold")
    parser.add_argument("--paths", type=Path, help="report of paths.tcl on the routed baseline")
    parser.add_argument("--access", type=Path,
                        help="garf16x8: access.tcl's report at typical, naming the paths and the words written")
    parser.add_argument("--against", type=Path,
                        help="the baseline's committed figures, for the ratios; its netlist's hash must match")
    parser.add_argument("--against-netlist", type=Path, help="fresh extraction of the baseline")
    parser.add_argument("--clock-cap", choices=["least", "greatest"], default="least",
                        help="which of the two clock figures, words all zeros and all ones, the block is judged on")
    parser.add_argument("--routed", type=Path, help="the flow's routed Verilog, for the cell area")
    parser.add_argument("--lef", type=Path, action="append", help="LEF with the cells' sizes")
    parser.add_argument("--periods", type=Path, help="committed periods")
    parser.add_argument("--summary", type=Path, help="folder for a copy of the figures, named by corner")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--prefix", default=PREFIX)
    parser.add_argument("--cell-netlist", type=Path, help="the library cell's netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", type=Path, help="models, corner and supply (default $SIGNOFF_HEADER)")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--corner", help="corner of the committed periods (default $SIGNOFF_CORNER)")
    parser.add_argument("--own-header", action="store_true",
                        help="models and supply of --corner from the locked limits, for a search outside signoff")
    # signoff runs the corners at once, so each takes half the cores
    parser.add_argument("--workers", type=int, default=max(1, len(os.sched_getaffinity(0)) // 2))
    parser.add_argument("--search", nargs=2, type=int, metavar=("FIRST_PS", "SECOND_PS"),
                        help="search both periods between these bounds and write them into --periods")
    parser.add_argument("--trusted", action="store_true",
                        help="take the search's lower bound as failing and its upper as passing, from earlier runs")
    parser.add_argument("--kinds", nargs="+", choices=["read", "write"], default=["read", "write"],
                        help="the sequences that --search searches")
    args = parser.parse_args(argv)

    started = time.monotonic()
    if args.reference:
        return committed(args)
    missing = [option for option in ("routed", "lef", "periods") if not getattr(args, option)]
    if not args.paths and not args.access:
        missing.append("paths or --access")
    if bool(args.against) != bool(args.against_netlist):
        missing.append("against and --against-netlist together")
    if missing:
        parser.error(f"a simulated run needs --{', --'.join(missing)}")
    try:
        work = args.work or Path(environment("SIGNOFF_DIR"))
        corner = args.corner or environment("SIGNOFF_CORNER")
        if args.own_header:
            where = corners.corner(corner)
            header, vdd = ngspice.header(where, []), where.vdd
        else:
            header = header_lines(args.header or Path(environment("SIGNOFF_HEADER")))
            vdd = args.vdd if args.vdd is not None else float(environment("SIGNOFF_VDD"))
        # signoff ties the bench to a library cell; the cell's netlist joins every deck, which the baseline leaves unused
        cell_netlist = args.cell_netlist or Path(environment("SIGNOFF_NETLIST"))
        if not cell_netlist.is_file():
            raise RateError(f"{cell_netlist}: no cell netlist")
        header.append(f'.include "{cell_netlist.resolve()}"')

        block = read_block(args.netlist, args.top)
        extras = None
        if args.access:
            from gadrix import readpath

            storage, paths, extras = readpath.garf_parts(block, args.routed, args.access)
        else:
            storage, paths = storage_nodes(block), read_paths(args.paths)
        area = cell_area(args.routed, args.lef)
        baseline = None
        if args.against:
            reference, _ = guarded(args.against, args.against_netlist, args.limits, corner,
                                   [f"{PREFIX}_{name}" for name in REFERENCE_FIGURES], MEASURE)
            baseline = (reference, reference.corner(corner))
        work.mkdir(parents=True, exist_ok=True)
        bench = Bench(header, plain_netlist(block), block, storage, paths, vdd, work, extras=extras)

        if args.search:
            return period_search(bench, args, corner)
        read_ps, write_ps, read_bad, write_bad, step = read_periods(args.periods, corner)
        # One step below, the sequence runs from its start to the cycle after the one that failed first in the
        # search, so the failing cycle keeps all of its history. A window that started two cycles ahead of it, on
        # the words and flops that the earlier cycles leave, passed one step below in garf16x8 at slow_1p08V_125C
        # (1030 ps read, 1130 ps write) where the whole sequences had failed.
        # the two whole sequences start first, so that the shorter runs fill the workers at the end
        jobs = [("write_quiet", write_ps, None, True), ("read", read_ps, None, True),
                ("read", read_ps - step, failing_window("read", read_bad, bench), False),
                ("write", write_ps - step, failing_window("write", write_bad, bench), False)]
        write_at, read_at, read_below, write_below = in_pool(jobs, args.workers, bench.run)
        results = [read_at, read_below, write_at, write_below]
    except (RateError, NgspiceError, CornerError, ReferenceError, OSError) as error:
        print(f"rates: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(summary(result))
    problems = []
    for at_period, below, name in ((read_at, read_below, "read"), (write_at, write_below, "write")):
        if not at_period.passed:
            problems.append(f"the committed {name} period {at_period.period_ps} ps no longer passes")
        if below.passed:
            problems.append(f"the {name} sequence passes at {below.period_ps} ps too, so the committed period is stale")
    prefix = args.prefix
    figures = {}
    if read_at.access:
        worst = max(read_at.access, key=lambda item: item[1])
        figures[f"{prefix}_read_access_ns"] = worst[1] * 1e9
        figures[f"{prefix}_sta_typ_path_access_ns"] = worst[0].arrival_ns
        figures[f"{prefix}_rd_clock_to_output_ns"] = read_at.clock_to_output * 1e9
    figures[f"{prefix}_read_period_ns"] = read_ps / 1000
    figures[f"{prefix}_write_period_ns"] = write_ps / 1000
    figures.update(sta_figures(paths, prefix))
    figures[f"{prefix}_period_step_ns"] = step / 1000
    figures[f"{prefix}_read_fails_by_cycle"] = read_bad
    figures[f"{prefix}_write_fails_by_cycle"] = write_bad
    figures[f"{prefix}_area_um2"] = area
    zeros, ones = write_at.clock_ff
    figures[f"{prefix}_clock_cap_zeros_fF"] = zeros
    figures[f"{prefix}_clock_cap_ones_fF"] = ones
    figures[f"{prefix}_clock_cap_fF"] = min(zeros, ones) if args.clock_cap == "least" else max(zeros, ones)
    figures |= {f"{prefix}_{name}": value for name, value in read_at.figures.items() if not isinstance(value, str)}
    simulated = sum(result.simulated_ns for result in results)
    figures[f"{prefix}_simulated_ns"] = simulated
    figures[f"{prefix}_seconds_per_ns"] = sum(result.seconds for result in results) / simulated
    figures[f"{prefix}_transistors"] = block.transistors
    if baseline is not None:
        reference, committed_figures = baseline
        print(f"rates: {args.against_netlist} hashes as in {args.against}; the baseline's figures at {corner} were "
              f"measured at {reference.commit} by `{reference.command}`")
        try:
            figures |= ratios(figures, committed_figures, prefix)
        except RateError as error:
            problems.append(str(error))
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()) + f"problems = {len(problems)}\n"
    (work / "rates.toml").write_text(text)
    if args.summary:
        args.summary.mkdir(parents=True, exist_ok=True)
        (args.summary / f"{corner}.toml").write_text(text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"rates at {corner}: {len(results)} runs, {simulated:.1f} ns simulated, {time.monotonic() - started:.0f} s")
    for problem in problems:
        print(f"rates: {problem}", file=sys.stderr)
    return 1 if problems else 0


# figures of a committed measurement that the bench prints in CI; its costs (simulated ns and seconds per ns)
# stand apart in the reference and are not compared
REFERENCE_FIGURES = ["read_access_ns", "sta_typ_path_access_ns", "rd_clock_to_output_ns", "sta_typ_read_access_ns",
                     "read_period_ns", "write_period_ns", "sta_typ_read_period_ns", "sta_typ_write_period_ns",
                     "period_step_ns", "read_fails_by_cycle", "write_fails_by_cycle", "area_um2",
                     "clock_cap_zeros_fF", "clock_cap_ones_fF", "clock_cap_fF", "transistors"]
MEASURE = "make baseline-rates"


def committed(args) -> int:
    """The committed figures at this corner, once the netlist is shown to be the one they were measured on."""
    try:
        corner = args.corner or environment("SIGNOFF_CORNER")
        reference, digest = guarded(args.reference, args.netlist, args.limits, corner,
                                    [f"{args.prefix}_{name}" for name in REFERENCE_FIGURES], MEASURE)
    except (RateError, ReferenceError, OSError) as error:
        print(f"rates: {error}", file=sys.stderr)
        return 1
    print(f"rates: {args.netlist} hashes to {digest}, as in {args.reference}; its figures at {corner} were measured "
          f"at {reference.commit} by `{reference.command}` and are not simulated here")
    for name, value in reference.corner(corner).items():
        print(f"{name} = {value:.6g}")
    return 0


def period_search(bench: Bench, args, corner: str) -> int:
    """The searches at once, sharing the workers; the result joins the committed file."""
    first, second = args.search
    kinds = list(args.kinds)
    share = max(1, args.workers // len(kinds))

    def one(kind: str) -> tuple[int, int, int, int]:
        seen = {}

        def judge(periods: list[int]) -> list[bool]:
            results = in_pool([(kind, period, None, False) for period in periods], share, bench.run)
            for result in results:
                print(summary(result), flush=True)
                seen[result.period_ps] = result
            return [result.passed for result in results]

        least, failing, trials = search(judge, first, second, STEP_PS, share, args.trusted)
        if failing not in seen:
            judge([failing])
        return least, failing, trials, seen[failing].first_bad

    with ThreadPoolExecutor(max_workers=len(kinds)) as pool:
        outcomes = list(pool.map(one, kinds))
    found = {}
    for kind, (least, failing, trials, bad) in zip(kinds, outcomes):
        print(f"{kind} period at {corner}: {least} ps passes, {failing} ps fails first at cycle {bad} "
              f"({trials} runs)", flush=True)
        found[f"{kind}_period_ps"] = least
    for kind, (_, _, _, bad) in zip(kinds, outcomes):
        found[f"{kind}_fails_by_cycle"] = bad
    merge_periods(args.periods, corner, found, "make rates-search" if args.top == TOP else "make garf-rates-search")
    return 0


def merge_periods(path: Path, corner: str, found: dict[str, int], command: str = "make rates-search") -> None:
    """Adds one search's periods to the committed file. Searches of other corners and sequences may end at the same
    moment, so the file is read and written under a lock."""
    import fcntl

    with open(path, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        data = tomllib.loads(path.read_text())
        existing = {name: value for name, value in data.items() if isinstance(value, dict)}
        existing[corner] = existing.get(corner, {}) | found
        write_periods(path, existing, STEP_PS, [], command)


if __name__ == "__main__":
    sys.exit(main())
