"""OpenSTA read access of the routed block (block/garf16x8/access.tcl)."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "garf16x8" / "access.tcl"
RESULTS = ROOT / "build" / "block" / "garf16x8" / "results" / "ihp-sg13g2" / "garf16x8" / "base"
KIT_LIBERTY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib" / \
    "sg13g2_stdcell_typ_1p20V_25C.lib"
LIBERTY = f"{KIT_LIBERTY} {ROOT / 'lib' / 'gadrix_typ_1p20V_25C.lib'}"
LINE = re.compile(r"^access RA\[([0-3])\] column(\d)_rd/D (rise|fall) (\d+\.\d{4})$")
WORD = re.compile(r"^word (\d+) (\d+\.\d{4})$")


# sta writes the script's errors to standard output
def run(tmp_path, **settings):
    environment = {key: value for key, value in os.environ.items() if key not in ("RESULTS", "LIBERTY", "REPORT")}
    environment |= settings
    return subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=tmp_path, env=environment,
                           capture_output=True, text=True, timeout=300)


def test_routed_block(tmp_path):
    report = tmp_path / "access.txt"
    result = run(tmp_path, RESULTS=str(RESULTS), LIBERTY=LIBERTY, REPORT=str(report))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = report.read_text().splitlines()
    assert lines[0].startswith("#")
    found = [LINE.match(line) for line in lines[1:9]]
    assert all(found), lines
    assert sorted((match[1], match[3]) for match in found) == [(bit, edge) for bit in "0123"
                                                                for edge in ("fall", "rise")]
    assert all(0.2 < float(match[4]) < 3.0 for match in found)
    words = [WORD.match(line) for line in lines[9:]]
    assert all(words), lines
    assert [int(match[1]) for match in words] == list(range(16))
    assert all(0.5 < float(match[2]) < 3.0 for match in words)


def test_unset_results_fail(tmp_path):
    result = run(tmp_path, LIBERTY=LIBERTY, REPORT=str(tmp_path / "access.txt"))
    assert result.returncode == 1
    assert "access.tcl: RESULTS is not set" in result.stdout + result.stderr


def test_missing_results_fail(tmp_path):
    result = run(tmp_path, RESULTS=str(tmp_path / "absent"), LIBERTY=LIBERTY, REPORT=str(tmp_path / "access.txt"))
    assert result.returncode == 1
    assert "access.tcl: cannot read" in result.stdout + result.stderr


def test_netlist_without_rd_registers_fails(tmp_path):
    results = tmp_path / "results"
    shutil.copytree(RESULTS, results, ignore=shutil.ignore_patterns("*.odb", "*.gds", "*.def"))
    netlist = results / "6_final.v"
    netlist.write_text(netlist.read_text().replace("column7_rd", "column7_kept"))
    result = run(tmp_path, RESULTS=str(results), LIBERTY=LIBERTY, REPORT=str(tmp_path / "access.txt"))
    assert result.returncode == 1
    assert "access.tcl: expected 8 RD registers, found 7" in result.stdout + result.stderr


@pytest.mark.parametrize("damage", ["empty", "truncated"])
def test_garbled_netlist_fails(tmp_path, damage):
    results = tmp_path / "results"
    shutil.copytree(RESULTS, results, ignore=shutil.ignore_patterns("*.odb", "*.gds", "*.def"))
    netlist = results / "6_final.v"
    text = netlist.read_text()
    netlist.write_text("" if damage == "empty" else text[:len(text) // 2])
    result = run(tmp_path, RESULTS=str(results), LIBERTY=LIBERTY, REPORT=str(tmp_path / "access.txt"))
    assert result.returncode == 1
