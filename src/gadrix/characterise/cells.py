"""What to characterise for each cell, read from cells/CELL/characterise.toml."""

from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# index grids in ns and pF; the middle entries are the ones the Verilog delays quote
SLEWS = [0.01, 0.025, 0.05, 0.1, 0.2, 0.5, 1.2]
LOADS = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.025, 0.06]
CONSTRAINT_SLEWS = [0.01, 0.1, 0.5]
KINDS = {"combinational", "latch", "flop"}
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|*+^()01])")


class CellError(Exception):
    pass


@dataclass
class CellSpec:
    name: str
    kind: str
    inputs: list[str]
    outputs: list[str]
    complements: dict[str, str] = field(default_factory=dict)
    ties: dict[str, int] = field(default_factory=dict)
    functions: dict[str, str] = field(default_factory=dict)
    three_state: dict[str, str] = field(default_factory=dict)
    enable: str = ""
    clock: str = ""
    data: str = ""
    output: str = ""
    slews: list[float] = field(default_factory=lambda: list(SLEWS))
    loads: list[float] = field(default_factory=lambda: list(LOADS))
    constraint_slews: list[float] = field(default_factory=lambda: list(CONSTRAINT_SLEWS))
    search_steps: int = 10

    @property
    def driven(self) -> list[str]:
        """Inputs that a bench drives on its own; complements follow their source, ties stay put."""
        return [pin for pin in self.inputs if pin not in self.complements and pin not in self.ties]


