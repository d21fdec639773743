"""Second measurements of the characteriser: a kit cell against the kit's tables, energy against C V squared."""

import os
import subprocess
from pathlib import Path

import pytest

from gadrix.characterise.arcs import characterise
from gadrix.characterise.bench import Bench
from gadrix.characterise.cells import load_spec
from gadrix.characterise.corners import corner
from gadrix.liberty import read_liberty

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
TYPICAL = "typ_1p20V_25C"

# kit index points, so that no interpolation stands between the two figures
SLEWS = [0.0186, 0.0966, 0.3294]
LOADS = [0.001, 0.108, 0.3]


def kit_inverter_netlist(tmp_path: Path) -> Path:
    netlist = ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"
    if not netlist.is_file():
        subprocess.run(["signoff", "extract", "signoff/gadrix.toml", "sg13g2_inv_1"], cwd=ROOT, check=True,
                       capture_output=True)
    return netlist


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    work = tmp_path_factory.mktemp("inverter")
    spec = load_spec(ROOT / "tests" / "cases" / "characterise_inverter.toml", "sg13g2_inv_1")
    spec.slews, spec.loads = list(SLEWS), list(LOADS)
    netlist = kit_inverter_netlist(work)
    bench = Bench("sg13g2_inv_1", corner(TYPICAL, ROOT / "signoff" / "gadrix.limits.toml"), netlist, work,
                  spec.inputs, {}, workers=2)
    return characterise(bench, spec)


def kit_table(kind: str) -> list[list[float]]:
    library = read_liberty(KIT_LIBERTY / f"sg13g2_stdcell_{TYPICAL}.lib")
    timing = [timing for timing in library.cell("sg13g2_inv_1").pin("Y").timings()
              if timing.get("related_pin") == "A"][0]
    table = timing.table(kind)
    rows = [table.index_1.index(slew) for slew in SLEWS]
    columns = [table.index_2.index(load) for load in LOADS]
    return [[table.values[row][column] for column in columns] for row in rows]


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_inverter_tables_near_the_kit(inverter, kind):
    # the kit characterised its own netlist and we the extracted one, so they differ by a few percent or ps
    ours = inverter.timings[0].tables[kind].values
    theirs = kit_table(kind)
    for our_row, their_row in zip(ours, theirs):
        for value, reference in zip(our_row, their_row):
            assert value == pytest.approx(reference, rel=0.12, abs=0.003), (kind, our_row, their_row)


def test_inverter_rise_and_fall_not_swapped(inverter):
    # at the heaviest load and sharpest input the kit's rise is 25% slower than its fall
    tables = inverter.timings[0].tables
    rise, fall = tables["cell_rise"].values[0][-1], tables["cell_fall"].values[0][-1]
    kit_rise, kit_fall = kit_table("cell_rise")[0][-1], kit_table("cell_fall")[0][-1]
    assert abs(rise - kit_rise) < abs(rise - kit_fall)
    assert abs(fall - kit_fall) < abs(fall - kit_rise)


def test_inverter_sense(inverter):
    assert inverter.timings[0].sense == "negative_unate"


# energy of a D toggle against the charge that the supply must put on the switched nodes

TOXO = 2.2404e-9          # sg13g2_lv_nmos toxo in the kit's parameter file
EPSILON_OXIDE = 3.9 * 8.854e-12
JUNCTION_AREA = 0.98e-3   # F/m2, cjorbot of the same file, rounded
JUNCTION_EDGE = 0.1e-9    # F/m, a round figure for the sidewall


def node_capacitance(netlist: Path, nets: set[str]) -> float:
    """Wiring, gate and junction capacitance on the given nets, from the extracted netlist."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].startswith("Cw"):
            touched = len({words[1], words[2]} & nets)
            total += touched * float(words[3])
        elif words[0].startswith("X"):
            drain, gate, source = words[1:4]
            params = dict(word.split("=") for word in words if "=" in word)
            width, length = (float(params[key].rstrip("u")) * 1e-6 for key in ("w", "l"))
            if gate in nets:
                total += EPSILON_OXIDE / TOXO * width * length
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if node in nets:
                    total += JUNCTION_AREA * si(params[area]) + JUNCTION_EDGE * si(params[perimeter])
    return total


def si(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_data_toggle_energy_near_cv_squared():
    """One D toggle (rise and fall) with G high swings X1 to X4 and Q once each way.

    The supply charges Q and the rising storage nodes, but the access devices already lift a rising node
    part of the way from D or DN, so the supply's share lies between Q alone and all five nodes.
    """
    built = ROOT / "build" / "lib" / f"gadrix_{TYPICAL}.lib"
    netlist = ROOT / "build" / "extracted" / "gadice_1.spice"
    assert built.is_file() and netlist.is_file(), "run make views first"

    vdd = 1.2
    output = node_capacitance(netlist, {"Q"}) * vdd ** 2
    everything = node_capacitance(netlist, {"Q", "x1", "x2", "x3", "x4"}) * vdd ** 2

    power = [group for group in read_liberty(built).cell("gadice_1").pin("Q").groups
             if group.type == "internal_power" and group.get("related_pin") == "D"][0]
    rise, fall = power.table("rise_power"), power.table("fall_power")
    measured = (rise.values[0][0] + fall.values[0][0]) * 1e-12

    assert output < measured < 1.5 * everything, (output, measured, everything)
    assert measured == pytest.approx(everything, rel=0.5)


def test_committed_verilog_delays_are_the_table_entries_they_quote():
    from gadrix.specify import check_specify

    checked = check_specify(ROOT / "verilog" / "gadice_1.v", ROOT / "lib" / f"gadrix_{TYPICAL}.lib", "gadice_1")
    assert checked >= 8
