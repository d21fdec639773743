"""Second measurements of the characteriser: a kit cell against the kit's tables, energy against C V squared."""

import functools
import os
import subprocess
from pathlib import Path

import pytest

from gadrix.characterise.arcs import SEARCH_SETTINGS, characterise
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


# the kit's three-state buffer against the kit's tables

EBUFN_SLEWS = [0.0186, 0.0966, 0.3294]
# The kit's load index adds Z's own capacitance (its rise_ or fall_capacitance) to the line; these are the
# lines, which index the rising and the falling tables alike.
EBUFN_LOADS = [0.001, 0.0468, 0.1296]


@pytest.fixture(scope="module")
def ebufn(tmp_path_factory):
    work = tmp_path_factory.mktemp("ebufn")
    netlist = ROOT / "build" / "extracted" / "sg13g2_ebufn_2.spice"
    if not netlist.is_file():
        subprocess.run(["signoff", "extract", "signoff/gadrix.toml", "sg13g2_ebufn_2"], cwd=ROOT, check=True,
                       capture_output=True)
    spec = load_spec(ROOT / "tests" / "cases" / "characterise_ebufn.toml", "sg13g2_ebufn_2")
    spec.slews, spec.loads = list(EBUFN_SLEWS), list(EBUFN_LOADS)
    bench = Bench("sg13g2_ebufn_2", corner(TYPICAL, ROOT / "signoff" / "gadrix.limits.toml"), netlist, work,
                  spec.inputs, {}, workers=2)
    return characterise(bench, spec)


@functools.cache
def kit_ebufn():
    return read_liberty(KIT_LIBERTY / f"sg13g2_stdcell_{TYPICAL}.lib").cell("sg13g2_ebufn_2").pin("Z")


def kit_ebufn_table(related: str, timing_type: str, kind: str) -> list[list[float]]:
    pin = kit_ebufn()
    timing = [timing for timing in pin.timings() if timing.get("related_pin") == related
              and timing.get("timing_type", "combinational") == timing_type][0]
    own = float(pin.get("rise_capacitance" if "rise" in kind else "fall_capacitance"))
    table = timing.table(kind)
    rows = [table.index_1.index(slew) for slew in EBUFN_SLEWS]
    columns = [[round(index - own, 6) for index in table.index_2].index(load) for load in EBUFN_LOADS]
    return [[table.values[row][column] for column in columns] for row in rows]


def our_ebufn_table(results, related: str, timing_type: str, kind: str) -> list[list[float]]:
    timing = [timing for timing in results.timings if timing.related == related and timing.timing_type == timing_type]
    return timing[0].tables[kind].values


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_kit_buffer_data_arc_near_the_kit(ebufn, kind):
    ours, theirs = our_ebufn_table(ebufn, "A", "combinational", kind), kit_ebufn_table("A", "combinational", kind)
    for our_row, their_row in zip(ours, theirs):
        for value, reference in zip(our_row, their_row):
            assert value == pytest.approx(reference, rel=0.12, abs=0.003), (kind, our_row, their_row)


# Our enable and disable delays come out up to 19% below the kit's on the lightest lines (A to Z up to 12%),
# so they are held to 20% or 6 ps, which still catches a factor of 2. The kit's enable fall table is left out,
# because signoff's arcs check, run on the kit's own Liberty of the cell, finds it 46% to 73% above ngspice.
@pytest.mark.parametrize("timing_type, kind", [
    ("three_state_enable", "cell_rise"), ("three_state_enable", "rise_transition"),
    ("three_state_disable", "cell_rise"), ("three_state_disable", "cell_fall"),
])
def test_kit_buffer_three_state_arcs_near_the_kit(ebufn, timing_type, kind):
    ours, theirs = our_ebufn_table(ebufn, "TE_B", timing_type, kind), kit_ebufn_table("TE_B", timing_type, kind)
    for our_row, their_row in zip(ours, theirs):
        for value, reference in zip(our_row, their_row):
            assert value == pytest.approx(reference, rel=0.20, abs=0.006), (timing_type, kind, our_row, their_row)


def test_kit_buffer_disable_edges_not_swapped(ebufn):
    # at the slowest enable the kit's 0 to Z disable is 3.4 times its 1 to Z one
    rise = our_ebufn_table(ebufn, "TE_B", "three_state_disable", "cell_rise")[-1][0]
    fall = our_ebufn_table(ebufn, "TE_B", "three_state_disable", "cell_fall")[-1][0]
    kit_rise = kit_ebufn_table("TE_B", "three_state_disable", "cell_rise")[-1][0]
    kit_fall = kit_ebufn_table("TE_B", "three_state_disable", "cell_fall")[-1][0]
    assert abs(rise - kit_rise) < abs(rise - kit_fall)
    assert abs(fall - kit_fall) < abs(fall - kit_rise)


