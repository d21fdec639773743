"""Like-diffusion spacing through the kit's LVS, on a drawn cell with known gaps."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from drawing import ACTIV, CONT, GATPOLY, METAL1, PSD, Sketch
from gadrix.pairspacing import check_simulated, figures, main, pair_spacing
from gadrix.spacing import SpacingError
from gadrix.template import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "tpair.spice"
RENAMED = CASES / "tpair_renamed.spice"
MAGIC = CASES / "tpair_magic.spice"
WIDER = CASES / "tpair_wider.spice"
# .lvsdb files are ignored by git, so the case keeps another suffix
GARBLED = CASES / "pairspacing_garbled_lvsdb.txt"
NWELL = LAYERS["NWell"]
GRID = 0.005

# drawn edge-to-edge gaps between the drains of each pair, by diffusion type
GAPS = {("A", "B"): {"n": 2.345, "p": 3.1}, ("C", "D"): {"n": 3.5, "p": 2.21}}
WIDTHS = {"A": 1.0, "B": 0.9, "C": 0.8, "D": 0.7}
PAIR_STARTS = {("A", "B"): 0.0, ("C", "D"): 8.0}

LENGTH = 0.13
PIECE = 0.4
ACTIV_LENGTH = 2 * PIECE + LENGTH
ROWS = {"n": 0.0, "p": 2.5}
BAR = (1.45, 1.75)
JOG = (1.9, 2.1)
LEFT, RIGHT = -1.0, 13.6
VSS_RAIL = (-1.05, -0.65)
VDD_RAIL = (4.25, 4.65)
HALF_PAD = 0.13


# Drawing

def contact(sketch, x, y):
    sketch.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    sketch.box(METAL1, x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD)


def mos(sketch, kind, x, width, drain_right):
    """A device with both pieces contacted and its source strapped to its rail; gives the drain contact."""
    bottom = ROWS[kind]
    top = bottom + width
    sketch.box(ACTIV, x, bottom, x + ACTIV_LENGTH, top)
    if kind == "n":
        sketch.box(GATPOLY, x + PIECE, bottom - 0.18, x + PIECE + LENGTH, BAR[1])
    else:
        sketch.box(GATPOLY, x + PIECE, BAR[0], x + PIECE + LENGTH, top + 0.18)

    y = bottom + width / 2
    left, right = x + PIECE / 2, x + ACTIV_LENGTH - PIECE / 2
    contact(sketch, left, y)
    contact(sketch, right, y)
    source, drain = (left, right) if drain_right else (right, left)

    if kind == "n":
        sketch.box(METAL1, source - HALF_PAD, VSS_RAIL[1], source + HALF_PAD, y)
    else:
        sketch.box(METAL1, source - HALF_PAD, y, source + HALF_PAD, VDD_RAIL[0])
    return drain, y


def drain_net(sketch, net, n_drain, p_drain):
    (n_x, n_y), (p_x, p_y) = n_drain, p_drain
    sketch.box(METAL1, n_x - HALF_PAD, n_y, n_x + HALF_PAD, JOG[1])
    sketch.box(METAL1, min(n_x, p_x) - HALF_PAD, JOG[0], max(n_x, p_x) + HALF_PAD, JOG[1])
    sketch.box(METAL1, p_x - HALF_PAD, JOG[0], p_x + HALF_PAD, p_y)
    sketch.label(net, n_x, n_y)


def taps(sketch):
    sketch.box(ACTIV, LEFT, -1.0, RIGHT, -0.7)
    sketch.box(PSD, LEFT - 0.1, -1.1, RIGHT + 0.1, -0.6)
    sketch.box(METAL1, LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    sketch.box(ACTIV, LEFT, 4.3, RIGHT, 4.6)
    sketch.box(METAL1, LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    for step in range(int(RIGHT - LEFT)):
        x = LEFT + 0.5 + step
        sketch.box(CONT, x - 0.08, -0.93, x + 0.08, -0.77)
        sketch.box(CONT, x - 0.08, 4.37, x + 0.08, 4.53)
    sketch.label("VSS", LEFT + 0.5, -0.85)
    sketch.label("VDD", LEFT + 0.5, 4.45)

    sketch.box(NWELL, LEFT - 0.3, 2.0, RIGHT + 0.3, 4.9)
    sketch.box(PSD, LEFT, 2.3, RIGHT, 3.7)


def gate(sketch):
    sketch.box(GATPOLY, LEFT - 0.2, BAR[0], RIGHT, BAR[1])
    contact(sketch, LEFT + 0.2, sum(BAR) / 2)
    sketch.label("G", LEFT + 0.2, sum(BAR) / 2)


def tpair(path):
    sketch = Sketch("tpair")
    taps(sketch)
    gate(sketch)
    for (first, second), gaps in GAPS.items():
        start = PAIR_STARTS[first, second]
        drains = {first: {}, second: {}}
        for kind, gap in gaps.items():
            drains[first][kind] = mos(sketch, kind, start, WIDTHS[first], drain_right=True)
            drains[second][kind] = mos(sketch, kind, start + ACTIV_LENGTH + gap, WIDTHS[second], drain_right=False)
        for net, ends in drains.items():
            drain_net(sketch, net, ends["n"], ends["p"])
    return sketch.save(path)


# Runs

def bench(arguments, run):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run(
        [sys.executable, "-m", "gadrix.pairspacing", *map(str, arguments), "--simulated", str(MAGIC), "--run", str(run)],
        capture_output=True, text=True, env=environment, timeout=300,
    )


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line: {line!r}"
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tpair")
    gds = tpair(folder / "tpair.gds")
    result = bench([gds, SCHEMATIC, "--cell", "tpair", "--pair", "A", "B", "--pair", "C", "D"], folder / "run")
    assert result.returncode == 0, result.stderr
    return gds, folder / "run" / "lvs" / "tpair.lvsdb", printed(result.stdout)


# Tests

def test_bench_gives_drawn_gaps(drawn):
    _, _, values = drawn
    expected = {f"{first}_{second}_{kind}_um".lower(): gap
                for (first, second), gaps in GAPS.items() for kind, gap in gaps.items()}
    assert set(values) == set(expected) | {"pair_um"}
    for name, gap in expected.items():
        assert values[name] == pytest.approx(gap, abs=GRID), name
    assert values["pair_um"] == pytest.approx(2.21, abs=GRID)


@pytest.mark.parametrize(
    "pairs",
    [[("A", "B"), ("C", "D")], [("D", "C"), ("B", "A")]],
    ids=["least last", "least first"],
)
def test_least_over_pairs_and_types(drawn, pairs):
    _, database, _ = drawn
    rows = pair_spacing(database, "tpair", pairs)
    assert len(rows) == 4
    assert figures(rows)["pair_um"] == pytest.approx(2.21, abs=GRID)


@pytest.mark.parametrize(
    "rows, least",
    [
        ([("X1", "X3", "n", 2.68), ("X1", "X3", "p", 2.72), ("X2", "X4", "n", 2.9), ("X2", "X4", "p", 2.5)], 2.5),
        ([("X2", "X4", "p", 2.5), ("X2", "X4", "n", 2.9), ("X1", "X3", "p", 2.72), ("X1", "X3", "n", 2.68)], 2.5),
        ([("X1", "X3", "n", 2.3), ("X1", "X3", "p", 2.72), ("X2", "X4", "n", 2.9), ("X2", "X4", "p", 2.5)], 2.3),
        ([("X2", "X4", "p", 2.5), ("X2", "X4", "n", 2.9), ("X1", "X3", "p", 2.72), ("X1", "X3", "n", 2.3)], 2.3),
    ],
    ids=["p last", "p first", "n first", "n last"],
)
def test_least_figure_in_either_order(rows, least):
    named = figures(rows)
    assert list(named)[:-1] == [f"{a}_{b}_{kind}_um".lower() for a, b, kind, _ in rows]
    assert named["pair_um"] == least


@pytest.mark.parametrize(
    "pair, cell, message",
    [
        (("A", "Z"), "tpair", "schematic of tpair has no net Z"),
        (("A", "a"), "tpair", "names one net twice"),
        (("A", "B"), "tnone", "compares no layout circuit tnone"),
    ],
    ids=["unknown net", "one net twice", "unknown cell"],
)
def test_unmapped_net_fails(drawn, pair, cell, message):
    _, database, _ = drawn
    with pytest.raises(SpacingError, match=message):
        pair_spacing(database, cell, [pair])


def test_renamed_schematic_fails(drawn, tmp_path):
    gds, _, _ = drawn
    result = bench([gds, RENAMED, "--cell", "tpair", "--pair", "P1", "P2"], tmp_path)
    assert result.returncode == 1
    assert "LVS of tpair against" in result.stderr and "does not match" in result.stderr
    assert "strict port check failed" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("simulated", [SCHEMATIC, MAGIC], ids=["schematic", "magic"])
def test_simulated_netlist_matches(drawn, simulated):
    _, database, _ = drawn
    check_simulated(database, "tpair", simulated)


@pytest.mark.parametrize(
    "simulated, cell, message",
    [
        (WIDER, "tpair", "layout of tpair measured is not the circuit in"),
        (SCHEMATIC, "tnone", "no subcircuit tnone"),
        (CASES / "none.spice", "tpair", "no such simulated netlist"),
    ],
    ids=["wider device", "other cell", "missing"],
)
def test_simulated_netlist_differs(drawn, simulated, cell, message):
    _, database, _ = drawn
    with pytest.raises(SpacingError, match=message):
        check_simulated(database, cell, simulated)


def test_outside_signoff_needs_options(drawn, tmp_path, monkeypatch, capsys):
    gds, _, _ = drawn
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    pairs = ["--cell", "tpair", "--pair", "A", "B"]
    assert main([str(gds), str(SCHEMATIC), *pairs, "--run", str(tmp_path)]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
    assert main([str(gds), str(SCHEMATIC), *pairs, "--simulated", str(MAGIC)]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_inputs_fail(drawn, tmp_path, capsys):
    gds, _, _ = drawn
    pairs = ["--cell", "tpair", "--pair", "A", "B", "--simulated", str(MAGIC), "--run", str(tmp_path)]
    assert main([str(tmp_path / "none.gds"), str(SCHEMATIC), *pairs]) == 1
    assert "no such GDS file" in capsys.readouterr().err
    assert main([str(gds), str(tmp_path / "none.spice"), *pairs]) == 1
    assert "no such netlist file" in capsys.readouterr().err
    assert not (tmp_path / "lvs").exists()


def test_missing_kit_fails(drawn, tmp_path, monkeypatch, capsys):
    gds, _, _ = drawn
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    pairs = ["--cell", "tpair", "--pair", "A", "B", "--simulated", str(MAGIC), "--run", str(tmp_path)]
    assert main([str(gds), str(SCHEMATIC), *pairs]) == 1
    assert "no kit LVS at" in capsys.readouterr().err


def test_garbled_database_fails():
    with pytest.raises(SpacingError, match="cannot read LVS database"):
        pair_spacing(GARBLED, "tpair", [("A", "B")])


def test_missing_database_fails(tmp_path):
    with pytest.raises(SpacingError, match="no such LVS database"):
        pair_spacing(tmp_path / "tpair.lvsdb", "tpair", [("A", "B")])
