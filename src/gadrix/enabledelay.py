"""A copy of the extracted garf16x8 with the kit delay cell on one group's enable (sixth review, K2)."""

from __future__ import annotations

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from gadrix.characterise.ngspice import NgspiceError, kit_root
from gadrix.netlist import read_subckt
from gadrix.readpath import (DELAY_CELL, DELAY_PINS, GROUPS, TOP, WIDTH, ReadPathError, group_enable,
                             read_routed)

DRIVER = "garbuf_2"
SUFFIX = "_delayed"
TRANSISTOR = re.compile(r"sg13_(lv|hv)_([np])mos")


class EnableDelayError(Exception):
    pass


def kit_cells() -> Path:
    try:
        return kit_root().parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    except NgspiceError as error:
        raise EnableDelayError(str(error)) from None


def read_text(path: Path, what: str) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EnableDelayError(f"{path}: cannot read the {what}: {error}") from None


def check_delay_pins(cells: Path) -> None:
    """The instance is written in DELAY_PINS order, so the kit's own port order must be that one."""
    subckt = read_subckt(read_text(cells, "kit cell netlist"), DELAY_CELL)
    if subckt is None:
        raise EnableDelayError(f"{cells}: no .subckt {DELAY_CELL}")
    if subckt.ports != DELAY_PINS:
        raise EnableDelayError(f"{cells}: {DELAY_CELL} has ports {' '.join(subckt.ports)}, "
                               f"expected {' '.join(DELAY_PINS)}")


def gated_by_enable(cell: Path) -> Counter:
    """Transistors of one garbuf_2 with E on their gate, by kind, as Magic extracts them (one per finger)."""
    subckt = read_subckt(read_text(cell, "cell netlist"), DRIVER)
    if subckt is None:
        raise EnableDelayError(f"{cell}: no .subckt {DRIVER}")
    if "E" not in subckt.ports:
        raise EnableDelayError(f"{cell}: {DRIVER} has no port E")
    found = Counter()
    for device in subckt.devices:
        kind = TRANSISTOR.fullmatch(device.model)
        if len(device.nodes) != 4 or not kind:
            raise EnableDelayError(f"{cell}: {device.name} is not a transistor of the kit")
        if device.nodes[1] != "E":
            continue
        try:
            fingers = int(device.params.get("ng", "1")) * int(device.params.get("m", "1"))
        except ValueError:
            raise EnableDelayError(f"{cell}: {device.name} has an unreadable ng or m") from None
        found[kind[2]] += fingers
    if not found:
        raise EnableDelayError(f"{cell}: no transistor of {DRIVER} has E on its gate")
    return found


def kinds_text(count: Counter) -> str:
    return f"{count['p']} p and {count['n']} n"


@dataclass
class Edit:
    text: str
    enable: str
    delayed: str
    instance: str
    moved: Counter
    capacitors: int


def delay_enable(text: str, enable: str, expected: Counter, group: int) -> Edit:
    """Move every gate on enable to a new net and join the two with the kit delay cell before .ends."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise EnableDelayError(f"the extraction must hold one .subckt and one .ends after it, found "
                               f"{len(starts)} and {len(ends)}")
    start, end = starts[0], ends[0]
    header = lines[start].split()
    if len(header) < 2 or header[1] != TOP:
        raise EnableDelayError(f"the extraction's .subckt is not {TOP}: {lines[start]}")

    # ports, with Magic's continuation lines
    ports = header[2:]
    body = start + 1
    while body < end and lines[body].startswith("+"):
        ports += lines[body][1:].split()
        body += 1
    missing = [port for port in ("VDD", "VSS") if port not in ports]
    if missing:
        raise EnableDelayError(f"{TOP} has no port {' or '.join(missing)}")
    for index in [*range(start), *range(end + 1, len(lines))]:
        if lines[index].strip() and not lines[index].startswith("*"):
            raise EnableDelayError(f"line {index + 1} is outside {TOP}: {lines[index]}")

    delayed = enable + SUFFIX
    instance = f"Xdelay_group{group}"
    nets, names = set(ports), set()
    moved, capacitors = Counter(), 0
    for index in range(body, end):
        line = lines[index]
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        names.add(words[0].lower())
        # Magic ends the line of a capacitor to a floating node with a $ comment
        if words[0][0] in "Cc" and (len(words) == 4 or len(words) > 4 and words[4].startswith("$")):
            nets.update(words[1:3])
            capacitors += enable in words[1:3]
            continue
        fields = [word for word in words[1:] if "=" not in word]
        kind = TRANSISTOR.fullmatch(fields[-1]) if fields else None
        if words[0][0] not in "Xx" or len(fields) != 5 or fields != words[1:6] or not kind:
            raise EnableDelayError(f"line {index + 1}: unreadable line: {line}")
        nets.update(fields[:4])
        if fields[1] == enable:
            words[2] = delayed
            lines[index] = " ".join(words)
            moved[kind[2]] += 1

    if enable not in nets:
        raise EnableDelayError(f"the extraction has no net {enable}")
    if delayed in nets:
        raise EnableDelayError(f"the extraction already has a net {delayed}")
    if instance.lower() in names:
        raise EnableDelayError(f"the extraction already has an element {instance}")
    wanted = Counter({kind: count * WIDTH for kind, count in expected.items()})
    if moved != wanted:
        raise EnableDelayError(f"{enable} gates {kinds_text(moved)} transistors, but the {WIDTH} {DRIVER} E pins "
                               f"of group {group} account for {kinds_text(wanted)}")

    pins = {"X": delayed, "A": enable, "VDD": "VDD", "VSS": "VSS"}
    lines.insert(end, f"{instance} {' '.join(pins[pin] for pin in DELAY_PINS)} {DELAY_CELL}")
    return Edit("\n".join(lines) + "\n", enable, delayed, instance, moved, capacitors)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.enabledelay", description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat Magic extraction of the routed garf16x8")
    parser.add_argument("--routed", type=Path, required=True, help="the flow's routed Verilog")
    parser.add_argument("--cell", type=Path, required=True, help=f"{DRIVER}'s own netlist")
    parser.add_argument("--group", type=int, choices=range(GROUPS), required=True)
    parser.add_argument("--cells", type=Path, help="the kit's standard cell netlist (default: the kit's)")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        check_delay_pins(args.cells or kit_cells())
        enable = group_enable(read_routed(args.routed), args.group)
        edit = delay_enable(read_text(args.netlist, "extraction"), enable, gated_by_enable(args.cell), args.group)
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(edit.text)
    except (EnableDelayError, ReadPathError, OSError) as error:
        print(f"enabledelay: {error}", file=sys.stderr)
        return 1

    print(f"enabledelay: {edit.instance} ({DELAY_CELL}) from {edit.enable} to {edit.delayed}, which gates "
          f"{kinds_text(edit.moved)} transistors; {edit.capacitors} capacitors stay on {edit.enable}; "
          f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
