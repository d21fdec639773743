"""Batch ngspice runs: one process per batch, many points per process."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .corners import Corner

KIT = "ihp-sg13g2"
# A hung simulator must fail the run, never stall CI; no healthy batch comes near this.
BATCH_TIMEOUT = 1800
ERROR_LINE = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*singular matrix|.*could not find a valid modelname"
    r"|.*unknown subckt|.*no such vector|.*measure .* failed)",
    re.IGNORECASE,
)


class NgspiceError(Exception):
    pass


@dataclass
class Waves:
    time: np.ndarray
    vectors: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise NgspiceError(f"no vector {name} in the run (have {', '.join(self.vectors)})") from None


@dataclass(frozen=True)
class Point:
    params: dict[str, float]
    stop: float
    alters: tuple[str, ...] = ()


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set, cannot find the models of " + KIT)
    root = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    if not root.is_dir():
        raise NgspiceError(f"{root}: no ngspice set-up of {KIT}")
    return root


def header(corner: Corner, netlists: list[Path]) -> list[str]:
    models = kit_root() / "models" / "cornerMOSlv.lib"
    lines = [f".lib {models} {corner.mos_section}"]
    for netlist in netlists:
        if not netlist.is_file():
            raise NgspiceError(f"{netlist}: no such netlist (run `signoff extract` first)")
        lines.append(f'.include "{netlist.resolve()}"')
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".option seed=1"]
    return lines


def write_spiceinit(folder: Path) -> None:
    # the kit's .spiceinit loads the OSDI models; one thread per process, since the pool fills the cores
    source = kit_root() / ".spiceinit"
    if not source.is_file():
        raise NgspiceError(f"{source}: the kit's .spiceinit is missing")
    text = source.read_text()
    (folder / ".spiceinit").write_text(text.rstrip() + "\nset num_threads=1\n")


def control(points: list[Point], vectors: list[str], step: float) -> list[str]:
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    for index, point in enumerate(points):
        if point.alters:
            # altering the sources in place skips the reset, which costs a fifth of a short run
            lines += [f"alter {alter}" for alter in point.alters]
        else:
            lines += [f"alterparam {name} = {value:.12g}" for name, value in point.params.items()]
            lines.append("reset")
        lines.append(f"tran {step:.6g} {point.stop:.6g}")
        lines.append(f"wrdata point{index}.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines += ["quit", ".endc"]
    return lines


def read_point(path: Path, vectors: list[str], stop: float) -> Waves:
    if not path.is_file():
        raise NgspiceError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise NgspiceError(f"{path}: too few lines of data")
    names = lines[0].split()
    expected = ["time"] + [vector.lower() for vector in vectors]
    if [name.lower() for name in names] != expected:
        raise NgspiceError(f"{path}: columns {names} are not {expected}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NgspiceError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise NgspiceError(f"{path}: rows of unequal length")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or abs(time[-1] - stop) > 1e-3 * stop:
        raise NgspiceError(f"{path}: the transient stops at {time[-1]:.4g} s, not {stop:.4g} s")
    return Waves(time, {name: data[:, column + 1] for column, name in enumerate(expected[1:])})


def run_deck(folder: Path, deck: list[str], timeout: int = BATCH_TIMEOUT) -> str:
    """Write the deck into a fresh folder, run ngspice on it and return its log; any error fails."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder}: ngspice did not finish in {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise NgspiceError(f"{folder}: ngspice failed: {detail}")
    return log


def run_batch(
    folder: Path,
    corner: Corner,
    netlists: list[Path],
    circuit: list[str],
    points: list[Point],
    vectors: list[str],
    step: float,
    title: str = "gadrix characterisation",
) -> list[Waves]:
    """Simulate every point in one ngspice process and return their waveforms in order."""
    if not points:
        raise NgspiceError("a batch needs at least one point")
    run_deck(folder, [f"* {title}", *header(corner, netlists), *circuit, *control(points, vectors, step), ".end"])
    return [read_point(folder / f"point{index}.txt", vectors, point.stop) for index, point in enumerate(points)]


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_op(folder: Path, corner: Corner, netlists: list[Path], circuit: list[str], figures: dict[str, str],
           title: str = "gadrix operating points") -> dict[str, float]:
    """One operating point; each figure is an ngspice expression, printed and read back."""
    control_lines = [".control", "op"]
    for name, expression in figures.items():
        control_lines += [f"let {name} = {expression}", f"print {name}"]
    control_lines += ["quit", ".endc"]
    log = run_deck(folder, [f"* {title}", *header(corner, netlists), *circuit, *control_lines, ".end"])

    values = {match.group(1).lower(): match.group(2) for match in PRINTED.finditer(log)}
    found = {}
    for name in figures:
        if name.lower() not in values:
            raise NgspiceError(f"{folder}: ngspice printed no {name}")
        try:
            found[name] = float(values[name.lower()])
        except ValueError:
            raise NgspiceError(f"{folder}: unreadable {name} = {values[name.lower()]}") from None
    return found
