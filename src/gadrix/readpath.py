"""Read path of the extracted garf16x8 at one corner: access over a read walk, driver overlap and the write-through."""

from __future__ import annotations

import argparse
import fcntl
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gadrix import rates
from gadrix.blockcost import RAMP
from gadrix.characterise import corners, ngspice
from gadrix.characterise.corners import CornerError
from gadrix.characterise.ngspice import NgspiceError, Waves, kit_root, read_point, run_deck
from gadrix.liberty import LibertyError, read_liberty, time_unit_ns
from gadrix.delaycells import DelayCellError, read_netlist
from gadrix.rates import Cycle, Plan, RateError, bits_of, crossings, edge, parity, plain, vote
from gadrix.reference import ReferenceError, netlist_sha256

TOP = "garf16x8"
WORDS = 16
WIDTH = 8
GROUPS = 4
WORDS_PER_GROUP = WORDS // GROUPS
PERIOD_PS = 2000
WALK = rates.WALK
# word written after the walk and read in the next cycle, then the word read while the hit must clear
WRITTEN = 12
CLEARED = 5
RUN_TIMEOUT = 4 * 3600
LIMITS = Path("signoff/gadrix.limits.toml")
BASELINE_PERIODS = Path("block/garf16x8_flops/periods.toml")
ROUTED = Path("results/ihp-sg13g2/garf16x8/base/6_final.v")
# kit delay cell of the edited copy for sixth review K2, ports in the kit's own order
DELAY_CELL = "sg13g2_dlygate4sd3_1"
DELAY_PINS = ("X", "A", "VDD", "VSS")


class ReadPathError(Exception):
    pass


# routed netlist

@dataclass(frozen=True)
class Instance:
    master: str
    pins: dict[str, str]


def read_routed(path: Path) -> dict[str, Instance]:
    """Instances of a flat routed netlist with named connections, escaped names taken plain."""
    if not path.is_file():
        raise ReadPathError(f"{path}: no routed netlist")
    try:
        netlist = read_netlist(path)
    except DelayCellError as error:
        raise ReadPathError(str(error)) from None
    if not netlist.instances:
        raise ReadPathError(f"{path}: no instances")
    return {instance.name: Instance(instance.master, dict(instance.pins)) for instance in netlist.instances}


def pin_net(instances: dict[str, Instance], name: str, pin: str) -> str:
    if name not in instances:
        raise ReadPathError(f"the routed netlist has no instance {name}")
    net = instances[name].pins.get(pin)
    if not net:
        raise ReadPathError(f"{name} ({instances[name].master}) has no net on its pin {pin} in the routed netlist")
    return net


def group_enable(instances: dict[str, Instance], one: int) -> str:
    """The one net on the E pins of a group's eight garbuf_2."""
    nets = set()
    for bit in range(WIDTH):
        name = f"group{one}_driver{bit}"
        net = pin_net(instances, name, "E")
        if instances[name].master != "garbuf_2":
            raise ReadPathError(f"{name} is a {instances[name].master}, not a garbuf_2")
        nets.add(net)
    if len(nets) != 1:
        raise ReadPathError(f"the E pins of group {one} are on {len(nets)} nets: {', '.join(sorted(nets))}")
    return nets.pop()


# OpenSTA's worst arrivals

@dataclass(frozen=True)
class Named:
    address: int
    register: str
    bit: int
    edge: str
    arrival_ns: float


ACCESS = re.compile(r"^access RA\[(\d+)\] (\S+)/D (rise|fall) (\S+)$")
REGISTER = re.compile(r"^column(\d+)_rd$")
WORD = re.compile(r"^word (\d+) (\S+)$")


def read_words(path: Path) -> dict[int, float]:
    """The worst arrival through each word's bitcells at the RD registers."""
    if not path.is_file():
        raise ReadPathError(f"{path}: no access report (run make block-access)")
    words = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = WORD.match(line.strip())
        if not match:
            continue
        try:
            word, arrival = int(match[1]), rates.finite(match[2])
            if word >= WORDS or word in words or arrival <= 0:
                raise ValueError
        except ValueError:
            raise ReadPathError(f"{path}:{number}: unreadable line: {line}") from None
        words[word] = arrival
    if sorted(words) != list(range(WORDS)):
        raise ReadPathError(f"{path}: needs an arrival for each of the {WORDS} words, has {len(words)}")
    return words


def read_access(path: Path) -> list[Named]:
    """One line for each RA bit and each edge at D, naming the register of the worst arrival."""
    if not path.is_file():
        raise ReadPathError(f"{path}: no access report (run make block-access)")
    found: dict[tuple[int, str], Named] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or WORD.match(line):
            continue
        match = ACCESS.match(line)
        register = REGISTER.match(match[2]) if match else None
        try:
            if not match or not register:
                raise ValueError
            named = Named(int(match[1]), match[2], int(register[1]), match[3], rates.finite(match[4]))
            if named.address > 3 or named.bit >= WIDTH or named.arrival_ns <= 0:
                raise ValueError
        except ValueError:
            raise ReadPathError(f"{path}:{number}: unreadable line: {line}") from None
        key = (named.address, named.edge)
        if key in found:
            raise ReadPathError(f"{path}:{number}: RA[{named.address}] with D {named.edge} is listed twice")
        found[key] = named
    missing = [f"RA[{address}] {sense}" for address in range(4) for sense in ("rise", "fall")
               if (address, sense) not in found]
    if missing:
        raise ReadPathError(f"{path}: no worst arrival for {', '.join(missing)}")
    return [found[(address, sense)] for address in range(4) for sense in ("rise", "fall")]


# sequence and its model

def preload_words() -> list[int]:
    return [parity(word) for word in range(WORDS)]


def group(word: int) -> int:
    return word // WORDS_PER_GROUP


def walk_problems(walk: list[int]) -> list[str]:
    """What a walk lacks: single-bit steps, both D edges for each RA bit, each group left and entered both ways."""
    problems = []
    seen_edges, seen_groups = set(), set()
    for old, new in zip(walk, walk[1:]):
        change = old ^ new
        if bin(change).count("1") != 1:
            problems.append(f"{old} to {new} changes more than one RA bit")
            continue
        seen_edges.add((change.bit_length() - 1, "rise" if parity(new) & 1 else "fall"))
        if group(old) != group(new):
            seen_groups.add((group(old), group(new)))
    problems += [f"RA[{address}] never moves with D making a {sense}" for address in range(4)
                 for sense in ("rise", "fall") if (address, sense) not in seen_edges]
    for one in range(GROUPS):
        if not any(pair[0] == one for pair in seen_groups):
            problems.append(f"group {one} is never left")
        if not any(pair[1] == one for pair in seen_groups):
            problems.append(f"group {one} is never entered")
    return problems