def test_kit_buffer_senses_and_off_capacitance(ebufn):
    senses = {(timing.related, timing.timing_type): timing.sense for timing in ebufn.timings}
    assert senses == {("A", "combinational"): "positive_unate", ("TE_B", "three_state_enable"): "negative_unate",
                      ("TE_B", "three_state_disable"): "positive_unate"}
    assert ebufn.capacitances["Z"].value == pytest.approx(float(kit_ebufn().get("capacitance")), rel=0.10)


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


# D and DN one at a time, against the constraints taken with both moving

CORNERS = [TYPICAL, "slow_1p08V_125C"]
NS = 1e-9
RAMP = 0.1 / 0.6 * NS
CLOSE = 3 * NS


def joint_constraint(corner_name: str, kind: str, rising: bool) -> float:
    """Middle entry, data and enable slew 0.1 ns, of D's setup or hold against G falling, in ns."""
    library = read_liberty(ROOT / "lib" / f"gadrix_{corner_name}.lib")
    timing = [timing for timing in library.cell("gadice_1").pin("D").timings()
              if timing.get("timing_type") == f"{kind}_falling"][0]
    return timing.table("rise_constraint" if rising else "fall_constraint").values[1][1]


def stored_levels(corner_name: str, work: Path, cases: list[tuple[str, bool, str, float]],
                  settings: dict | None = None) -> list[int]:
    """Q after each case: D rising or falling, D, DN or both at the given time from G falling, a pin that
    does not move there 1 ns away. The runs take the searches' settings unless others are given."""
    from gadrix.characterise.bench import Stimulus, ramp
    from gadrix.characterise.ngspice import Point
    from gadrix.characterise.waves import level_at

    where = corner(corner_name, ROOT / "signoff" / "gadrix.limits.toml")
    bench = Bench("gadice_1", where, ROOT / "build" / "extracted" / "gadice_1.spice", work, ["D", "DN", "G"], {},
                  workers=2)
    levels = []
    for number, (kind, rising, moving, value) in enumerate(cases):
        new = 1 if rising else 0
        stimulus = Stimulus({"D": 1 - new, "DN": new, "G": 1})
        stimulus.add("G", 0, "t_close")
        stimulus.add("D", new, "t_d")
        stimulus.add("DN", 1 - new, "t_dn")
        moved = CLOSE + (-value if kind == "setup" else value) * NS
        other = CLOSE - NS if kind == "setup" else CLOSE + NS
        times = {"t_close": CLOSE, "t_d": moved if moving in ("D", "both") else other,
                 "t_dn": moved if moving in ("DN", "both") else other}
        params = {ramp("D"): RAMP, ramp("DN"): RAMP, ramp("G"): RAMP, "cl": 5e-15, **times}
        circuit = bench.circuit(stimulus, {"Q": "cl"}, params)
        job = (f"case_{number}", circuit, [Point(params, 5 * NS)], ["v(q)"])
        waves = bench.simulate_many([job], **(SEARCH_SETTINGS if settings is None else settings))[0][0]
        level = level_at(waves.time, waves["v(q)"], 5 * NS) / where.vdd
        assert level < 0.1 or level > 0.9, (kind, rising, moving, level)
        levels.append(round(level))
    return levels


@pytest.mark.parametrize("corner_name", CORNERS)
def test_each_pin_alone_meets_the_joint_constraints(corner_name, tmp_path):
    """STA times D and DN on their own, with the constraints measured with both moving together.

    Each pin moved alone at those figures, the other settled, must still store what the pair would.
    """
    cases = [(kind, rising, moving, joint_constraint(corner_name, kind, rising))
             for kind in ("setup", "hold") for rising in (True, False) for moving in ("D", "DN")]
    stored = stored_levels(corner_name, tmp_path, cases)
    expected = [int(rising) if kind == "setup" else int(not rising) for kind, rising, _, _ in cases]
    assert stored == expected, list(zip(cases, stored))


@pytest.mark.parametrize("corner_name", CORNERS)
def test_the_pin_pulled_low_fails_past_the_joint_constraints(corner_name, tmp_path):
    """The same bench tells a late write apart: the pin that is pulled low does the write, so it fails alone
    30% short of the setup, and DN falling alone 100 ps earlier than the hold of D rising allows writes the new
    value."""
    cases = [("setup", True, "DN", 0.7 * joint_constraint(corner_name, "setup", True)),
             ("setup", False, "D", 0.7 * joint_constraint(corner_name, "setup", False)),
             ("hold", True, "DN", joint_constraint(corner_name, "hold", True) - 0.1)]
    stored = stored_levels(corner_name, tmp_path, cases)
    assert stored == [0, 1, 1], list(zip(cases, stored))


@pytest.mark.parametrize("corner_name", CORNERS)
def test_joint_setup_holds_with_the_default_tolerance(corner_name, tmp_path):
    # a 40 ps step in the searches once left these setups short (doc/design_review.rst, G8)
    cases = [("setup", rising, "both", joint_constraint(corner_name, "setup", rising)) for rising in (True, False)]
    assert stored_levels(corner_name, tmp_path, cases, settings={}) == [1, 0]
