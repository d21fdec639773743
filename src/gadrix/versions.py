"""Version strings of the installed flow and kit, as the baseline sweep records them."""

from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
FLOW_FOLDERS = ["scripts", f"platforms/{KIT}"]
CELL_FOLDERS = ["libs.ref/sg13g2_stdcell"]
DIGITS = 12
TOOL_TIMEOUT = 60
YOSYS_VERSION = re.compile(r"^Yosys\s+(\S+)")
RELEASE = re.compile(r"^## (\[.*)$", re.MULTILINE)


class VersionError(Exception):
    pass


def tree_hash(base: Path, folders: list[str]) -> str:
    """Short sha256 over every file below the folders, by relative path, each path followed by its content."""
    files = []
    for folder in folders:
        root = base / folder
        if not root.is_dir():
            raise VersionError(f"{root}: no such folder")
        for parent, directories, names in os.walk(root):
            # Python may leave bytecode next to the flow's scripts, which is no change to the flow
            directories[:] = [name for name in directories if name != "__pycache__"]
            files += [(Path(parent) / name).relative_to(base).as_posix() for name in names]
    if not files:
        raise VersionError(f"{base}: no files in {', '.join(folders)}")

    digest = hashlib.sha256()
    for relative in sorted(files):
        try:
            content = (base / relative).read_bytes()
        except OSError as error:
            raise VersionError(f"{base / relative}: {error.strerror}") from None
        digest.update(relative.encode() + b"\0")
        digest.update(hashlib.sha256(content).digest())
    return digest.hexdigest()[:DIGITS]


def tool_output(command: list[str]) -> str:
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise VersionError(f"{' '.join(command)}: {error}") from None
    if done.returncode != 0:
        raise VersionError(f"{' '.join(command)} exited with {done.returncode}")
    return done.stdout.strip()


def find_tool(name: str, variable: str) -> str:
    """The tool that ORFS will run: the path in its variable, else the one on PATH."""
    found = os.environ.get(variable) or shutil.which(name)
    if not found:
        raise VersionError(f"{name} is not on PATH and {variable} is not set")
    return found


def openroad_version(openroad: str) -> str:
    version = tool_output([openroad, "-version"])
    if not version or "\n" in version:
        raise VersionError(f"{openroad} -version printed {version!r}, not one version")
    return version


def yosys_version(yosys: str) -> str:
    match = YOSYS_VERSION.match(tool_output([yosys, "-V"]))
    if not match:
        raise VersionError(f"{yosys} -V printed no Yosys version")
    return match.group(1)


def flow_version(flow_home: Path, openroad: str | None = None, yosys: str | None = None) -> str:
    openroad = openroad or find_tool("openroad", "OPENROAD_EXE")
    yosys = yosys or find_tool("yosys", "YOSYS_EXE")
    scripts = tree_hash(flow_home, FLOW_FOLDERS)
    return f"openroad {openroad_version(openroad)}, yosys {yosys_version(yosys)}, ORFS {scripts}"


def kit_version(pdk_root: Path) -> str:
    kit = pdk_root / KIT
    changelog = kit / "CHANGELOG.md"
    try:
        text = changelog.read_text()
    except OSError as error:
        raise VersionError(f"{changelog}: {error.strerror}") from None
    match = RELEASE.search(text)
    if not match:
        raise VersionError(f"{changelog}: no '## [' heading")
    return f"{KIT} {match.group(1).strip()}, cells {tree_hash(kit, CELL_FOLDERS)}"


def folder_from(value: str | None, variable: str) -> Path:
    if not value:
        raise VersionError(f"{variable} is not set")
    return Path(value)
