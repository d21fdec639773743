"""Hand sum of the clock capacitance a routed block draws from its own VDD."""

from __future__ import annotations

import argparse
import re
import sys
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from gadrix.liberty import Group, LibertyError, Table, capacitance_unit_pf, read_liberty, read_table, time_unit_ns
from gadrix.specify import Expression, SpecifyError

CLOCK_PORT = "CLK"
SLEW_VARIABLES = {"input_transition_time", "input_net_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
VOLTAGE_UNITS_V = {"v": 1.0, "mv": 1e-3}
SPICE_SCALES_FF = {
    "": 1e15, "t": 1e27, "g": 1e24, "meg": 1e21, "k": 1e18, "m": 1e12, "u": 1e9, "n": 1e6, "p": 1e3,
    "f": 1.0, "a": 1e-3,
}

VERILOG_TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH][\w?]+|\d+)
  | (?P<punct>[().,;\[\]:{}=#])
  | (?P<bad>.)
    """,
    re.VERBOSE | re.DOTALL,
)
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "wand", "wor", "supply0", "supply1"}
SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s[$;].*")
UNIT = re.compile(r"(\d+\.?\d*|\.\d+)\s*([a-zA-Z]+)")


class HandError(Exception):
    pass


@dataclass
class HandSum:
    top: str
    value: int
    slew_ns: float
    vdd: float
    flop_pins_ff: float
    flop_internal_ff: float
    buffer_pins_ff: float
    buffer_internal_ff: float
    wire_ff: float
    flops: int
    buffers: int
    clock_nets: int
    latch_pins_ff: float = 0.0
    latch_internal_ff: float = 0.0
    gate_pins_ff: float = 0.0
    gate_internal_ff: float = 0.0
    latches: int = 0
    gates: int = 0
    # the level each flop and latch on the clock tree holds
    held: dict[str, int] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)

    @property
    def parts(self) -> dict[str, float]:
        found = {"flop_clock_pins_ff": self.flop_pins_ff, "flop_internal_ff": self.flop_internal_ff}
        if self.latches:
            found |= {"latch_clock_pins_ff": self.latch_pins_ff, "latch_internal_ff": self.latch_internal_ff}
        if self.gates:
            found |= {"gate_clock_pins_ff": self.gate_pins_ff, "gate_internal_ff": self.gate_internal_ff}
        return found | {"buffer_input_pins_ff": self.buffer_pins_ff, "buffer_internal_ff": self.buffer_internal_ff,
                        "wire_ff": self.wire_ff}

    @property
    def total_ff(self) -> float:
        return sum(self.parts.values())


# Routed Verilog

@dataclass
class Instance:
    name: str
    cell: str
    line: int
    pins: dict[str, str | None] = field(default_factory=dict)


@dataclass
class Module:
    name: str
    path: Path
    inputs: set[str] = field(default_factory=set)
    ranges: dict[str, tuple[int, int]] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)
    assigned: dict[str, int] = field(default_factory=dict)

    def connections(self) -> dict[str, list[tuple[Instance, str]]]:
        found: dict[str, list[tuple[Instance, str]]] = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                if net is not None:
                    found.setdefault(net, []).append((instance, pin))
        return found


def read_text(path: Path, what: str) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise HandError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path}: cannot read {what}: {error}") from None


def verilog_tokens(text: str, path: Path) -> list[tuple[str, str, int]]:
    tokens = []
    line = 1
    for match in VERILOG_TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "bad":
            raise HandError(f"{path}:{line}: unexpected character {value!r}")
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
    return tokens


class VerilogReader:
    def __init__(self, tokens: list[tuple[str, str, int]], path: Path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def fail(self, message: str) -> HandError:
        line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        return HandError(f"{self.path}:{line}: {message}")

    def peek(self) -> str | None:
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, kind: str | None = None, text: str | None = None) -> str:
        if self.position >= len(self.tokens):
            raise self.fail("file ends inside a statement")
        found_kind, found, _ = self.tokens[self.position]
        if (kind and found_kind != kind) or (text and found != text):
            raise self.fail(f"expected {text or kind}, found {found!r}")
        self.position += 1
        return found

    def skip_statement(self) -> list[tuple[str, str, int]]:
        words = []
        while self.peek() != ";":
            words.append(self.tokens[self.position])
            self.take()
        self.take()
        return words

    def module(self, top: str) -> Module:
        while self.position < len(self.tokens):
            if self.take() == "module" and self.peek() == top:
                self.take()
                self.skip_statement()
                return self.body(Module(top, self.path))
        raise HandError(f"{self.path}: no module {top}")

    def body(self, module: Module) -> Module:
        while True:
            if self.peek() is None:
                raise self.fail(f"module {module.name} has no endmodule")
            line = self.tokens[self.position][2]
            word = self.take()
            if word == "endmodule":
                return module
            if word == "input":
                words = self.skip_statement()
                names = [text for kind, text, _ in words if kind == "name"]
                module.inputs.update(names)
                texts = [text for _, text, _ in words]
                if texts[:1] == ["["] and len(texts) > 5 and texts[2] == ":" and texts[4] == "]" \
                        and texts[1].isdigit() and texts[3].isdigit():
                    for name in names:
                        module.ranges[name] = (int(texts[1]), int(texts[3]))
            elif word in DECLARATIONS:
                self.skip_statement()
            elif word == "assign":
                for kind, text, _ in self.skip_statement():
                    if kind == "name":
                        module.assigned.setdefault(text, line)
            else:
                module.instances.append(self.instance(word, line))

    def instance(self, cell: str, line: int) -> Instance:
        if self.peek() == "#":
            raise self.fail(f"parameters of {cell} are not read")
        instance = Instance(self.take("name"), cell, line)
        self.take(text="(")
        while self.peek() != ")":
            if self.peek() != ".":
                raise self.fail(f"connections of {instance.name} must be by pin name")
            self.take()
            pin = self.take("name")
            self.take(text="(")
            instance.pins[pin] = self.connection(instance, pin)
            if self.peek() == ",":
                self.take()
        self.take(text=")")
        self.take(text=";")
        return instance

    def connection(self, instance: Instance, pin: str) -> str | None:
        words = []
        while self.peek() != ")":
            words.append(self.tokens[self.position])
            self.take()
        self.take()

        kinds = [kind for kind, _, _ in words]
        texts = [text for _, text, _ in words]
        if kinds == ["name"]:
            return texts[0]
        if kinds == ["name", "punct", "number", "punct"] and texts[1] == "[" and texts[3] == "]":
            return f"{texts[0]}[{texts[2]}]"
        if not words or kinds == ["number"]:
            return None
        raise self.fail(f"pin {pin} of {instance.name} is not tied to a single net: {' '.join(texts)}")


def read_verilog(path: Path, top: str) -> Module:
    module = VerilogReader(verilog_tokens(read_text(path, "Verilog"), path), path).module(top)
    if CLOCK_PORT not in module.inputs:
        raise HandError(f"{path}: module {top} has no input {CLOCK_PORT}")
    return module


# Extracted capacitance

def spice_farads_ff(text: str) -> float | None:
    match = SPICE_VALUE.fullmatch(text)
    if match is None:
        return None
    return float(match.group(1)) * SPICE_SCALES_FF[(match.group(2) or "").lower()]


def read_wires(path: Path, top: str) -> tuple[dict[str, float], set[str]]:
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(read_text(path, "netlist").splitlines(), 1):
        line = INLINE_COMMENT.sub("", line)
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))

    wires: dict[str, float] = {}
    nets: set[str] = set()
    inside = False
    for number, line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if not inside:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == top:
                inside = True
                nets.update(fields[2:])
            continue
        if keyword == ".ends":
            return wires, nets
        if keyword.startswith("c"):
            value = spice_farads_ff(fields[3]) if len(fields) == 4 else None
            if value is None:
                raise HandError(f"{path}:{number}: cannot read capacitor: {line.strip()}")
            ends = set(fields[1:3])
            for net in ends:
                wires[net] = wires.get(net, 0.0) + value
        nets.update(word for word in fields[1:] if "=" not in word)
    if inside:
        raise HandError(f"{path}: subcircuit {top} has no .ends")
    raise HandError(f"{path}: no subcircuit {top}")


# Liberty cells

def parse_expression(text: str, where: str) -> tuple:
    try:
        return Expression(text).parse()
    except SpecifyError as error:
        raise HandError(f"{where}: {error}") from None


def evaluate(node: tuple, levels: dict[str, int], text: str) -> int:
    kind = node[0]
    if kind == "atom":
        name = node[1]
        if name in ("1'b0", "1'b1"):
            return int(name[-1])
        if name not in levels:
            raise HandError(f'"{text}" names {name}, whose level is not decided')
        return levels[name]
    if kind == "!":
        return 1 - evaluate(node[1], levels, text)
    values = [evaluate(term, levels, text) for term in node[1]]
    if kind == "&&":
        return int(all(values))
    if kind == "||":
        return int(any(values))
    return sum(values) % 2


def atoms(node: tuple) -> set[str]:
    if node[0] == "atom":
        return set() if node[1].startswith("1'b") else {node[1]}
    if node[0] == "!":
        return atoms(node[1])
    return set().union(*(atoms(term) for term in node[1]))


@dataclass
class Cell:
    group: Group
    directions: dict[str, str]
    kind: str
    clock: str | None = None
    # the enable pin of a clock gate
    enable: str | None = None

    @property
    def name(self) -> str:
        return self.group.name

    def input_pin(self) -> str:
        return next(pin for pin, direction in self.directions.items() if direction == "input")

    def output_pin(self) -> str:
        return next(pin for pin, direction in self.directions.items() if direction == "output")

    def storage(self) -> Group | None:
        return self.group.find("ff") or self.group.find("latch")


def single_pin(storage: Group, attribute: str, cell: str) -> str:
    """The one pin that a flop's clocked_on or a latch's enable names."""
    clocks = atoms(parse_expression(storage.get(attribute, ""), storage.where(attribute)))
    if len(clocks) != 1:
        raise storage.error(f"{attribute} of {cell} is not a single pin", attribute)
    return clocks.pop()


def flagged_pin(group: Group, attribute: str) -> str:
    pins = [name for pin in group.pins() if pin.get(attribute, "false").lower() == "true" for name in pin.args]
    if len(pins) != 1:
        raise group.error(f"clock gate {group.name} has {len(pins)} pins with {attribute}")
    return pins[0]


class Library:
    def __init__(self, paths: Path | list[Path]):
        self.paths = [Path(paths)] if isinstance(paths, (str, Path)) else [Path(path) for path in paths]
        if not self.paths:
            raise HandError("no Liberty file given")
        self.groups = [read_liberty(path) for path in self.paths]
        units = [self.units(group) for group in self.groups]
        if any(other != units[0] for other in units[1:]):
            raise HandError(f"{', '.join(map(str, self.paths))}: time, capacitance and voltage units and nom_voltage "
                            f"differ ({units})")
        self.time_ns, self.capacitance_ff, volt, self.vdd = units[0]

        # Liberty has no energy unit, so internal power is read in voltage unit squared times capacitance unit
        self.energy_fj = volt * volt * self.capacitance_ff
        self.cells: dict[str, Cell] = {}

    @staticmethod
    def units(group: Group) -> tuple[float, float, float, float]:
        text = group.get("voltage_unit", "1V")
        match = UNIT.fullmatch(text.strip())
        if not match or match.group(2).lower() not in VOLTAGE_UNITS_V:
            raise group.error(f"voltage_unit {text!r} is not read", "voltage_unit")
        volt = float(match.group(1)) * VOLTAGE_UNITS_V[match.group(2).lower()]
        return time_unit_ns(group), capacitance_unit_pf(group) * 1000.0, volt, group.number("nom_voltage") * volt

    def cell(self, name: str, instance: Instance, verilog: Path) -> Cell:
        if name in self.cells:
            return self.cells[name]
        found = [group for library in self.groups if (group := library.find("cell", name)) is not None]
        if not found:
            paths = ", ".join(map(str, self.paths))
            raise HandError(f"{verilog}:{instance.line}: cell {name} of {instance.name} is not in {paths}")
        if len(found) > 1:
            raise HandError(f"cell {name} is in more than one Liberty file ({found[0].where()}, {found[1].where()})")
        group = found[0]
        directions = {}
        for pin in group.pins():
            for pin_name in pin.args:
                directions[pin_name] = pin.get("direction", "")
        cell = Cell(group, directions, "other")

        inputs = [pin for pin, direction in directions.items() if direction == "input"]
        outputs = [pin for pin, direction in directions.items() if direction == "output"]
        ff, latch = group.find("ff"), group.find("latch")
        gating = group.get("clock_gating_integrated_cell")
        if ff is not None:
            cell.kind, cell.clock = "flop", single_pin(ff, "clocked_on", name)
        elif latch is not None:
            cell.kind, cell.clock = "latch", single_pin(latch, "enable", name)
        elif gating is not None:
            # Only an AND-type gate leaves its output low while the enable is held low
            if not gating.startswith("latch_posedge"):
                raise group.error(f"clock gate {name} of type {gating} is not read", "clock_gating_integrated_cell")
            cell.kind = "gate"
            cell.clock = flagged_pin(group, "clock_gate_clock_pin")
            cell.enable = flagged_pin(group, "clock_gate_enable_pin")
        elif len(inputs) == 1 and len(outputs) == 1:
            pin = group.pin(outputs[0])
            function = pin.get("function")
            if function and not pin.get("three_state"):
                node = parse_expression(function, pin.where("function"))
                if atoms(node) == set(inputs):
                    truth = tuple(evaluate(node, {inputs[0]: level}, function) for level in (0, 1))
                    cell.kind = {(0, 1): "buffer", (1, 0): "inverter"}.get(truth, "other")
        self.cells[name] = cell
        return cell

    def pin_capacitance_ff(self, cell: Cell, pin: str) -> float:
        return cell.group.pin(pin).number("capacitance") * self.capacitance_ff


# Tables

@dataclass
class Clamp:
    count: int
    extreme: float
    bound: float


def bracket(index: list[float], point: float, label: str, clamps: dict[tuple, Clamp]) -> tuple[int, int, float]:
    if len(index) == 1:
        return 0, 0, 0.0
    side = "below" if point < index[0] else "above" if point > index[-1] else None
    if side:
        bound = index[0] if side == "below" else index[-1]
        clamp = clamps.setdefault((label, side), Clamp(0, point, bound))
        clamp.count += 1
        clamp.extreme = min(clamp.extreme, point) if side == "below" else max(clamp.extreme, point)
        point = bound
    for upper in range(1, len(index)):
        if point <= index[upper]:
            break
    lower = upper - 1
    return lower, upper, (point - index[lower]) / (index[upper] - index[lower])


def lookup(table: Table, slew: float, load: Callable[[], float], cell: str, clamps: dict[tuple, Clamp]) -> float:
    axes = []
    for axis, index in ((1, table.index_1), (2, table.index_2)):
        if not index:
            continue
        variable = table.variable(axis)
        if variable in SLEW_VARIABLES:
            axes.append(bracket(index, slew, f"{cell} slew", clamps))
        elif variable in LOAD_VARIABLES:
            axes.append(bracket(index, load(), f"{cell} load", clamps))
        else:
            raise HandError(f"{table.path}:{table.line}: {cell} {table.type} is indexed by {variable!r}")

    if not axes:
        return table.values[0][0]
    if len(axes) == 1:
        lower, upper, fraction = axes[0]
        row = table.values[0]
        return row[lower] + fraction * (row[upper] - row[lower])
    (top, bottom, down), (left, right, across) = axes
    upper_row = table.values[top][left] + across * (table.values[top][right] - table.values[top][left])
    lower_row = table.values[bottom][left] + across * (table.values[bottom][right] - table.values[bottom][left])
    return upper_row + down * (lower_row - upper_row)


def undecided(message: str) -> Callable[[], float]:
    def fail() -> float:
        raise HandError(message)
    return fail


def cycle_energy(group: Group, slew: float, load: Callable[[], float], cell: str,
                 clamps: dict[tuple, Clamp]) -> float:
    total = 0.0
    for kind in ("rise_power", "fall_power"):
        found = group.find(kind)
        if found is None:
            raise group.error(f"internal_power of {cell} has no {kind}")
        total += lookup(read_table(found), slew, load, cell, clamps)
    return total


def data_attribute(storage: Group) -> str:
    return "next_state" if storage.type == "ff" else "data_in"


def flop_levels(cell: Cell, value: int) -> dict[str, int]:
    storage = cell.storage()
    attribute = data_attribute(storage)
    data = atoms(parse_expression(storage.get(attribute, ""), storage.where(attribute)))
    if len(data) != 1 or data & {cell.clock}:
        raise storage.error(f"{attribute} of {cell.name} is not a single data pin, so D equal to Q is not decided")
    levels = {data.pop(): value}
    if storage.args:
        levels[storage.args[0]] = value
    if len(storage.args) > 1:
        levels[storage.args[1]] = 1 - value

    # Asynchronous pins at the one level that leaves clear and preset off
    controls = [storage.get(name) for name in ("clear", "preset") if storage.get(name)]
    nodes = [parse_expression(text, storage.where()) for text in controls]
    pins = sorted(set().union(*(atoms(node) for node in nodes)) - set(levels))
    quiet = []
    for code in range(2 ** len(pins)):
        trial = levels | {pin: (code >> place) & 1 for place, pin in enumerate(pins)}
        if not any(evaluate(node, trial, text) for node, text in zip(nodes, controls)):
            quiet.append(trial)
    if len(quiet) != 1:
        raise storage.error(f"clear and preset of {cell.name} do not leave one inactive level of {', '.join(pins)}")
    levels = quiet[0]

    for pin, direction in cell.directions.items():
        function = cell.group.pin(pin).get("function")
        if direction == "output" and function:
            where = cell.group.pin(pin).where("function")
            levels[pin] = evaluate(parse_expression(function, where), levels, function)
    return levels


def clock_power_group(cell: Cell, levels: dict[str, int]) -> Group:
    # Take the clock pin's own group whose when holds, or the one without a when if none holds. The groups on
    # outputs related to the clock are left out because they cover the output switching, which a held D (or a
    # shut clock gate) rules out.
    pin = cell.group.pin(cell.clock)
    groups = [group for group in pin.subgroups("internal_power")
              if group.get("related_pin", cell.clock) == cell.clock]
    matching = []
    for group in groups:
        when = group.get("when")
        if when and evaluate(parse_expression(when, group.where("when")), levels, when):
            matching.append(group)
    if not matching:
        matching = [group for group in groups if not group.get("when")]
    if len(matching) != 1:
        states = ", ".join(f"{name}={level}" for name, level in sorted(levels.items()))
        raise pin.error(f"{len(matching)} internal_power groups of {cell.name} pin {cell.clock} apply at {states}")
    return matching[0]


def flop_power_group(cell: Cell, value: int) -> Group:
    return clock_power_group(cell, flop_levels(cell, value))


def buffer_power_group(cell: Cell) -> Group:
    source, output = cell.input_pin(), cell.output_pin()
    pin = cell.group.pin(output)
    groups = [group for group in pin.subgroups("internal_power") if group.get("related_pin", source) == source]
    if len(groups) != 1:
        raise pin.error(f"{cell.name} pin {output} has {len(groups)} internal_power groups related to {source}")
    return groups[0]


# Held levels

def evaluate_partly(node: tuple, levels: dict[str, int | None]) -> int | None:
    """Level of an expression in which some names are undecided (None), where the decided ones fix it."""
    kind = node[0]
    if kind == "atom":
        name = node[1]
        if name in ("1'b0", "1'b1"):
            return int(name[-1])
        return levels.get(name)
    if kind == "!":
        level = evaluate_partly(node[1], levels)
        return None if level is None else 1 - level
    values = [evaluate_partly(term, levels) for term in node[1]]
    if kind == "&&":
        return 0 if 0 in values else None if None in values else 1
    if kind == "||":
        return 1 if 1 in values else None if None in values else 0
    return None if None in values else sum(values) % 2


def port_levels(module: Module, ports: dict[str, int]) -> dict[str, int]:
    levels = {}
    for name, value in ports.items():
        if name not in module.inputs or name == CLOCK_PORT:
            raise HandError(f"{module.path}: {name} is not an input of {module.name} other than {CLOCK_PORT}")
        msb, lsb = module.ranges.get(name, (0, 0))
        low, width = min(msb, lsb), abs(msb - lsb) + 1
        if not 0 <= value < 2 ** width:
            raise HandError(f"{name} = {value} does not fit in its {width} bits")
        if name in module.ranges:
            for bit in range(low, low + width):
                levels[f"{name}[{bit}]"] = (value >> (bit - low)) & 1
        else:
            levels[name] = value
    missing = sorted(module.inputs - set(ports) - {CLOCK_PORT})
    if missing:
        raise HandError(f"no held level for input {', '.join(missing)} of {module.name}")
    return levels


class Settler:
    """Levels of the nets that stay still while CLK runs alone with the other inputs held.

    Every flop and latch that the clock reaches holds its own D, because the clock has taken that D at least
    once. Every one that it does not reach is storage that holds the words' value, which needs a latch's enable
    to be held off. An AND-type clock gate with its enable held low keeps its output low.
    """

    def __init__(self, module: Module, library: Library, tree: Tree, ports: dict[str, int], value: int):
        self.module, self.value = module, value
        self.levels: dict[str, int | None] = dict(port_levels(module, ports))
        self.states: dict[str, int | None] = {}
        self.clocked = {instance.name for instance, _ in tree.flops + tree.latches}
        self.moving = set(tree.nets) | {CLOCK_PORT}
        self.expressions: dict[str, tuple | None] = {}
        self.cells = {instance.name: library.cell(instance.cell, instance, module.path)
                      for instance in module.instances}
        self.drivers: dict[str, list[tuple[Instance, str]]] = {}
        for instance in module.instances:
            cell = self.cells[instance.name]
            for pin, net in instance.pins.items():
                if net is not None and cell.directions.get(pin) == "output":
                    self.drivers.setdefault(net, []).append((instance, pin))

    def expression(self, group: Group, attribute: str, key: str) -> tuple | None:
        if key not in self.expressions:
            text = group.get(attribute)
            self.expressions[key] = parse_expression(text, group.where(attribute)) if text else None
        return self.expressions[key]

    def pins(self, instance: Instance) -> dict[str, int | None]:
        found = {pin: self.levels.get(net) for pin, net in instance.pins.items() if net is not None}
        cell = self.cells[instance.name]
        storage = cell.storage()
        state = self.states.get(instance.name)
        if storage is not None and state is not None:
            for name, level in zip(storage.args, (state, 1 - state)):
                found[name] = level
        return found

    def state(self, instance: Instance) -> int | None:
        cell = self.cells[instance.name]
        storage = cell.storage()
        pins = self.pins(instance)
        for name in ("clear", "preset"):
            control = self.expression(storage, name, f"{cell.name} {name}")
            if control is not None and evaluate_partly(control, pins) == 1:
                raise HandError(f"{self.module.path}:{instance.line}: {name} of {instance.name} is asserted")
            if control is not None and evaluate_partly(control, pins) is None:
                return None
        if instance.name in self.clocked:
            attribute = data_attribute(storage)
            return evaluate_partly(self.expression(storage, attribute, f"{cell.name} {attribute}"), pins)
        if storage.type == "latch":
            enable = evaluate_partly(self.expression(storage, "enable", f"{cell.name} enable"), pins)
            if enable == 1:
                raise HandError(f"{self.module.path}:{instance.line}: storage latch {instance.name} is open")
            if enable is None:
                return None
        return self.value

    def drive(self, instance: Instance, pin: str) -> tuple[int | None, int | None]:
        """Whether the output pin drives its net, and the level it drives."""
        cell = self.cells[instance.name]
        pins = self.pins(instance)
        if cell.kind == "gate":
            return 1, 0 if pins.get(cell.enable) == 0 else None
        group = cell.group.pin(pin)
        off = self.expression(group, "three_state", f"{cell.name} {pin} three_state")
        function = self.expression(group, "function", f"{cell.name} {pin} function")
        on = 1 if off is None else (None if (level := evaluate_partly(off, pins)) is None else 1 - level)
        return on, None if function is None else evaluate_partly(function, pins)

    def net(self, net: str) -> int | None:
        driving = []
        for instance, pin in self.drivers[net]:
            on, level = self.drive(instance, pin)
            if on is None:
                return None
            if on:
                driving.append(level)
        if not driving or None in driving:
            return None
        if len(set(driving)) > 1:
            raise HandError(f"{self.module.path}: net {net} is driven both high and low")
        return driving[0]

    def settle(self) -> None:
        sequential = [instance for instance in self.module.instances if self.cells[instance.name].storage()]
        for _ in range(len(self.module.instances) + 2):
            changed = False
            for instance in sequential:
                state = self.state(instance)
                if state != self.states.get(instance.name):
                    self.states[instance.name] = state
                    changed = True
            for net in self.drivers:
                if net in self.moving:
                    continue
                level = self.net(net)
                if level != self.levels.get(net):
                    self.levels[net] = level
                    changed = True
            if not changed:
                return
        raise HandError(f"{self.module.path}: the held levels do not settle")

    def clock_levels(self, instance: Instance, cell: Cell) -> dict[str, int]:
        """Decided levels of every pin but the clock, with the state, for the clock pin's when conditions."""
        pins = self.pins(instance)
        return {name: level for name, level in pins.items() if level is not None and name != cell.clock}


# Sum

@dataclass
class Tree:
    nets: list[str] = field(default_factory=list)
    buffers: list[tuple[Instance, Cell]] = field(default_factory=list)
    flops: list[tuple[Instance, Cell]] = field(default_factory=list)
    latches: list[tuple[Instance, Cell]] = field(default_factory=list)
    gates: list[tuple[Instance, Cell]] = field(default_factory=list)


def clock_tree(module: Module, library: Library) -> Tree:
    connections = module.connections()
    tree = Tree()
    pending = [CLOCK_PORT]
    seen = {CLOCK_PORT}
    while pending:
        net = pending.pop(0)
        if net in module.assigned:
            raise HandError(f"{module.path}:{module.assigned[net]}: clock net {net} is in an assign")
        drivers = 0
        for instance, pin in connections.get(net, []):
            cell = library.cell(instance.cell, instance, module.path)
            where = f"{module.path}:{instance.line}"
            direction = cell.directions.get(pin)
            if direction is None:
                raise HandError(f"{where}: cell {cell.name} has no pin {pin}")
            if direction == "output":
                drivers += 1
            elif cell.kind in ("buffer", "inverter") and direction == "input":
                tree.buffers.append((instance, cell))
                output = instance.pins.get(cell.output_pin())
                if output is None:
                    continue
                if output in seen:
                    raise HandError(f"{where}: clock net {output} is reached twice")
                seen.add(output)
                tree.nets.append(output)
                pending.append(output)
            elif cell.kind in ("flop", "latch", "gate") and pin == cell.clock:
                {"flop": tree.flops, "latch": tree.latches, "gate": tree.gates}[cell.kind].append((instance, cell))
            else:
                raise HandError(f"{where}: clock net {net} reaches pin {pin} of {instance.name} ({cell.name}), "
                                f"which is neither a clock buffer input nor the clock pin of a flop, latch or "
                                f"clock gate")
        if drivers != (0 if net == CLOCK_PORT else 1):
            raise HandError(f"{module.path}: clock net {net} has {drivers} cell drivers")
    if not tree.flops + tree.latches:
        raise HandError(f"{module.path}: no flop or latch clock pin is reached from {CLOCK_PORT}")
    return tree


def hand_sum(verilog: Path, liberty: Path | list[Path], netlist: Path, top: str, value: int, slew_ns: float = 0.1,
             ports: dict[str, int] | None = None) -> HandSum:
    """The clock charge over VDD of one cycle with every input but CLK held.

    Without ports every flop and latch holds value. With ports, the held level of each input bus, the flops and
    latches on the clock tree hold what the netlist settles to, and the storage off the tree holds value.
    """
    if value not in (0, 1):
        raise HandError(f"value {value} is not 0 or 1")
    if not slew_ns > 0:
        raise HandError(f"slew {slew_ns} ns is not positive")
    verilog, netlist = Path(verilog), Path(netlist)
    try:
        library = Library(liberty)
        module = read_verilog(verilog, top)
        wires, netlist_nets = read_wires(netlist, top)
        tree = clock_tree(module, library)

        connections = module.connections()
        clamps: dict[tuple, Clamp] = {}
        slew = slew_ns / library.time_ns

        def wire_ff(net: str) -> float:
            if net not in netlist_nets:
                raise HandError(f"{netlist}: net {net} of {verilog} is not in subcircuit {top}")
            return wires.get(net, 0.0)

        def load(net: str | None) -> Callable[[], float]:
            def total() -> float:
                if net is None:
                    return 0.0
                pins = 0.0
                for neighbour, pin in connections.get(net, []):
                    cell = library.cell(neighbour.cell, neighbour, verilog)
                    if cell.directions.get(pin) != "output":
                        pins += library.pin_capacitance_ff(cell, pin)
                return (wire_ff(net) + pins) / library.capacitance_ff
            return total

        def equivalent_ff(energy: float) -> float:
            return energy * library.energy_fj / library.vdd ** 2

        # Held levels
        held: dict[str, int] = {}
        if ports is None:
            if tree.gates:
                instance = tree.gates[0][0]
                raise HandError(f"{verilog}:{instance.line}: clock gate {instance.name} needs the held input levels")
            levels = {instance.name: flop_levels(cell, value) for instance, cell in tree.flops + tree.latches}
            held = {name: value for name in levels}
        else:
            settler = Settler(module, library, tree, ports, value)
            settler.settle()
            levels = {}
            for instance, cell in tree.gates:
                enable = settler.levels.get(instance.pins.get(cell.enable))
                if enable != 0:
                    shown = "undecided" if enable is None else enable
                    raise HandError(f"{verilog}:{instance.line}: {cell.enable} of clock gate {instance.name} is "
                                    f"{shown}, not held low, so its gated clock would move")
                levels[instance.name] = settler.clock_levels(instance, cell)
            for instance, cell in tree.flops + tree.latches:
                state = settler.states.get(instance.name)
                if state is None:
                    raise HandError(f"{verilog}:{instance.line}: the level that {instance.name} holds is not decided")
                held[instance.name] = state
                levels[instance.name] = settler.clock_levels(instance, cell)

        def output_load(instance: Instance, cell: Cell) -> Callable[[], float]:
            outputs = [net for pin, net in instance.pins.items() if cell.directions.get(pin) == "output" and net]
            if len(outputs) == 1:
                return load(outputs[0])
            return undecided(f"{verilog}:{instance.line}: output load of {instance.name} is not decided")

        # Flops, latches and clock gates
        # Pins on the CLK port net are charged from the external driver's supply, so they are left out.
        sinks = {}
        for kind, members in (("flop", tree.flops), ("latch", tree.latches), ("gate", tree.gates)):
            pins = internal = 0.0
            for instance, cell in members:
                if instance.pins[cell.clock] != CLOCK_PORT:
                    pins += library.pin_capacitance_ff(cell, cell.clock)
                group = clock_power_group(cell, levels[instance.name])
                energy = cycle_energy(group, slew, output_load(instance, cell), cell.name, clamps)
                internal += equivalent_ff(energy)
            sinks[kind] = (pins, internal)

        # Buffers and inverters
        buffer_pins = buffer_internal = 0.0
        for instance, cell in tree.buffers:
            if instance.pins[cell.input_pin()] != CLOCK_PORT:
                buffer_pins += library.pin_capacitance_ff(cell, cell.input_pin())
            energy = cycle_energy(buffer_power_group(cell), slew, load(instance.pins.get(cell.output_pin())),
                                  cell.name, clamps)
            buffer_internal += equivalent_ff(energy)

        wire = sum(wire_ff(net) for net in tree.nets)
    except LibertyError as error:
        raise HandError(str(error)) from None

    notes = []
    for (label, side), clamp in sorted(clamps.items()):
        unit, scale = ("ns", library.time_ns) if label.endswith("slew") else ("fF", library.capacitance_ff)
        notes.append(f"{label} {clamp.extreme * scale:g} {unit} is {side} the table's {clamp.bound * scale:g} {unit}, "
                     f"clamped in {clamp.count} lookups")
    return HandSum(top, value, slew_ns, library.vdd, *sinks["flop"], buffer_pins, buffer_internal, wire,
                   len(tree.flops), len(tree.buffers), len(tree.nets), *sinks["latch"], *sinks["gate"],
                   len(tree.latches), len(tree.gates), held, notes)


def port_value(text: str) -> tuple[str, int]:
    name, _, value = text.partition("=")
    try:
        return name, int(value, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=LEVEL (LEVEL a whole number, 0x.. for hex)") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.clockhand", description=__doc__)
    parser.add_argument("--verilog", type=Path, required=True, help="routed netlist (6_final.v)")
    parser.add_argument("--liberty", type=Path, action="append", required=True,
                        help="typical Liberty, the kit's and any of our own cells in the netlist (repeat)")
    parser.add_argument("--netlist", type=Path, required=True, help="flat Magic extraction of the same run")
    parser.add_argument("--top", required=True)
    parser.add_argument("--value", type=int, choices=(0, 1), required=True, help="level preloaded in every word")
    parser.add_argument("--port", type=port_value, action="append",
                        help="held level of an input bus, such as WA=11 (repeat for every input but CLK); without "
                             "it every flop holds --value")
    parser.add_argument("--slew-ns", type=float, default=0.1)
    args = parser.parse_args(argv)

    ports = None
    if args.port:
        ports = dict(args.port)
        if len(ports) != len(args.port):
            parser.error("an input is given twice in --port")
    try:
        result = hand_sum(args.verilog, args.liberty, args.netlist, args.top, args.value, args.slew_ns, ports)
    except HandError as error:
        print(f"clockhand: {error}", file=sys.stderr)
        return 1

    print(f"top = {result.top}")
    print(f"value = {result.value}")
    print(f"slew_ns = {result.slew_ns:g}")
    print(f"vdd_v = {result.vdd:g}")
    print(f"flops = {result.flops}")
    if result.latches or result.gates:
        print(f"latches = {result.latches}")
        print(f"clock_gates = {result.gates}")
    print(f"clock_buffers = {result.buffers}")
    print(f"clock_nets = {result.clock_nets}")
    if ports is not None:
        for level in (0, 1):
            names = [name for name, held in result.held.items() if held == level]
            print(f"holding_{level} = {' '.join(names) if names else '(none)'}")
    for name, part in result.parts.items():
        print(f"{name} = {part:.3f}")
    print(f"total_ff = {result.total_ff:.3f}")
    for note in result.notes:
        print(f"note = {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