def read_plan(walk: list[int] = WALK, written: int = WRITTEN, cleared: int = CLEARED) -> Plan:
    """The walk, then a write, a read of that word in the next cycle and a read of another word."""
    problems = walk_problems(walk)
    if problems:
        raise ReadPathError(f"the read walk {walk} is short of: {'; '.join(problems)}")
    if written == cleared or not (0 <= written < WORDS and 0 <= cleared < WORDS):
        raise ReadPathError(f"the written and cleared words must be two different words, not {written} and {cleared}")
    preload = preload_words()
    away = ~written & 0xF

    # WE stays low in the walk, with WD the complement of each word read, so a false hit or a stray write shows
    cycles = [Cycle(we=0, wa=away, wd=~preload[address] & 0xFF, ra=address) for address in walk]

    # The write's own read is of the old word; the held address moves from its complement to it.
    cycles.append(Cycle(we=0b111, wa=written, wd=~preload[written] & 0xFF, ra=written))
    cycles.append(Cycle(we=0, wa=cleared, wd=~preload[cleared] & 0xFF, ra=written))
    cycles.append(Cycle(we=0, wa=cleared, wd=preload[cleared], ra=cleared))
    return Plan("readpath", cycles, preload, reads=list(range(len(cycles))),
                toggles=[index for index in range(1, len(walk))])


@dataclass(frozen=True)
class Expected:
    array: int
    hit: bool
    rd: int


@dataclass(frozen=True)
class Held:
    address: int
    enable: bool
    data: int


def model(plan: Plan) -> tuple[list[Expected], list[int]]:
    """Each cycle's read and the words after the last edge, at a period where every read settles.

    A write of cycle k lands in the high phase after edge k + 1, so the array already gives the new word to a read in
    cycle k + 1, while the write-through serves that read from the held data.
    """
    words = list(plan.preload)
    first = plan.cycles[0]
    held = Held(first.wa, False, first.wd)
    found = []
    for cycle in plan.cycles:
        hit = held.enable and held.address == cycle.ra
        found.append(Expected(words[cycle.ra], hit, held.data if hit else words[cycle.ra]))
        if vote(cycle.we):
            words[cycle.wa] = cycle.wd
        held = Held(cycle.wa, vote(cycle.we), cycle.wd)
    return found, words


def flop_state(plan: Plan) -> dict[str, int]:
    """Each flop of the write-through and each output register as the cycles before edge 0 leave it.

    Before edge 0 the held flops hold the last earlier cycle's inputs, and hit, the copies and the output registers
    what that cycle read. A whole sequence starts after idle cycles with its first cycle's inputs and WE low.
    """
    first = (plan.before or plan.cycles)[0]
    idle = Cycle(we=0, wa=first.wa, wd=first.wd, ra=first.ra)
    last, earlier = ([idle, idle] + plan.before)[-1], ([idle, idle] + plan.before)[-2]
    array = plan.last_read if plan.before else plan.preload[first.ra]
    state = {f"column{bit}_rd": (array >> bit) & 1 for bit in range(WIDTH)}
    state |= {f"held_address{bit}": (last.wa >> bit) & 1 for bit in range(4)}
    state["held_enable_flop"] = int(vote(last.we))
    state |= {f"held_data{bit}": (last.wd >> bit) & 1 for bit in range(WIDTH)}
    state["hit_flop"] = int(vote(earlier.we) and earlier.wa == last.ra)
    state |= {f"copy{bit}": (earlier.wd >> bit) & 1 for bit in range(WIDTH)}
    return state


def ra_changes(plan: Plan) -> list[int]:
    return [index for index in range(1, len(plan.cycles)) if plan.cycles[index].ra != plan.cycles[index - 1].ra]


def compare_cycle(plan: Plan) -> int:
    """The read served by the write-through: the first cycle whose expected hit is set."""
    expected, _ = model(plan)
    hits = [index for index, item in enumerate(expected) if item.hit]
    if len(hits) != 1:
        raise ReadPathError(f"the sequence must hold exactly one read-after-write, has {len(hits)}")
    return hits[0]


# extracted netlist

@dataclass
class Devices:
    """The block's transistors by the nets on their channel and on their gate."""

    block: rates.Block
    channel: dict[str, list[tuple[str, str, str, str]]] = field(default_factory=dict)
    gated: dict[str, list[tuple[str, str, str, str]]] = field(default_factory=dict)

    def __post_init__(self):
        for device in self.block.devices:
            drain, gate, source, _ = device
            self.channel.setdefault(drain, []).append(device)
            if source != drain:
                self.channel.setdefault(source, []).append(device)
            self.gated.setdefault(gate, []).append(device)

    def far(self, device: tuple[str, str, str, str], near: str) -> str:
        return device[2] if device[0] == near else device[0]

    def pulls(self, net: str, supply: str) -> set[str]:
        """Gates of the devices between net and a supply."""
        kind = "p" if supply == "VDD" else "n"
        return {device[1] for device in self.channel.get(net, [])
                if device[3] == kind and self.far(device, net) == supply}

    def need(self, net: str, what: str) -> str:
        if net not in self.block.nets:
            raise ReadPathError(f"the extraction has no net {net} ({what})")
        return net


