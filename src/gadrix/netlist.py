"""Batch xschem netlisting of cell schematics for LVS."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
XSCHEM_TIMEOUT = 120
XSCHEM_SETTINGS = "set undo_type memory; set lvs_netlist 1; set top_is_subckt 1"

PIN_SYMBOLS = {"ipin.sym", "opin.sym", "iopin.sym"}
INSTANCE = re.compile(r"^C \{([^}]*)\}[^{]*\{(.*?)\}\s*$", re.MULTILINE | re.DOTALL)
LABEL = re.compile(r"(?:^|\s)lab=(\"[^\"]*\"|\S+)")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: dict[str, str] = field(default_factory=dict)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    pininfo: dict[str, str]
    devices: tuple[Device, ...]

    @property
    def nets(self) -> set[str]:
        nets = set(self.ports)
        for device in self.devices:
            nets.update(device.nodes)
        return nets


def default_rcfile() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set, cannot find the xschemrc of " + KIT)
    return Path(pdk_root) / KIT / "libs.tech" / "xschem" / "xschemrc"


def schematic_pins(schematic: Path) -> list[str]:
    text = schematic.read_text(errors="replace")
    pins = []
    for match in INSTANCE.finditer(text):
        if Path(match.group(1)).name not in PIN_SYMBOLS:
            continue
        label = LABEL.search(match.group(2))
        if label:
            pins.append(label.group(1).strip('"'))
    return pins


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def parse_device(line: str) -> Device:
    name, *tokens = line.split()
    params = {}
    bare = []
    for token in tokens:
        key, equals, value = token.partition("=")
        if equals:
            params[key.lower()] = value
        else:
            bare.append(token)
    if not bare:
        return Device(name, (), "", params)
    return Device(name, tuple(bare[:-1]), bare[-1], params)


def read_subckt(text: str, cell: str) -> Subckt | None:
    ports: tuple[str, ...] | None = None
    pininfo: dict[str, str] = {}
    devices: list[Device] = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = tuple(words[2:])
            continue
        if keyword == ".ends":
            break
        if keyword == "*.pininfo":
            for entry in words[1:]:
                pin, _, direction = entry.rpartition(":")
                pininfo[pin] = direction
        elif line[0].isalpha():
            devices.append(parse_device(line))
    if ports is None:
        return None
    return Subckt(cell, ports, pininfo, tuple(devices))


def check_netlist(text: str, cell: str, pins: list[str], source: Path) -> Subckt:
    subckt = read_subckt(text, cell)
    if subckt is None:
        raise NetlistError(f"{source}: netlist has no .subckt {cell}")
    if not subckt.devices:
        raise NetlistError(f"{source}: .subckt {cell} has no devices")
    missing = [pin for pin in pins if pin not in subckt.ports]
    if missing:
        raise NetlistError(f"{source}: .subckt {cell} lacks ports {' '.join(missing)}")
    return subckt


def xschem_command(schematic: Path, netlist_dir: Path, netlist_name: str, rcfile: Path) -> list[str]:
    return [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile),
        "--tcl", XSCHEM_SETTINGS,
        "-o", str(netlist_dir),
        "-N", netlist_name,
        str(schematic),
    ]


def run_xschem(command: list[str], workdir: Path, schematic: Path) -> None:
    # Pin PDK to the kit: its xschemrc takes the symbol path and Tcl add-ons from PDK when set
    environment = dict(os.environ, PWD=str(workdir), PDK=KIT)
    try:
        result = subprocess.run(
            command, cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=XSCHEM_TIMEOUT,
        )
    except FileNotFoundError as error:
        raise NetlistError(f"{schematic}: cannot run xschem: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"{schematic}: xschem did not finish in {XSCHEM_TIMEOUT} s") from error

    # xschem exits 10 without a message on unreadable records and on dangling wires or labels
    if result.returncode != 0:
        detail = result.stderr.strip().splitlines()[-5:]
        message = f"{schematic}: xschem exited with status {result.returncode}"
        if detail:
            message += ":\n  " + "\n  ".join(detail)
        else:
            message += " and no message; look for unreadable records and dangling wires or labels"
        raise NetlistError(message)


def netlist(schematic: Path | str, output: Path | str, rcfile: Path | str | None = None) -> Subckt:
    schematic = Path(schematic).resolve()
    output = Path(output).resolve()
    rcfile = Path(rcfile).resolve() if rcfile else default_rcfile()
    cell = schematic.stem

    if not schematic.is_file():
        raise NetlistError(f"{schematic}: schematic not found")
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile}: xschemrc not found")
    pins = schematic_pins(schematic)

    # xschem exits 1 without a message when HOME/.xschem is missing and cannot be made
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    # One private folder per run, beside the output, so make -j runs never share files
    output.parent.mkdir(parents=True, exist_ok=True)
    workdir = Path(tempfile.mkdtemp(prefix=f".{cell}.", dir=output.parent))
    try:
        command = xschem_command(schematic, workdir, output.name, rcfile)
        run_xschem(command, workdir, schematic)

        written = workdir / output.name
        if not written.is_file() or written.stat().st_size == 0:
            raise NetlistError(f"{schematic}: xschem wrote no netlist")
        subckt = check_netlist(written.read_text(errors="replace"), cell, pins, schematic)
        os.replace(written, output)
    finally:
        shutil.rmtree(workdir, ignore_errors=True)
    return subckt


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m gadrix.netlist",
        description="Netlist a cell schematic with xschem as a top-level .subckt for LVS.",
    )
    parser.add_argument("schematic", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--rcfile", type=Path, help=f"xschemrc, default the one of {KIT} under PDK_ROOT")
    args = parser.parse_args(argv)

    try:
        subckt = netlist(args.schematic, args.output, args.rcfile)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: .subckt {subckt.name}, {len(subckt.ports)} ports, {len(subckt.devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
