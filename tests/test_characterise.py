"""Characteriser pieces: search, measurement, specs, corners, ngspice runs and Liberty output."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from gadrix.characterise.__main__ import main
from gadrix.characterise.arcs import ArcError, Capacitance, Power, Results, Table, Timing, complement_arcs
from gadrix.characterise.arcs import merge_tables
from gadrix.characterise.cells import CellError, CellSpec, evaluate, load_spec, side_states
from gadrix.characterise.corners import CornerError, corner, load_corners
from gadrix.characterise.library import CellView, LibraryError, number, write_library
from gadrix.characterise.ngspice import NgspiceError, Point, read_point, run_batch
from gadrix.characterise.search import SearchError, bisect
from gadrix.characterise.waves import MeasureError, crossing, delay, integral, slew

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "gadrix.limits.toml"
INVERTER = CASES / "characterise_inverter.toml"
GARBLED_POINT = CASES / "characterise_garbled_point.txt"
PS = 1e-12


def threshold_judge(thresholds):
    def judge(indices, values):
        return [value >= thresholds[index] for index, value in zip(indices, values)]

    return judge


def write_spec(folder, text):
    path = folder / "characterise.toml"
    path.write_text(text)
    return path


def nand2():
    return CellSpec("nand2", "combinational", ["A", "B"], ["Y"], functions={"Y": "!(A&B)"})


# search

def test_bisect_lands_one_step_above_the_failing_bound():
    judge = threshold_judge([0.3137])
    steps = 11

    outcome, = bisect(judge, [(0.0, 1.0)], steps)

    assert outcome.found and outcome.reason == ""
    assert judge([0], [outcome.value]) == [True]
    assert judge([0], [outcome.failing]) == [False]
    assert outcome.passing - outcome.failing == 1.0 / 2 ** steps
    assert outcome.failing < 0.3137 <= outcome.passing


def test_bisect_in_lockstep_matches_either_order():
    thresholds = [0.3137, -0.42, 1.9]
    bounds = [(0.0, 1.0), (-1.0, 1.0), (0.25, 2.25)]

    forward = bisect(threshold_judge(thresholds), bounds, 9)
    backward = bisect(threshold_judge(thresholds[::-1]), bounds[::-1], 9)
    alone = [bisect(threshold_judge([limit]), [pair], 9)[0] for limit, pair in zip(thresholds, bounds)]

    assert forward == backward[::-1] == alone
    for outcome, limit, (low, high) in zip(forward, thresholds, bounds):
        assert outcome.failing < limit <= outcome.value
        assert outcome.passing - outcome.failing == (high - low) / 2 ** 9


def test_bisect_reports_searches_without_an_answer():
    healthy, failing, narrow = bisect(threshold_judge([0.5, 2.0, -1.0]), [(0.0, 1.0)] * 3, 6)

    assert healthy.found
    assert failing.value is None and not failing.found
    assert "fails even at 1" in failing.reason
    assert narrow.value is None and not narrow.found
    assert "range is too narrow" in narrow.reason


def test_bisect_rejects_bad_judge_and_steps():
    with pytest.raises(SearchError, match="returned 1 verdicts for 2 trials"):
        bisect(lambda indices, values: [True], [(0.0, 1.0)], 4)
    with pytest.raises(SearchError, match="at least one step"):
        bisect(threshold_judge([0.5]), [(0.0, 1.0)], 0)


# tables and capacitances

def test_merge_keeps_the_slower_side_state():
    grid = ([0.01, 0.1], [0.001, 0.01])
    first = {"cell_rise": Table(*grid, [[0.05, 0.30], [0.12, 0.40]])}
    second = {"cell_rise": Table(*grid, [[0.07, 0.20], [0.11, 0.45]])}
    slowest = [[0.07, 0.30], [0.12, 0.45]]

    assert merge_tables({}, first) == first
    assert merge_tables(first, second)["cell_rise"].values == slowest
    assert merge_tables(second, first)["cell_rise"].values == slowest
    assert first["cell_rise"].worst(second["cell_rise"]).values == slowest


def test_merge_rejects_different_grids():
    table = Table([0.01, 0.1], [0.001, 0.01], [[0.1, 0.2], [0.3, 0.4]])
    other = Table([0.01, 0.2], [0.001, 0.01], [[0.1, 0.2], [0.3, 0.4]])

    with pytest.raises(ArcError, match="different grids"):
        table.worst(other)
    with pytest.raises(ArcError, match="different grids"):
        merge_tables({"cell_fall": table}, {"cell_fall": other})
    with pytest.raises(ArcError, match="different tables"):
        merge_tables({"cell_fall": table}, {"cell_rise": table})


def test_capacitance_takes_the_larger_edge():
    assert Capacitance(0.0021, 0.0017).value == 0.0021
    assert Capacitance(0.0017, 0.0021).value == 0.0021


# waveforms

def test_crossing_on_a_straight_ramp():
    time = np.linspace(0.0, 200 * PS, 21)
    rising = np.clip((time - 50 * PS) / (100 * PS), 0.0, 1.0) * 1.2

    assert crossing(time, rising, 0.6, True) == pytest.approx(100 * PS, abs=1e-15)
    assert crossing(time, rising, 0.3, True) == pytest.approx(75 * PS, abs=1e-15)
    assert crossing(time, 1.2 - rising, 0.3, False) == pytest.approx(125 * PS, abs=1e-15)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(time, rising, 0.6, False)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, rising, 0.6, True, after=160 * PS)


def test_slew_and_delay_of_ramps():
    time = np.linspace(0.0, 300 * PS, 61)
    source = np.clip(time / (100 * PS), 0.0, 1.0) * 1.2
    target = 1.2 - np.clip((time - 30 * PS) / (100 * PS), 0.0, 1.0) * 1.2

    assert slew(time, source, 1.2, True, 0.0) == pytest.approx(60 * PS, abs=1e-15)
    assert slew(time, target, 1.2, False, 0.0) == pytest.approx(60 * PS, abs=1e-15)
    assert delay(time, source, target, 1.2, True, False, 0.0) == pytest.approx(30 * PS, abs=1e-15)


def test_integral_over_a_window():
    time = np.linspace(0.0, 1e-9, 11)
    current = np.full_like(time, 2e-3)

    assert integral(time, current, 0.23e-9, 0.71e-9) == pytest.approx(0.96e-12, rel=1e-12)
    with pytest.raises(MeasureError, match="outside the run"):
        integral(time, current, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        integral(time, current, -0.1e-9, 0.5e-9)


# cell specs

def test_inverter_spec():
    spec = load_spec(INVERTER, "inv_1")

    assert (spec.name, spec.kind, spec.inputs, spec.outputs) == ("inv_1", "combinational", ["A"], ["Y"])
    assert spec.functions == {"Y": "!A"}
    assert side_states(spec, "Y", "A") == [({}, False)]


def test_nand2_side_state():
    assert side_states(nand2(), "Y", "A") == [({"B": 1}, False)]
    assert side_states(nand2(), "Y", "B") == [({"A": 1}, False)]


def test_evaluate_operators():
    cases = {
        "!A": [1, 1, 0, 0],
        "A&B": [0, 0, 0, 1],
        "A*B": [0, 0, 0, 1],
        "A|B": [0, 1, 1, 1],
        "A+B": [0, 1, 1, 1],
        "A^B": [0, 1, 1, 0],
        "!(A&B)": [1, 1, 1, 0],
        "!A|B&0": [1, 1, 0, 0],
        "(A|B)&!(A&B)": [0, 1, 1, 0],
    }
    for expression, expected in cases.items():
        found = [evaluate(expression, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)]
        assert found == expected, expression


def test_evaluate_exclusive_or_chains():
    assert evaluate("A^B^C", {"A": 1, "B": 0, "C": 1}) == 0
    assert evaluate("A^!B", {"A": 1, "B": 1}) == 1


def test_evaluate_adjacent_names():
    with pytest.raises(CellError):
        evaluate("A B", {"A": 1, "B": 1})


def test_evaluate_garbled():
    for expression in ("(A", "A &", "A $ B"):
        with pytest.raises(CellError, match="cannot read function"):
            evaluate(expression, {"A": 1, "B": 0})


def test_bad_specs(tmp_path):
    inverter = 'kind = "combinational"\ninputs = ["A"]\noutputs = ["Y"]\n'
    cases = {
        inverter + 'functions = { Y = "A $ B" }\n': "cannot read function",
        inverter + 'functions = { Y = "!(A&C)" }\n': "names C, which is not an input",
        inverter.replace("combinational", "sram") + 'functions = { Y = "!A" }\n': "kind must be one of",
        inverter + 'functions = { Y = "!A" }\nslews = [0.1, 0.05, 0.2]\n': "slews must rise strictly",
        inverter + "functions = { Y = \n": "characterise.toml",
        inverter: "output Y has no function",
    }
    for text, message in cases.items():
        with pytest.raises(CellError, match=message):
            load_spec(write_spec(tmp_path, text), "inv_1")
    with pytest.raises(CellError, match="absent.toml: no such file"):
        load_spec(tmp_path / "absent.toml")


def test_unparsable_function_rejected_by_load_spec(tmp_path):
    text = 'kind = "combinational"\ninputs = ["A", "B"]\noutputs = ["Y"]\nfunctions = { Y = "!(A&B" }\n'
    with pytest.raises(CellError):
        load_spec(write_spec(tmp_path, text), "nand2")


# corners

def test_project_corners():
    corners = load_corners(LIMITS)
    typical, slow = corners["typ_1p20V_25C"], corners["slow_1p08V_125C"]

    assert (typical.process, typical.vdd, typical.temp, typical.mos_section) == ("tt", 1.2, 25.0, "mos_tt")
    assert (slow.process, slow.vdd, slow.temp, slow.mos_section) == ("ss", 1.08, 125.0, "mos_ss")
    assert corner("slow_1p08V_125C", LIMITS) == slow


def test_bad_corners(tmp_path):
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text('[[corner]\nname = "typ"\n')

    with pytest.raises(CornerError, match="no such limits file"):
        load_corners(tmp_path / "absent.limits.toml")
    with pytest.raises(CornerError, match="garbled.limits.toml"):
        load_corners(garbled)
    with pytest.raises(CornerError, match="no corner named nokit_corner"):
        corner("nokit_corner", LIMITS)


# ngspice

def test_read_point(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time  v(y) \n0 1.2\n5e-10 0.6\n1e-09 0\n")
    short = tmp_path / "short.txt"
    short.write_text("time v(y)\n0 1.2\n2e-10 0.9\n4e-10 0.6\n")

    waves = read_point(good, ["v(y)"], 1e-9)
    assert waves.time.tolist() == [0.0, 5e-10, 1e-9]
    assert waves["V(Y)"].tolist() == [1.2, 0.6, 0.0]
    with pytest.raises(NgspiceError, match="unreadable number"):
        read_point(GARBLED_POINT, ["v(y)"], 1e-9)
    with pytest.raises(NgspiceError, match="are not"):
        read_point(good, ["v(a)"], 1e-9)
    with pytest.raises(NgspiceError, match="stops at 4e-10 s, not 1e-09 s"):
        read_point(short, ["v(y)"], 1e-9)
    with pytest.raises(NgspiceError, match="absent.txt: ngspice wrote no data"):
        read_point(tmp_path / "absent.txt", ["v(y)"], 1e-9)
    with pytest.raises(NgspiceError, match="no vector v\\(a\\)"):
        waves["v(a)"]


@pytest.fixture
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    return load_corners(LIMITS)["typ_1p20V_25C"]


def test_run_batch_missing_netlist(tmp_path, kit):
    missing = tmp_path / "absent_inv_1.spice"
    with pytest.raises(NgspiceError, match="absent_inv_1.spice: no such netlist"):
        run_batch(tmp_path / "run", kit, [missing], [], [Point({}, 1e-9)], ["v(y)"], 1e-11)


def test_run_batch_unknown_model(tmp_path, kit):
    circuit = ["Vin a 0 'vdd'", "Vsupply vdd_cell 0 'vdd'", "Rload vdd_cell y 10k",
               "M1 y a 0 0 nokit_nmos w=1u l=0.13u"]

    with pytest.raises(NgspiceError, match="ngspice failed: .*could not find a valid modelname"):
        run_batch(tmp_path / "run", kit, [], circuit, [Point({}, 1e-9)], ["v(y)"], 1e-11)
    assert (tmp_path / "run" / "ngspice.out").is_file()
    assert not (tmp_path / "run" / "point0.txt").exists()


# command line

def test_main_without_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "lib" / "gadrix_typ_1p20V_25C.lib"
    netlists = tmp_path / "extracted"
    netlists.mkdir()

    code = main(["gadice_1", "--corner", "typ_1p20V_25C", "--library", "gadrix_typ_1p20V_25C", "-o", str(output),
                 "--netlists", str(netlists), "--lef", "lef", "--work", str(tmp_path / "work")])

    assert code == 1
    assert "gadice_1.spice: no such netlist" in capsys.readouterr().err
    assert not output.exists()
    assert not output.parent.exists()


def test_main_unknown_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "gadrix_nokit.lib"

    code = main(["gadice_1", "--corner", "nokit_corner", "--library", "gadrix_nokit", "-o", str(output),
                 "--netlists", str(tmp_path), "--work", str(tmp_path / "work")])

    assert code == 1
    assert "no corner named nokit_corner" in capsys.readouterr().err
    assert not output.exists()


# complement pins

def latch_spec():
    return CellSpec("dice", "latch", ["D", "DN", "G"], ["Q"], complements={"DN": "D"}, enable="G", data="D",
                    output="Q")


def grid_table(value):
    return Table([0.01, 0.1], [0.001, 0.01], [[value, value + 1], [value + 2, value + 3]])


def test_complement_takes_the_source_arcs_with_edges_swapped():
    results = Results(
        timings=[
            Timing("Q", "D", "combinational", "positive_unate",
                   tables={"cell_rise": grid_table(10), "cell_fall": grid_table(20)}),
            Timing("Q", "G", "rising_edge", "non_unate", tables={"cell_rise": grid_table(30)}),
            Timing("D", "G", "setup_falling", tables={"rise_constraint": grid_table(1), "fall_constraint": grid_table(5)}),
            Timing("D", "G", "hold_falling", tables={"rise_constraint": grid_table(-1), "fall_constraint": grid_table(-5)}),
        ],
        powers=[Power("Q", "D", rise=1.0, fall=2.0)])
    complement_arcs(latch_spec(), results)

    added = {(timing.pin, timing.related, timing.timing_type): timing for timing in results.timings[4:]}
    assert sorted(added) == [("DN", "G", "hold_falling"), ("DN", "G", "setup_falling"), ("Q", "DN", "combinational")]
    arc = added[("Q", "DN", "combinational")]
    assert arc.sense == "negative_unate"
    assert arc.tables["cell_rise"].values[0][0] == 10 and arc.tables["cell_fall"].values[0][0] == 20
    setup = added[("DN", "G", "setup_falling")]
    assert setup.tables["rise_constraint"].values[0][0] == 5
    assert setup.tables["fall_constraint"].values[0][0] == 1
    hold = added[("DN", "G", "hold_falling")]
    assert hold.tables["rise_constraint"].values[0][0] == -5
    assert hold.tables["fall_constraint"].values[0][0] == -1
    assert len(results.powers) == 1


def test_complement_of_a_negative_arc_is_positive():
    results = Results(timings=[Timing("Q", "D", "combinational", "negative_unate", tables={"cell_rise": grid_table(1)})])
    complement_arcs(latch_spec(), results)
    assert [timing.sense for timing in results.timings] == ["negative_unate", "positive_unate"]


# Liberty output

def inverter_view(results):
    spec = load_spec(INVERTER, "inv_1")
    spec.slews, spec.loads = [0.01, 0.1, 0.5], [0.001, 0.01, 0.05]
    return CellView(spec, 4.5, results)


def inverter_results(value):
    grid = [[0.02, 0.05, 0.2], [0.04, 0.07, 0.22], [0.1, 0.13, value]]
    timing = Timing("Y", "A", "combinational", "negative_unate",
                    tables={"cell_rise": Table([0.01, 0.1, 0.5], [0.001, 0.01, 0.05], grid)})
    return Results(timings=[timing], capacitances={"A": Capacitance(0.0021, 0.0019)},
                   leakages=[("!A", 3e-12), ("A", 5e-12)])


def test_write_library(kit):
    text = write_library("gadrix_typ_1p20V_25C", kit, [inverter_view(inverter_results(0.3))], "make lib")

    assert "  cell (inv_1) {" in text
    assert "    cell_leakage_power : 4;" in text
    assert "      capacitance : 0.0021;" in text
    assert '        "0.1, 0.13, 0.3" \\' in text


def test_write_library_refuses_failures_and_nan(kit):
    failed = inverter_results(0.3)
    failed.failures.append("setup of D rising at data slew 0.1 ns, G slew 0.1 ns: fails even at 0.8")

    with pytest.raises(LibraryError, match="inv_1: setup of D rising"):
        write_library("gadrix_typ_1p20V_25C", kit, [inverter_view(failed)], "make lib")
    with pytest.raises(LibraryError, match="cannot write nan"):
        write_library("gadrix_typ_1p20V_25C", kit, [inverter_view(inverter_results(math.nan))], "make lib")


def test_number():
    assert number(-0.0) == "0"
    assert number(-1e-7) == "-1e-07"
    assert number(0.123456789) == "0.123457"