def bitcell_nodes(devices: Devices, name: str, pins: dict[str, str]) -> tuple[str, str, str, str]:
    """X1 to X4 of one gadice_1, found from its access devices, its cross-coupling and its C-element.

    The flat extraction keeps no label inside a cell, so the nodes carry Magic's generated names. The cell is symmetric
    under X1 with X3 and X2 with X4, so which data node is called X1 is a choice.
    """
    try:
        d, dn, g, q = (pins[pin] for pin in ("D", "DN", "G", "Q"))
    except KeyError as error:
        raise ReadPathError(f"{name}: no pin {error} in the routed netlist") from None
    for net, pin in ((d, "D"), (dn, "DN"), (g, "G"), (q, "Q")):
        devices.need(net, f"{name} {pin}")

    def reached(column: str) -> list[str]:
        return sorted({devices.far(device, column) for device in devices.gated.get(g, [])
                       if device[3] == "n" and column in (device[0], device[2])})

    data, complement = reached(d), reached(dn)
    if len(data) != 2 or len(complement) != 2:
        raise ReadPathError(f"{name}: storage nodes missing in the extraction: access devices on G reach {data} "
                            f"from D and {complement} from DN, two each expected")
    x1, x3 = data
    x2 = devices.pulls(x1, "VSS")
    x4 = devices.pulls(x1, "VDD")
    if len(x2) != 1 or len(x4) != 1 or (x2 | x4) != set(complement):
        raise ReadPathError(f"{name}: {x1} is not held by the complement nodes {complement} "
                            f"(pulled down by {sorted(x2)}, up by {sorted(x4)})")
    x2, x4 = x2.pop(), x4.pop()
    wanted = {x2: ({x1}, {x3}), x3: ({x2}, {x4}), x4: ({x3}, {x1})}
    for node, (up, down) in wanted.items():
        if devices.pulls(node, "VDD") != up or devices.pulls(node, "VSS") != down:
            raise ReadPathError(f"{name}: {node} is not cross-coupled as a DICE node")

    # Q from the C-element of X2 and X4
    stack = set()
    for device in devices.channel.get(q, []):
        stack.add(device[1])
        middle = devices.far(device, q)
        if middle not in ("VDD", "VSS"):
            stack |= {other[1] for other in devices.channel.get(middle, []) if other is not device}
    if stack != {x2, x4}:
        raise ReadPathError(f"{name}: Q ({q}) is not driven by a C-element of {x2} and {x4} (gates {sorted(stack)})")
    return x1, x2, x3, x4


def flop_nodes(devices: Devices, name: str, q: str) -> tuple[str, str, str]:
    """Q, its inverter's input and the slave latch node of a kit flop, as the rate bench finds them."""
    devices.need(q, f"{name} Q")
    try:
        middle = rates.inverter_input(devices.block, q)
        return q, middle, rates.inverter_input(devices.block, middle)
    except RateError as error:
        raise ReadPathError(f"{name}: {error}") from None


def driver_enable(devices: Devices, name: str, instances: dict[str, Instance],
                  enables: dict[str, str] | None = None) -> tuple[str, tuple[str, ...]]:
    """E and the inverted enables inside one garbuf, which gate its PMOS stacks from Z to VDD beside A.

    garbuf_2 is two garbuf_1 halves side by side, each with its own enable inverter. enables maps a routed net
    to the net that replaces it on the E pins in an edited extraction.
    """
    a, e, z = (pin_net(instances, name, pin) for pin in ("A", "E", "Z"))
    e = (enables or {}).get(e, e)
    for net, pin in ((a, "A"), (e, "E"), (z, "Z")):
        devices.need(net, f"{name} {pin}")
    found = set()
    for device in devices.channel.get(z, []):
        if device[3] != "p":
            continue
        middle = devices.far(device, z)
        for other in devices.channel.get(middle, []):
            if other is not device and other[3] == "p" and devices.far(other, middle) == "VDD":
                gates = {device[1], other[1]}
                if a in gates and len(gates) == 2:
                    found |= gates - {a}
    if not found:
        raise ReadPathError(f"{name}: no PMOS stack of A ({a}) and an inverted enable onto Z ({z})")
    for inverted in sorted(found):
        try:
            source = rates.inverter_input(devices.block, inverted)
        except RateError as error:
            raise ReadPathError(f"{name}: {error}") from None
        if source != e:
            raise ReadPathError(f"{name}: the inverted enable {inverted} comes from {source}, not from E ({e})")
    return e, tuple(sorted(found))


@dataclass
class Nodes:
    """Everything the deck sets or saves, by the extraction's own net names."""

    bitcells: dict[tuple[int, int], tuple[str, str, str, str]]
    bit_q: dict[tuple[int, int], str]
    flops: dict[str, tuple[str, str, str]]
    d_nets: dict[int, str]
    register_clocks: dict[int, str]
    hit: str
    hit_clock: str
    # (group, bit) for garbuf_2, (word, bit) for garbuf_1: E and the inverted enables
    group_drivers: dict[tuple[int, int], tuple[str, tuple[str, ...]]]
    word_drivers: dict[tuple[int, int], tuple[str, tuple[str, ...]]]


def find_nodes(block: rates.Block, instances: dict[str, Instance], flops: list[str],
               enables: dict[str, str] | None = None) -> Nodes:
    devices = Devices(block)
    bitcells, bit_q = {}, {}
    for word in range(WORDS):
        for bit in range(WIDTH):
            name = f"word{word}_bit{bit}"
            if name not in instances:
                raise ReadPathError(f"the routed netlist has no bitcell {name}")
            bitcells[(word, bit)] = bitcell_nodes(devices, name, instances[name].pins)
            bit_q[(word, bit)] = instances[name].pins["Q"]
    found = {name: flop_nodes(devices, name, pin_net(instances, name, "Q")) for name in flops}
    d_nets = {bit: devices.need(pin_net(instances, f"column{bit}_rd", "D"), f"column{bit}_rd D")
              for bit in range(WIDTH)}
    clocks = {bit: devices.need(pin_net(instances, f"column{bit}_rd", "CLK"), f"column{bit}_rd CLK")
              for bit in range(WIDTH)}
    hit = devices.need(pin_net(instances, "hit_flop", "D"), "hit_flop D")
    hit_clock = devices.need(pin_net(instances, "hit_flop", "CLK"), "hit_flop CLK")
    group_drivers, word_drivers = {}, {}
    for bit in range(WIDTH):
        for one in range(GROUPS):
            group_drivers[(one, bit)] = driver_enable(devices, f"group{one}_driver{bit}", instances, enables)
        for word in range(WORDS):
            word_drivers[(word, bit)] = driver_enable(devices, f"word{word}_driver{bit}", instances, enables)
    return Nodes(bitcells, bit_q, found, d_nets, clocks, hit, hit_clock, group_drivers, word_drivers)


