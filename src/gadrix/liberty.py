"""Liberty reader: groups, attributes and lookup tables."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(
    r"""
    (?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/\[]|/(?![/*])|\[[^\]\n]*\])+)
  | (?P<bad>.)
    """,
    re.VERBOSE | re.DOTALL,
)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
UNIT = re.compile(r"(\d+\.?\d*|\.\d+)\s*([a-zA-Z]+)")
TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


@dataclass(frozen=True)
class Table:
    type: str
    template: str
    variables: tuple[str, str]
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]
    path: Path
    line: int

    def middle(self) -> tuple[float, list[tuple[str, float]]]:
        """Value at the middle of each index, with the variable and index value of each axis."""
        point = []
        if self.index_2:
            row, column = len(self.index_1) // 2, len(self.index_2) // 2
            point.append((self.variable(1), self.index_1[row]))
            point.append((self.variable(2), self.index_2[column]))
        elif self.index_1:
            row, column = 0, len(self.index_1) // 2
            point.append((self.variable(1), self.index_1[column]))
        else:
            row, column = 0, 0
        return self.values[row][column], point

    def variable(self, axis: int) -> str:
        return self.variables[axis - 1]


@dataclass(eq=False)
class Group:
    type: str
    args: list[str]
    path: Path
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex_attributes: dict[str, list[list[str]]] = field(default_factory=dict)
    attribute_lines: dict[str, int] = field(default_factory=dict)
    groups: list[Group] = field(default_factory=list)
    parent: Group | None = None

    def __repr__(self) -> str:
        return f"<Group {self.type} ({', '.join(self.args)}) at {self.path}:{self.line}>"

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    @property
    def library(self) -> Group:
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def where(self, attribute: str | None = None) -> str:
        return f"{self.path}:{self.attribute_lines.get(attribute, self.line)}"

    def error(self, message: str, attribute: str | None = None) -> LibertyError:
        return LibertyError(f"{self.where(attribute)}: {message}")

    def get(self, attribute: str, default: str | None = None) -> str | None:
        return self.attributes.get(attribute, default)

    def number(self, attribute: str) -> float:
        if attribute not in self.attributes:
            raise self.error(f"{self.type} {self.name} has no {attribute}")
        return to_float(self.attributes[attribute], self, attribute)

    def complex(self, attribute: str) -> list[str] | None:
        occurrences = self.complex_attributes.get(attribute)
        return occurrences[0] if occurrences else None

    def floats(self, attribute: str) -> list[float]:
        items = self.complex(attribute)
        if items is None:
            return []
        return [to_float(text, self, attribute) for item in items for text in item.split(",")]

    def subgroups(self, type: str, name: str | None = None) -> list[Group]:
        return [group for group in self.groups if group.type == type and (name is None or name in group.args)]

    def find(self, type: str, name: str | None = None) -> Group | None:
        found = self.subgroups(type, name)
        return found[0] if found else None

    def cells(self) -> list[Group]:
        return self.subgroups("cell")

    def cell(self, name: str) -> Group:
        found = self.find("cell", name)
        if found is None:
            raise self.error(f"no cell {name}")
        return found

    def pins(self) -> list[Group]:
        return self.subgroups("pin")

    def pin(self, name: str) -> Group:
        found = self.find("pin", name)
        if found is None:
            raise self.error(f"{self.type} {self.name} has no pin {name}")
        return found

    def timings(self) -> list[Group]:
        return self.subgroups("timing")

    def table(self, type: str) -> Table | None:
        group = self.find(type)
        return None if group is None else read_table(group)


def to_float(text: str, group: Group, attribute: str) -> float:
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise group.error(f"{attribute} of {group.type} {group.name}: {text!r} is not a number", attribute)
    return float(text)


def find_template(library: Group, name: str) -> Group | None:
    for group in library.groups:
        if group.type.endswith("template") and group.name == name:
            return group
    return None


def read_table(group: Group) -> Table:
    if group.complex("index_3") is not None:
        raise group.error(f"{group.type}: three-dimensional tables are not read")
    template_name = group.name
    template = find_template(group.library, template_name) if template_name else None

    # Indexes of the table itself override those of its template
    index_1 = group.floats("index_1")
    index_2 = group.floats("index_2")
    variables = ("", "")
    if template is not None:
        index_1 = index_1 or template.floats("index_1")
        index_2 = index_2 or template.floats("index_2")
        variables = (template.get("variable_1", ""), template.get("variable_2", ""))
    elif template_name and template_name != "scalar":
        raise group.error(f"{group.type}: no template {template_name} in the library")

    rows = group.complex("values")
    if rows is None:
        raise group.error(f"{group.type} has no values")
    values = [[to_float(text, group, "values") for text in row.split(",")] for row in rows]

    # Shape
    if index_2:
        shape_ok = len(values) == len(index_1) and all(len(row) == len(index_2) for row in values)
        expected = f"{len(index_1)} rows of {len(index_2)}"
    elif index_1:
        shape_ok = len(values) == 1 and len(values[0]) == len(index_1)
        expected = f"one row of {len(index_1)}"
    else:
        shape_ok = len(values) == 1 and len(values[0]) == 1
        expected = "one value"
    if not shape_ok:
        found = ", ".join(str(len(row)) for row in values)
        raise group.error(f"{group.type}: values should be {expected}, found rows of {found}", "values")
    return Table(group.type, template_name, variables, index_1, index_2, values, group.path, group.line)


def tokenize(text: str, path: Path) -> list[Token]:
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "space" or kind == "comment":
            line += value.count("\n")
            continue
        if kind == "bad":
            raise LibertyError(f"{path}:{line}: {bad_character(text, match.start())}")
        if kind == "string":
            tokens.append(Token(kind, unquote(value), line))
            line += value.count("\n")
        else:
            tokens.append(Token(kind, value, line))
    tokens.append(Token("end", "end of file", tokens[-1].line if tokens else line))
    return tokens


def bad_character(text: str, position: int) -> str:
    if text.startswith("/*", position):
        return "comment is not closed"
    if text.startswith('"', position):
        return "string is not closed on its line"
    if text.startswith("\\", position):
        return "backslash is not at the end of a line"
    return f"unexpected character {text[position]!r}"


def unquote(text: str) -> str:
    return re.sub(r"\\\r?\n", "", text[1:-1]).replace('\\"', '"')


class Parser:
    def __init__(self, tokens: list[Token], path: Path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def fail(self, token: Token, message: str) -> LibertyError:
        return LibertyError(f"{self.path}:{token.line}: {message}")

    def take(self) -> Token:
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def peek(self) -> Token:
        return self.tokens[self.position]

    def end_statement(self, last_line: int, what: str) -> None:
        # The semicolon may be left off at the end of a line, as many Liberty writers do
        token = self.peek()
        if token.text == ";" and token.kind == "punct":
            self.take()
        elif token.line == last_line and not (token.kind == "punct" and token.text == "}"):
            raise self.fail(token, f"expected ';' after {what}, found {describe(token)}")

    def body(self, group: Group) -> None:
        while True:
            token = self.take()
            if token.kind == "punct" and token.text == "}":
                if group.parent is None:
                    raise self.fail(token, "unexpected '}' outside any group")
                return
            if token.kind == "end":
                if group.parent is not None:
                    raise self.fail(token, f"end of file inside {group.type} ({', '.join(group.args)}) "
                                           f"opened at line {group.line}")
                return
            if token.kind != "word":
                raise self.fail(token, f"expected an attribute or group name, found {describe(token)}")
            self.statement(token, group)

    def statement(self, name: Token, group: Group) -> None:
        token = self.take()

        # Simple attribute
        if token.kind == "punct" and token.text == ":":
            first = self.take()
            if first.kind not in ("word", "string"):
                raise self.fail(first, f"{name.text} has no value, found {describe(first)}")
            words = [first.text]
            while self.peek().kind in ("word", "string") and self.peek().line == first.line:
                words.append(self.take().text)
            group.attributes[name.text] = " ".join(words)
            group.attribute_lines[name.text] = name.line
            self.end_statement(first.line, f"{name.text} : {' '.join(words)}")
            return

        if not (token.kind == "punct" and token.text == "("):
            raise self.fail(token, f"expected ':' or '(' after {name.text}, found {describe(token)}")
        args, close = self.arguments(name)

        # Group or complex attribute
        if self.peek().kind == "punct" and self.peek().text == "{":
            self.take()
            child = Group(name.text, args, self.path, name.line, parent=group)
            group.groups.append(child)
            self.body(child)
            return
        group.complex_attributes.setdefault(name.text, []).append(args)
        group.attribute_lines.setdefault(name.text, name.line)
        self.end_statement(close.line, f"{name.text} (...)")

    def arguments(self, name: Token) -> tuple[list[str], Token]:
        args: list[str] = []
        token = self.take()
        if token.kind == "punct" and token.text == ")":
            return args, token
        while True:
            if token.kind not in ("word", "string"):
                raise self.fail(token, f"expected a value in {name.text} (...), found {describe(token)}")
            args.append(token.text)
            token = self.take()
            if token.kind == "punct" and token.text == ")":
                return args, token
            if not (token.kind == "punct" and token.text == ","):
                raise self.fail(token, f"expected ',' or ')' in {name.text} (...), found {describe(token)}")
            token = self.take()


def describe(token: Token) -> str:
    if token.kind == "end":
        return "end of file"
    if token.kind == "string":
        return f'"{token.text}"'
    return f"'{token.text}'"


def parse_liberty(text: str, path: Path | str = "<text>") -> Group:
    path = Path(path)
    parser = Parser(tokenize(text, path), path)
    top = Group("", [], path, 1)
    parser.body(top)

    if top.attributes or top.complex_attributes:
        raise LibertyError(f"{path}:1: attributes outside the library group")
    libraries = top.subgroups("library")
    if len(top.groups) != 1 or len(libraries) != 1:
        raise LibertyError(f"{path}:1: expected one library group, found {len(top.groups)} top-level groups")
    library = libraries[0]
    library.parent = None
    return library


def read_liberty(path: Path | str) -> Group:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise LibertyError(f"{path}: file not found") from None
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    return parse_liberty(text, path)


def time_unit_ns(library: Group) -> float:
    text = library.get("time_unit", "1ns")
    match = UNIT.fullmatch(text.strip())
    if not match or match.group(2).lower() not in TIME_UNITS_NS:
        raise library.error(f"time_unit {text!r} is not read", "time_unit")
    return float(match.group(1)) * TIME_UNITS_NS[match.group(2).lower()]


def capacitance_unit_pf(library: Group) -> float:
    items = [item.strip() for item in library.complex("capacitive_load_unit") or ["1", "pf"]]
    if len(items) != 2 or not NUMBER.fullmatch(items[0]) or items[1].lower() not in CAPACITANCE_UNITS_PF:
        raise library.error(f"capacitive_load_unit ({', '.join(items)}) is not read", "capacitive_load_unit")
    return float(items[0]) * CAPACITANCE_UNITS_PF[items[1].lower()]