def load_spec(path: Path, name: str | None = None) -> CellSpec:
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None

    name = name or path.parent.name
    kind = data.get("kind")
    if kind not in KINDS:
        raise CellError(f"{path}: kind must be one of {', '.join(sorted(KINDS))}, not {kind!r}")
    try:
        spec = CellSpec(
            name=name,
            kind=kind,
            inputs=list(data["inputs"]),
            outputs=list(data["outputs"]),
            complements=dict(data.get("complements", {})),
            ties={pin: int(level) for pin, level in data.get("ties", {}).items()},
            functions=dict(data.get("functions", {})),
            three_state=dict(data.get("three_state", {})),
            enable=data.get("enable", ""),
            clock=data.get("clock", ""),
            data=data.get("data", ""),
            output=data.get("output", ""),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise CellError(f"{path}: missing or bad entry {error}") from None
    for key in ("slews", "loads", "constraint_slews"):
        if key in data:
            values = [float(value) for value in data[key]]
            if len(values) < 3 or values != sorted(set(values)) or values[0] <= 0:
                raise CellError(f"{path}: {key} must rise strictly from a positive value, with 3 or more entries")
            setattr(spec, key, values)
    check_spec(spec, path)
    return spec


def check_spec(spec: CellSpec, path: Path) -> None:
    pins = set(spec.inputs)
    for pin, source in spec.complements.items():
        if pin not in pins or source not in pins:
            raise CellError(f"{path}: complement {pin} of {source} names a pin that is not an input")
    for pin in spec.ties:
        if pin not in pins:
            raise CellError(f"{path}: tie {pin} is not an input")
    if spec.kind == "latch":
        needed = {"enable": spec.enable, "data": spec.data, "output": spec.output}
    elif spec.kind == "flop":
        needed = {"clock": spec.clock, "data": spec.data, "output": spec.output}
    else:
        needed = {}
        for output in spec.outputs:
            if output not in spec.functions:
                raise CellError(f"{path}: output {output} has no function")
            for name in expression_names(spec.functions[output]):
                if name not in pins:
                    raise CellError(f"{path}: function of {output} names {name}, which is not an input")
            evaluate(spec.functions[output], {pin: 0 for pin in pins})
    check_three_state(spec, path)
    for key, pin in needed.items():
        if not pin:
            raise CellError(f"{path}: a {spec.kind} needs {key}")
        if pin not in pins and pin not in spec.outputs:
            raise CellError(f"{path}: {key} {pin} is not a pin")


def check_three_state(spec: CellSpec, path: Path) -> None:
    if spec.three_state and spec.kind != "combinational":
        raise CellError(f"{path}: three_state is only read for combinational cells")
    for output, condition in spec.three_state.items():
        if output not in spec.outputs:
            raise CellError(f"{path}: three_state names {output}, which is not an output")
        names = set(expression_names(condition))
        for name in names:
            if name not in spec.driven:
                raise CellError(f"{path}: three_state of {output} names {name}, which is not a driven input")
        evaluate(condition, {pin: 0 for pin in spec.inputs})
        if len(names) != 1:
            raise CellError(f"{path}: three_state of {output} must name exactly one enable pin, not {len(names)}")
        shared = names & set(expression_names(spec.functions[output]))
        if shared:
            raise CellError(f"{path}: {', '.join(sorted(shared))} both enables {output} and enters its function")
    if len(spec.three_state) > 1:
        raise CellError(f"{path}: only one three-state output is characterised")


def enable_pin(spec: CellSpec, output: str) -> tuple[str, int]:
    """The pin that enables a three-state output, and the level at which it does."""
    pin = expression_names(spec.three_state[output])[0]
    values = {name: 0 for name in spec.inputs}
    for level in (0, 1):
        if not evaluate(spec.three_state[output], values | {pin: level}):
            return pin, level
    raise CellError(f"{spec.name}: {output} is never enabled")


def enabled(spec: CellSpec, output: str, values: dict[str, int]) -> bool:
    if output not in spec.three_state:
        return True
    return not evaluate(spec.three_state[output], with_complements(spec, values | spec.ties))


def expression_names(expression: str) -> list[str]:
    return [token for token in tokens(expression) if token[0].isalpha() or token[0] == "_"]


def tokens(expression: str) -> list[str]:
    found, position = [], 0
    while position < len(expression.rstrip()):
        match = TOKEN.match(expression, position)
        if not match:
            raise CellError(f"cannot read function {expression!r} at {expression[position:]!r}")
        found.append(match.group(1))
        position = match.end()
    return found


def evaluate(expression: str, values: dict[str, int]) -> int:
    """Value of a Liberty function for the given inputs: ! binds first, then & or *, then ^, then | or +."""
    parser = Parser(expression, values)
    value = parser.either()
    if parser.position != len(parser.words):
        raise CellError(f"cannot read function {expression!r} at {parser.words[parser.position]!r}")
    return value


class Parser:
    def __init__(self, expression: str, values: dict[str, int]):
        self.expression = expression
        self.words = tokens(expression)
        self.values = values
        self.position = 0

    def peek(self) -> str | None:
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self) -> str:
        word = self.peek()
        if word is None:
            raise CellError(f"cannot read function {self.expression!r}: it ends too early")
        self.position += 1
        return word

    def either(self) -> int:
        value = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            value = self.exclusive() | value
        return value

    def exclusive(self) -> int:
        value = self.both()
        while self.peek() == "^":
            self.take()
            value ^= self.both()
        return value

    def both(self) -> int:
        value = self.unary()
        while self.peek() in ("&", "*"):
            self.take()
            value = self.unary() & value
        return value

    def unary(self) -> int:
        word = self.take()
        if word == "!":
            return 1 - self.unary()
        if word == "(":
            value = self.either()
            if self.take() != ")":
                raise CellError(f"cannot read function {self.expression!r}: unbalanced parentheses")
            return value
        if word in ("0", "1"):
            return int(word)
        if word[0].isalpha() or word[0] == "_":
            if word not in self.values:
                raise CellError(f"function {self.expression!r} names {word}, which has no value")
            return int(bool(self.values[word]))
        raise CellError(f"cannot read function {self.expression!r} at {word!r}")


def side_states(spec: CellSpec, output: str, pin: str) -> list[tuple[dict[str, int], bool]]:
    """Every assignment of the other driven inputs under which the output follows the pin, with its sense."""
    others = [other for other in spec.driven if other != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, levels)) | spec.ties
        if not (enabled(spec, output, values | {pin: 0}) and enabled(spec, output, values | {pin: 1})):
            continue
        low = evaluate(spec.functions[output], with_complements(spec, values | {pin: 0}))
        high = evaluate(spec.functions[output], with_complements(spec, values | {pin: 1}))
        if low != high:
            states.append((dict(zip(others, levels)), high > low))
    return states


def with_complements(spec: CellSpec, values: dict[str, int]) -> dict[str, int]:
    return values | {pin: 1 - values[source] for pin, source in spec.complements.items() if source in values}


def enable_states(spec: CellSpec, output: str) -> list[tuple[dict[str, int], int]]:
    """Every assignment of the other driven inputs, with the level that the output takes once enabled."""
    pin, _ = enable_pin(spec, output)
    others = [other for other in spec.driven if other != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, levels))
        states.append((values, evaluate(spec.functions[output], with_complements(spec, values | spec.ties))))
    return states