def split_delay(text: str, enable: str) -> tuple[str, str, str]:
    """The netlist without its one kit delay cell, that cell's line and its output net.

    The cell must take enable at A and the block's own supplies. The rest of the netlist holds transistors and
    capacitors alone, as the rate bench's reader wants.
    """
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line[:1] in "Xx" and DELAY_CELL in line.split()]
    if len(found) != 1:
        raise ReadPathError(f"the netlist must hold exactly one {DELAY_CELL}, it has {len(found)}")
    line = lines[found[0]]
    words = line.split()
    if len(words) != len(DELAY_PINS) + 2 or words[-1] != DELAY_CELL:
        raise ReadPathError(f"unreadable delay cell: {line}")
    pins = dict(zip(DELAY_PINS, words[1:-1]))
    if pins["A"] != enable:
        raise ReadPathError(f"{words[0]} takes {pins['A']} at A, not the enable {enable}")
    if (pins["VDD"], pins["VSS"]) != ("VDD", "VSS"):
        raise ReadPathError(f"{words[0]} is not on the block's VDD and VSS: {line}")
    if pins["X"] in (enable, "VDD", "VSS"):
        raise ReadPathError(f"{words[0]} drives {pins['X']}: {line}")
    rest = lines[:found[0]] + lines[found[0] + 1:]
    return "\n".join(rest) + "\n", line, pins["X"]


# deck

def stored_bits(nodes: Nodes) -> dict[tuple[int, int], rates.Stored]:
    """Each bitcell as the rate bench stores it: judged on Q, set on X1 and X3 to the value and X2 and X4 to its
    complement."""
    return {key: rates.Stored(nodes.bit_q[key], tuple((node, number % 2 == 1) for number, node in enumerate(cell)))
            for key, cell in nodes.bitcells.items()}


def flop_switches(nodes: Nodes, state: dict[str, int]) -> dict[str, tuple[str, int]]:
    """Each flop's slave node with the value it is set to."""
    return {name: (nodes.flops[name][2], value) for name, value in state.items()}


def inside(net: str) -> str:
    return f"v(xblock.{plain(net)})"


def vectors(nodes: Nodes) -> list[str]:
    names = ["v(clk)", *(f"v(ra{index})" for index in range(4)), *(f"v(rd{bit})" for bit in range(WIDTH))]
    nets = [*nodes.d_nets.values(), *nodes.register_clocks.values(), nodes.hit, nodes.hit_clock]
    nets += [node for enable, inverted in (*nodes.group_drivers.values(), *nodes.word_drivers.values())
             for node in (enable, *inverted)]
    nets += [node for flop in nodes.flops.values() for node in (flop[0], flop[2])]
    nets += [node for cell in nodes.bitcells.values() for node in cell]
    nets += list(nodes.bit_q.values())
    return names + [inside(net) for net in dict.fromkeys(nets)]


# measures

def sense(value: int) -> str:
    return "rise" if value else "fall"


def launch(time_: np.ndarray, values: np.ndarray, level: float, moment: float, period: float, what: str) -> float:
    """The one crossing of an input or the clock port within a quarter period of its edge."""
    found = crossings(time_, values, level, moment - period / 4, moment + period / 4)
    if len(found) != 1:
        raise ReadPathError(f"{what} crosses half the supply {len(found)} times near {moment * 1e9:.3f} ns")
    return found[0][0]


def settled(time_: np.ndarray, values: np.ndarray, level: float, start: float, stop: float, edge_sense: str,
            what: str) -> float:
    """The last crossing between start and stop, which must be of the given sense: where the node settled."""
    found = crossings(time_, values, level, start, stop)
    if not found:
        raise ReadPathError(f"{what} never crosses half the supply between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    if found[-1][1] != edge_sense:
        raise ReadPathError(f"{what} settles with a {found[-1][1]}, a {edge_sense} was expected")
    return found[-1][0]


def delay(time_: np.ndarray, source: np.ndarray, target: np.ndarray, vdd: float, moment: float, stop: float,
          period: float, target_sense: str, what: str) -> float:
    """Source at 50% near moment to the target's settling 50% crossing before stop."""
    start = launch(time_, source, vdd / 2, moment, period, what)
    return settled(time_, target, vdd / 2, start, stop, target_sense, what) - start


def first_rise(time_: np.ndarray, values: np.ndarray, level: float, start: float, stop: float, what: str) -> float:
    rises = [moment for moment, way in crossings(time_, values, level, start, stop) if way == "rise"]
    if not rises:
        raise ReadPathError(f"{what} does not rise between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return rises[0]


def slew(time_: np.ndarray, values: np.ndarray, vdd: float, middle: float, edge_sense: str,
         lower: float, upper: float) -> float:
    """Time between the lower and upper thresholds (fractions of the supply) around one 50% crossing."""
    first, second = (lower, upper) if edge_sense == "rise" else (upper, lower)
    before = [moment for moment, way in crossings(time_, values, first * vdd, -math.inf, middle) if way == edge_sense]
    after = [moment for moment, way in crossings(time_, values, second * vdd, middle, math.inf) if way == edge_sense]
    if not before or not after:
        raise ReadPathError(f"no {edge_sense} through both {lower:.0%} and {upper:.0%} around {middle * 1e9:.3f} ns")
    return after[0] - before[-1]


GRID = 0.5e-12


Driver = tuple[np.ndarray, list[np.ndarray]]


def driving(time_: np.ndarray, enable: np.ndarray, inverted: list[np.ndarray], level: float, grid: np.ndarray,
            both_halves: bool) -> np.ndarray:
    """Where a tri-state driver is on: E above level, or with both_halves also any inverted enable below it."""
    on = np.interp(grid, time_, enable) > level
    if both_halves:
        for values in inverted:
            on |= np.interp(grid, time_, values) < level
    return on


def overlap(time_: np.ndarray, leaving: Driver, entering: Driver,
            level: float, start: float, stop: float, both_halves: bool, what: str) -> float:
    """How long both drivers conduct between start and stop; each must hand over within the window."""
    grid = np.arange(start, stop, GRID)
    old = driving(time_, *leaving, level, grid, both_halves)
    new = driving(time_, *entering, level, grid, both_halves)
    if not old[0] or new[0] or old[-1] or not new[-1]:
        raise ReadPathError(f"{what}: the drivers do not hand over between {start * 1e9:.3f} and {stop * 1e9:.3f} ns "
                            f"(leaving on {bool(old[0])} then {bool(old[-1])}, entering on {bool(new[0])} then "
                            f"{bool(new[-1])})")
    return float(np.count_nonzero(old & new)) * GRID


def worst(items: list[tuple[str, float]], what: str) -> tuple[str, float]:
    """The largest value with its label; the first of equal ones."""
    if not items:
        raise ReadPathError(f"nothing measured for {what}")
    best = items[0]
    for item in items[1:]:
        if item[1] > best[1]:
            best = item
    return best


# kit setup and the limit

def interpolate(axis: list[float], value: float) -> tuple[int, float]:
    """Lower index of the segment holding value (the end segments extended) and the fraction along it."""
    if len(axis) < 2:
        raise ReadPathError("a constraint table needs at least two points on each axis")
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def setup_time(liberty: Path, master: str, d_sense: str, d_slew_ns: float, clock_slew_ns: float) -> float:
    """Setup of D before the rising CLK in ns, from the cell's table at the two slews."""
    try:
        library = read_liberty(liberty)
        unit = time_unit_ns(library)
        pin = library.cell(master).pin("D")
        timings = [timing for timing in pin.timings()
                   if timing.get("timing_type") == "setup_rising" and timing.get("related_pin") == "CLK"]
        if len(timings) != 1:
            raise ReadPathError(f"{liberty}: {master} has {len(timings)} setup_rising arcs from CLK on D")
        table = timings[0].table(f"{d_sense}_constraint")
    except LibertyError as error:
        raise ReadPathError(str(error)) from None
    if table is None or not table.index_2:
        raise ReadPathError(f"{liberty}: {master} has no two-axis {d_sense}_constraint for its setup")
    slews = {"constrained_pin_transition": d_slew_ns / unit, "related_pin_transition": clock_slew_ns / unit}
    if set(table.variables) != set(slews):
        raise ReadPathError(f"{liberty}: {master}'s setup table is over {table.variables}, not the two transitions")
    row, across = interpolate(table.index_1, slews[table.variables[0]])
    column, down = interpolate(table.index_2, slews[table.variables[1]])
    values = table.values
    top = values[row][column] + (values[row][column + 1] - values[row][column]) * down
    bottom = values[row + 1][column] + (values[row + 1][column + 1] - values[row + 1][column]) * down
    return (top + (bottom - top) * across) * unit


def slew_thresholds(liberty: Path, d_sense: str) -> tuple[float, float, float]:
    """Lower and upper slew thresholds as fractions of the supply, and the derate."""
    try:
        library = read_liberty(liberty)
        lower = library.number(f"slew_lower_threshold_pct_{d_sense}") / 100
        upper = library.number(f"slew_upper_threshold_pct_{d_sense}") / 100
        derate = float(library.get("slew_derate_from_library", "1"))
    except (LibertyError, ValueError) as error:
        raise ReadPathError(f"{liberty}: {error}") from None
    return lower, upper, derate


def read_period_limit_ns(periods: Path, limits: Path, corner: str) -> float:
    """The baseline's read period less one step, times the locked ratio, rounded down to the ps."""
    try:
        read_ps, _, _, _, step = rates.read_periods(periods, corner)
        specs = tomllib.loads(limits.read_text()).get("spec", [])
    except (RateError, OSError, tomllib.TOMLDecodeError) as error:
        raise ReadPathError(str(error)) from None
    ratio = [spec.get("max") for spec in specs if spec.get("name") == "read_period_ratio"]
    if len(ratio) != 1 or not isinstance(ratio[0], (int, float)):
        raise ReadPathError(f"{limits}: no single read_period_ratio row with a max")
    return math.floor((read_ps - step) * ratio[0] + 1e-6) / 1000


BASELINE_RATES = Path("block/garf16x8_flops/rates.toml")


def read_access_limit_ns(rates_file: Path, limits: Path, corner: str) -> float:
    """The baseline's committed read access times the locked ratio, rounded down to the ps."""
    try:
        tables = tomllib.loads(rates_file.read_text())
        specs = tomllib.loads(limits.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReadPathError(str(error)) from None
    baseline = tables.get(corner, {}).get("flops_read_access_ns") if isinstance(tables.get(corner), dict) else None
    if not isinstance(baseline, (int, float)) or baseline <= 0:
        raise ReadPathError(f"{rates_file}: no flops_read_access_ns at {corner}")
    ratio = [spec.get("max") for spec in specs if spec.get("name") == "read_access_ratio"]
    if len(ratio) != 1 or not isinstance(ratio[0], (int, float)):
        raise ReadPathError(f"{limits}: no single read_access_ratio row with a max")
    return math.floor(baseline * 1000 * ratio[0] + 1e-6) / 1000


def over_limits(figures: dict, access_limit: float, period_limit: float) -> list[str]:
    """The read budget's two figures that pass their limits, in ns."""
    problems = []
    if figures["read_access_ns"] > access_limit:
        problems.append(f"read access {figures['read_access_ns']:.4f} ns ({figures['read_access_change']}) is over "
                        f"the limit of {access_limit:.3f} ns")
    if figures["compare_with_setup_ns"] > period_limit:
        problems.append(f"the write-through compare with setup, {figures['compare_with_setup_ns']:.4f} ns, is over "
                        f"the read period limit of {period_limit:.3f} ns")
    return problems


# the rate bench on garf16x8

FLOPS = sorted(flop_state(Plan("", [Cycle(0, 0, 0, 0)], [0] * WORDS)))


@dataclass
class RateExtras:
    """What the rate bench adds for garf16x8: its flops set by switches and checked, and the drivers' overlap."""

    nodes: Nodes

    def switched(self, plan: Plan) -> dict[str, tuple[str, int]]:
        return flop_switches(self.nodes, flop_state(plan))

    def vectors(self, plan: Plan) -> list[str]:
        nets = [node for flop in self.nodes.flops.values() for node in (flop[0], flop[2])]
        if plan.reads:
            nets += [node for enable, inverted in (*self.nodes.group_drivers.values(),
                                                   *self.nodes.word_drivers.values()) for node in (enable, *inverted)]
        return [inside(net) for net in dict.fromkeys(nets)]

    def check_start(self, waves: Waves, plan: Plan, moment: float, vdd: float, when: str) -> None:
        wrong = off_flops(waves, self.nodes, flop_state(plan), moment, vdd)
        if wrong:
            raise RateError(f"{when}, {len(wrong)} flop nodes are off the state that the earlier cycles leave: "
                            f"{'; '.join(wrong[:6])}")

    def measure(self, waves: Waves, plan: Plan, period: float, vdd: float) -> tuple[dict[str, float | str], list[str]]:
        try:
            found = overlaps(waves, self.nodes, plan, period, vdd)
            figures, lines = {}, []
            for name, items in found.items():
                label, value = worst(items, name)
                figures[f"{name}_overlap_ns"] = value * 1e9
                figures[f"{name}_overlap_line"] = label
                lines.append(f"longest {name.replace('_', ' ')} overlap: {value * 1e12:.1f} ps ({label})")
        except ReadPathError as error:
            raise RateError(str(error)) from None
        return figures, lines


def garf_parts(block: rates.Block, routed: Path, report: Path) -> tuple[dict, rates.Paths, RateExtras]:
    """The rate bench's stored bits, paths and extras for garf16x8: the bitcells judged on Q and set on X1 to X4, and
    the paths and words written that OpenSTA names at typical, at every corner as for the baseline."""
    try:
        instances = read_routed(routed)
        named = read_access(report)
        words = read_words(report)
        nodes = find_nodes(block, instances, FLOPS)
    except ReadPathError as error:
        raise RateError(str(error)) from None
    access = [rates.Access(path.address, path.bit, path.edge, path.arrival_ns) for path in named]
    return stored_bits(nodes), rates.Paths(nodes.d_nets, nodes.register_clocks, access, words), RateExtras(nodes)


# run

@dataclass
class Report:
    figures: dict[str, float | int | str] = field(default_factory=dict)
    lines: list[str] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    over: list[str] = field(default_factory=list)


def off_value(waves: Waves, node: str, level: int, moment: float, vdd: float) -> float | None:
    """The node's voltage where it is not at the given logic level, else None."""
    seen = rates.at(waves.time, waves[inside(node)], moment) / vdd
    return seen * vdd if (seen > rates.HIGH) != bool(level) or rates.LOW <= seen <= rates.HIGH else None


def off_flops(waves: Waves, nodes: Nodes, state: dict[str, int], moment: float, vdd: float) -> list[str]:
    wrong = []
    for name, value in sorted(state.items()):
        for node in (nodes.flops[name][2], nodes.flops[name][0]):
            seen = off_value(waves, node, value, moment, vdd)
            if seen is not None:
                wrong.append(f"{name} {node} at {seen:.3f} V")
    return wrong


def check_preload(waves: Waves, nodes: Nodes, plan: Plan, state: dict[str, int], moment: float, vdd: float,
                  when: str) -> None:
    wrong = []
    for (word, bit), cell in sorted(nodes.bitcells.items()):
        value = (plan.preload[word] >> bit) & 1
        for number, node in enumerate(cell, 1):
            seen = off_value(waves, node, value if number % 2 else 1 - value, moment, vdd)
            if seen is not None:
                wrong.append(f"word{word}_bit{bit} X{number} at {seen:.3f} V")
    wrong += off_flops(waves, nodes, state, moment, vdd)
    if wrong:
        raise ReadPathError(f"{len(wrong)} preloaded nodes are off their value {when}: {'; '.join(wrong[:6])}")


def judge_reads(waves: Waves, nodes: Nodes, plan: Plan, period: float, vdd: float) -> tuple[list[str], list[str]]:
    """RD, the output registers' Q and hit_q after each capture, sampled where the registers' clock next rises."""
    expected, _ = model(plan)
    hit_q = nodes.flops["hit_flop"][0]
    lines, problems = [], []
    for cycle, item in enumerate(expected):
        moments = [first_rise(waves.time, waves[inside(nodes.register_clocks[bit])], vdd / 2, edge(cycle + 2, period),
                              edge(cycle + 2, period) + period / 2, f"the clock of column{bit}_rd")
                   for bit in range(WIDTH)]
        rd = bits_of([rates.at(waves.time, waves[f"v(rd{bit})"], moments[bit]) for bit in range(WIDTH)], vdd)
        q = bits_of([rates.at(waves.time, waves[inside(nodes.flops[f"column{bit}_rd"][0])], moments[bit])
                  for bit in range(WIDTH)], vdd)
        hit = bits_of([rates.at(waves.time, waves[inside(hit_q)], min(moments))], vdd)[-1]
        ra = plan.cycles[cycle].ra
        line = (f"cycle {cycle} RA {ra:2d}: RD {rd} register {q} hit {hit}, expected {item.rd:08b} "
                f"{item.array:08b} {int(item.hit)}")
        wrong = rd != f"{item.rd:08b}" or q != f"{item.array:08b}" or hit != str(int(item.hit))
        lines.append(line + (", WRONG" if wrong else ""))
        if wrong:
            problems.append(line)
    return lines, problems


def judge_words(waves: Waves, nodes: Nodes, plan: Plan, moment: float, vdd: float) -> list[str]:
    _, words = model(plan)
    problems = []
    for word, value in enumerate(words):
        seen = bits_of([rates.at(waves.time, waves[inside(nodes.bit_q[(word, bit)])], moment)
                     for bit in range(WIDTH)], vdd)
        if seen != f"{value:08b}":
            problems.append(f"word {word} holds {seen} at the end, expected {value:08b}")
    return problems


def access(waves: Waves, nodes: Nodes, plan: Plan, period: float, vdd: float) -> list[tuple[int, int, str, float]]:
    """RA at 50% to D at 50% of every register whose D changes, for every RA change: (cycle, bit, edge, delay)."""
    expected, _ = model(plan)
    found = []
    for cycle in ra_changes(plan):
        old, new = plan.cycles[cycle - 1].ra, plan.cycles[cycle].ra
        moved = [address for address in range(4) if (old ^ new) >> address & 1]
        start = min(launch(waves.time, waves[f"v(ra{address})"], vdd / 2, edge(cycle, period), period,
                           f"RA[{address}]") for address in moved)
        for bit in range(WIDTH):
            before, after = (expected[cycle - 1].array >> bit) & 1, (expected[cycle].array >> bit) & 1
            if before == after:
                continue
            stop = first_rise(waves.time, waves[inside(nodes.register_clocks[bit])], vdd / 2, edge(cycle + 1, period),
                              edge(cycle + 1, period) + period / 2, f"the clock of column{bit}_rd")
            at = settled(waves.time, waves[inside(nodes.d_nets[bit])], vdd / 2, start, stop, sense(after),
                         f"D of column{bit}_rd after RA moves from {old} to {new}")
            found.append((cycle, bit, sense(after), at - start))
    return found


def named_access(named: list[Named], measured: list[tuple[int, int, str, float]],
                 plan: Plan) -> list[tuple[Named, str, float]]:
    """For each of OpenSTA's worst arrivals, the worst measured delay of a one-bit change of that RA bit at that
    register and edge."""
    result = []
    for path in named:
        items = []
        for cycle, bit, way, value in measured:
            old, new = plan.cycles[cycle - 1].ra, plan.cycles[cycle].ra
            if old ^ new == 1 << path.address and bit == path.bit and way == path.edge:
                items.append((f"{old} to {new}", value))
        if not items:
            raise ReadPathError(f"the walk never moves RA[{path.address}] alone with D of {path.register} making a "
                            f"{path.edge}")
        label, value = worst(items, f"RA[{path.address}] at {path.register}")
        result.append((path, label, value))
    return result


def handovers(plan: Plan) -> list[tuple[int, str, list[tuple[str, tuple[int, int], tuple[int, int]]]]]:
    """For each RA change, the lines whose driver changes: (cycle, level, [(line, leaving, entering)])."""
    found = []
    for cycle in ra_changes(plan):
        old, new = plan.cycles[cycle - 1].ra, plan.cycles[cycle].ra
        if group(old) != group(new):
            found.append((cycle, "group", [(f"output_line[{bit}]", (group(old), bit), (group(new), bit))
                                           for bit in range(WIDTH)]))
        if old % WORDS_PER_GROUP != new % WORDS_PER_GROUP:
            lines = []
            for one in range(GROUPS):
                base = one * WORDS_PER_GROUP
                lines += [(f"local_line{one}[{bit}]", (base + old % WORDS_PER_GROUP, bit),
                           (base + new % WORDS_PER_GROUP, bit)) for bit in range(WIDTH)]
            found.append((cycle, "word", lines))
    return found


def overlaps(waves: Waves, nodes: Nodes, plan: Plan, period: float, vdd: float) -> dict[str, list[tuple[str, float]]]:
    """Time both drivers of a line conduct at each handover, by enables alone and by either half of each driver."""
    found = {f"{level}_{kind}": [] for level in ("group", "word") for kind in ("enable", "drive")}
    for cycle, level, lines in handovers(plan):
        drivers = nodes.group_drivers if level == "group" else nodes.word_drivers
        old, new = plan.cycles[cycle - 1].ra, plan.cycles[cycle].ra
        start, stop = edge(cycle, period) - RAMP, edge(cycle + 1, period) - RAMP
        for line, leaving, entering in lines:
            pair = [(waves[inside(drivers[key][0])], [waves[inside(net)] for net in drivers[key][1]])
                    for key in (leaving, entering)]
            for kind, both_halves in (("enable", False), ("drive", True)):
                value = overlap(waves.time, pair[0], pair[1], vdd / 2, start, stop, both_halves,
                                f"{line} from RA {old} to {new}")
                found[f"{level}_{kind}"].append((f"{line}, RA {old} to {new}", value))
    return found


def compare_path(waves: Waves, nodes: Nodes, plan: Plan, period: float, vdd: float, liberty: Path,
                 master: str) -> dict[str, float]:
    """CLK port edge to hit_flop's D at the read after a write, the kit setup at the slews seen, and write to D."""
    cycle = compare_cycle(plan)
    clock = waves["v(clk)"]
    port = launch(waves.time, clock, vdd / 2, edge(cycle, period), period, "CLK")
    capture = first_rise(waves.time, waves[inside(nodes.hit_clock)], vdd / 2, edge(cycle + 1, period),
                         edge(cycle + 1, period) + period / 2, "the clock of hit_flop")
    hit = waves[inside(nodes.hit)]
    hit_at = settled(waves.time, hit, vdd / 2, port, capture, "rise", "hit_flop D at the read after the write")

    lower, upper, derate = slew_thresholds(liberty, "rise")
    d_slew = slew(waves.time, hit, vdd, hit_at, "rise", lower, upper) * derate
    clock_slew = slew(waves.time, waves[inside(nodes.hit_clock)], vdd, capture, "rise", lower, upper) * derate
    setup = setup_time(liberty, master, "rise", d_slew * 1e9, clock_slew * 1e9) * 1e-9
    next_port = launch(waves.time, clock, vdd / 2, edge(cycle + 1, period), period, "CLK")

    # the array's own path at the same edge: the word written in the high phase after it, through both drivers to D
    expected, _ = model(plan)
    write_to_d = []
    for bit in range(WIDTH):
        before, after = (expected[cycle - 1].array >> bit) & 1, (expected[cycle].array >> bit) & 1
        if before != after:
            stop = first_rise(waves.time, waves[inside(nodes.register_clocks[bit])], vdd / 2, edge(cycle + 1, period),
                              edge(cycle + 1, period) + period / 2, f"the clock of column{bit}_rd")
            write_to_d.append(settled(waves.time, waves[inside(nodes.d_nets[bit])], vdd / 2, port, stop, sense(after),
                                      f"D of column{bit}_rd after the write") - port)
    if not write_to_d:
        raise ReadPathError("the write after the walk changes no bit of the word it writes")
    return {"compare_ns": (hit_at - port) * 1e9, "compare_setup_ns": setup * 1e9,
            "compare_with_setup_ns": (hit_at - port + setup) * 1e9, "hit_d_slew_ns": d_slew * 1e9,
            "hit_clock_slew_ns": clock_slew * 1e9, "hit_clock_insertion_ns": (capture - next_port) * 1e9,
            "write_to_d_ns": max(write_to_d) * 1e9}


def run(args, corner: str) -> Report:
    where = corners.corner(corner, args.limits)
    header = ngspice.header(where, [])
    vdd = where.vdd
    period = args.period * 1e-12
    plan = read_plan()
    state = flop_state(plan)
    named = read_access(args.access)
    routed = args.routed or args.access.parent / ROUTED
    instances = read_routed(routed)
    missing = [name for name in state if name not in instances]
    if missing:
        raise ReadPathError(f"{routed}: no flops {', '.join(missing)}")
    liberty = args.liberty or Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / \
        "lib" / f"sg13g2_stdcell_{corner}.lib"
    limit = read_period_limit_ns(args.baseline_periods, args.limits, corner)
    access_limit = read_access_limit_ns(args.baseline_rates, args.limits, corner)
    digest = netlist_sha256(args.netlist)
    work = args.work
    work.mkdir(parents=True, exist_ok=True)

    # An edited copy's delay cell is set aside while the transistors are read and goes back into the deck.
    source, enables, delay_lines = args.netlist, {}, []
    if args.delayed_group is not None:
        enable = group_enable(instances, args.delayed_group)
        text, line, delayed = split_delay(args.netlist.read_text(), enable)
        source = work / f"{TOP}_without_delay.spice"
        source.write_text(text)
        enables = {enable: delayed}
        words = line.split()
        delay_lines = [" ".join([words[0], *(plain(net) for net in words[1:-1]), words[-1]])]

    block = rates.read_block(source, TOP)
    nodes = find_nodes(block, instances, sorted(state), enables)
    names = vectors(nodes)
    netlist = work / f"{TOP}_readpath.spice"
    netlist.write_text(rates.preloaded(rates.plain_netlist(block), stored_bits(nodes), plan.preload,
                                       flops=flop_switches(nodes, state), extra=delay_lines))
    lines = rates.deck(plan, period, vdd, header, netlist, block, names)

    started = time.monotonic()
    log = run_deck(work / "run", lines, RUN_TIMEOUT)
    seconds = time.monotonic() - started
    stop = rates.stop_time(plan, period)
    waves = rates.read_waves(work / "run", names, stop)

    # start state at the operating point and after the switches open
    check_preload(waves, nodes, plan, state, 0.0, vdd, "at the operating point")
    check_preload(waves, nodes, plan, state, rates.FIRST_EDGE - RAMP, vdd, "before the first edge")

    report = Report()
    read_lines, report.problems = judge_reads(waves, nodes, plan, period, vdd)
    report.problems += judge_words(waves, nodes, plan, stop - RAMP, vdd)
    (work / "readpath.txt").write_text("\n".join(read_lines + report.problems) + "\n")

    # A wrong read can leave a node that never crosses, so its error names the reads as well.
    try:
        measured = access(waves, nodes, plan, period, vdd)
        per_path = named_access(named, measured, plan)
        labelled = [(f"RA {plan.cycles[cycle - 1].ra} to {plan.cycles[cycle].ra}, D of column{bit}_rd {way}", value)
                    for cycle, bit, way, value in measured]
        overall = worst(labelled, "read access")
        found = overlaps(waves, nodes, plan, period, vdd)
        compare = compare_path(waves, nodes, plan, period, vdd, liberty, instances["hit_flop"].master)
    except ReadPathError as error:
        if report.problems:
            raise ReadPathError(f"{error}; {len(report.problems)} reads were wrong, "
                                f"first {report.problems[0]}") from None
        raise

    figures = report.figures
    figures["netlist_sha256"] = digest
    if enables:
        figures["delayed_group"] = args.delayed_group
        figures["delayed_enable"] = delayed
    figures["period_ns"] = period * 1e9
    figures["read_access_ns"] = overall[1] * 1e9
    figures["read_access_change"] = overall[0]
    for path, label, value in per_path:
        key = f"ra{path.address}_{path.edge}"
        figures[f"{key}_ns"] = value * 1e9
        figures[f"{key}_sta_ns"] = path.arrival_ns
        figures[f"{key}_change"] = f"RA {label} at {path.register}"
    for name, items in found.items():
        label, value = worst(items, name)
        figures[f"{name}_overlap_ns"] = value * 1e9
        figures[f"{name}_overlap_line"] = label
    figures |= compare
    figures["read_access_limit_ns"] = access_limit
    figures["read_period_limit_ns"] = limit
    figures["compare_margin_ns"] = limit - compare["compare_with_setup_ns"]
    report.over = over_limits(figures, access_limit, limit)
    figures["reads"] = len(read_lines)
    figures["wrong_reads"] = len(report.problems)
    figures["transistors"] = block.transistors
    figures["simulated_ns"] = stop * 1e9
    figures["seconds"] = seconds
    figures["seconds_per_ns"] = seconds / (stop * 1e9)
    analysis = re.search(r"Total analysis time \(seconds\) =\s*(\S+)", log)
    if analysis:
        figures["ngspice_analysis_s"] = float(analysis[1])

    report.lines = read_lines
    report.lines += [f"access {label}: {value * 1e12:.1f} ps" for label, value in labelled]
    report.lines += [f"OpenSTA RA[{path.address}] {path.register} {path.edge}: {path.arrival_ns * 1e3:.1f} ps, "
                     f"measured {value * 1e12:.1f} ps (RA {label})" for path, label, value in per_path]
    for name, items in found.items():
        report.lines += [f"{name} overlap {label}: {value * 1e12:.1f} ps" for label, value in items]
    return report


def value_text(value) -> str:
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def summary_text(tables: dict[str, dict]) -> str:
    lines = ["# Written by python -m gadrix.readpath, one table per corner."]
    for corner, figures in tables.items():
        lines += ["", f"[{corner}]"] + [f"{name} = {value_text(value)}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def merge_summary(path: Path, corner: str, figures: dict) -> None:
    """This corner's table joins the file; the corners run at once, so the file is read and written under a lock."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            tables = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ReadPathError(f"{path}: {error}") from None
        tables = {name: table for name, table in tables.items() if isinstance(table, dict)}
        tables[corner] = figures
        path.write_text(summary_text(tables))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.readpath", description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat extraction of the routed garf16x8")
    parser.add_argument("--access", type=Path, required=True, help="access.tcl's report of OpenSTA's worst arrivals")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--work", type=Path, required=True, help="run folder")
    parser.add_argument("--summary", type=Path, help="TOML file that the corner's figures join")
    parser.add_argument("--routed", type=Path,
                        help=f"the flow's routed Verilog (default: {ROUTED} beside the access report)")
    parser.add_argument("--liberty", type=Path, help="kit Liberty of the corner, for the flop's setup "
                                                     "(default: the flow platform's)")
    parser.add_argument("--period", type=int, default=PERIOD_PS, help="clock period in ps")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--baseline-periods", type=Path, default=BASELINE_PERIODS)
    parser.add_argument("--baseline-rates", type=Path, default=BASELINE_RATES)
    parser.add_argument("--delayed-group", type=int, choices=range(GROUPS),
                        help=f"the netlist is a copy with a {DELAY_CELL} on this group's enable, whose output "
                             "the group's drivers take as E")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        report = run(args, args.corner)
        text = summary_text({args.corner: report.figures})
        (args.work / "readpath.toml").write_text(text)
        (args.work / "readpath.txt").write_text("\n".join(report.lines + report.problems) + "\n")
        if args.summary:
            merge_summary(args.summary, args.corner, report.figures)
    except (ReadPathError, RateError, NgspiceError, CornerError, ReferenceError, OSError) as error:
        print(f"readpath: {error}", file=sys.stderr)
        return 1

    print(text, end="")
    print(f"readpath at {args.corner}: {report.figures['simulated_ns']:.1f} ns simulated, "
          f"{time.monotonic() - started:.0f} s in all")
    for problem in report.problems:
        print(f"readpath: wrong read: {problem}", file=sys.stderr)
    for problem in report.over:
        print(f"readpath: {problem}", file=sys.stderr)
    return 1 if report.problems or report.over else 0


if __name__ == "__main__":
    sys.exit(main())
