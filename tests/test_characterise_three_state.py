"""Three-state cells in the characteriser: descriptions, sequences, the disable criterion and Liberty output."""

from pathlib import Path

import numpy as np
import pytest

from gadrix.characterise.arcs import DISABLE_FRACTION, DRIVING_CURRENT, ArcError, Capacitance, Power, Results
from gadrix.characterise.arcs import Table, Timing, check_driving, check_level, equal_condition, largest
from gadrix.characterise.arcs import off_capacitance, quiet_condition, quiet_sequence, worst_of
from gadrix.characterise.bench import Bench
from gadrix.characterise.cells import CellError, enable_pin, enable_states, load_spec, side_states
from gadrix.characterise.corners import load_corners
from gadrix.characterise.library import CellView, LibraryError, write_library
from gadrix.characterise.ngspice import Waves
from gadrix.characterise.waves import MeasureError, fallen
from gadrix.liberty import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gadrix.limits.toml"
PS = 1e-12


def garbuf():
    return load_spec(ROOT / "cells" / "garbuf_1" / "characterise.toml", "garbuf_1")


def write_spec(folder, text):
    path = folder / "characterise.toml"
    path.write_text(text)
    return path


# cell descriptions

def test_both_drivers_read_alike():
    for name in ("garbuf_1", "garbuf_2"):
        spec = load_spec(ROOT / "cells" / name / "characterise.toml", name)
        assert (spec.kind, spec.inputs, spec.outputs) == ("combinational", ["A", "E"], ["Z"])
        assert spec.functions == {"Z": "!A"} and spec.three_state == {"Z": "!E"}


def test_enable_and_its_states():
    spec = garbuf()

    assert enable_pin(spec, "Z") == ("E", 1)
    assert enable_states(spec, "Z") == [({"A": 0}, 1), ({"A": 1}, 0)]
    # A moves Z only while E is high, and E never enters the function
    assert side_states(spec, "Z", "A") == [({"E": 1}, False)]
    assert side_states(spec, "Z", "E") == []


def test_active_low_enable():
    spec = garbuf()
    spec.inputs = ["A", "TE_B"]
    spec.functions, spec.three_state = {"Z": "A"}, {"Z": "TE_B"}

    assert enable_pin(spec, "Z") == ("TE_B", 0)
    assert enable_states(spec, "Z") == [({"A": 0}, 0), ({"A": 1}, 1)]
    assert side_states(spec, "Z", "A") == [({"TE_B": 0}, True)]


BASE = 'kind = "combinational"\ninputs = ["A", "B", "E"]\noutputs = ["Z"]\nfunctions = { Z = "!A" }\n'


@pytest.mark.parametrize("extra, message", [
    ('three_state = { Y = "!E" }\n', "three_state names Y, which is not an output"),
    ('three_state = { Z = "!F" }\n', "three_state of Z names F, which is not a driven input"),
    ('three_state = { Z = "!E&!B" }\n', "must name exactly one enable pin, not 2"),
    ('three_state = { Z = "!A" }\n', "A both enables Z and enters its function"),
    ('three_state = { Z = "!(E" }\n', "cannot read function"),
])
def test_bad_three_state(tmp_path, extra, message):
    with pytest.raises(CellError, match=message):
        load_spec(write_spec(tmp_path, BASE + extra), "tbuf")


def test_three_state_only_on_gates(tmp_path):
    text = ('kind = "latch"\ninputs = ["D", "G"]\noutputs = ["Q"]\nenable = "G"\ndata = "D"\noutput = "Q"\n'
            'three_state = { Q = "!G" }\n')
    with pytest.raises(CellError, match="three_state is only read for combinational cells"):
        load_spec(write_spec(tmp_path, text), "lat")


# the quiet sequence

def test_quiet_sequence_of_a_driver():
    # every enable edge finds Z floating at the level it is about to drive
    steps = [({"A": 0, "E": 1}, 1), ({"E": 0}, 1), ({"A": 1}, 1), ({"A": 0}, 1), ({"E": 1}, 1), ({"A": 1}, 0),
             ({"E": 0}, 0), ({"A": 0}, 0), ({"A": 1}, 0), ({"E": 1}, 0), ({"A": 0}, 1)]
    assert quiet_sequence(garbuf()) == [(values, {"Z": level}) for values, level in steps]


def test_quiet_conditions():
    spec = garbuf()
    assert quiet_condition(spec, "A") == "!E"
    assert quiet_condition(spec, "E") == "(Z&!A)|(!Z&A)"
    assert equal_condition("Z", "A") == "(Z&A)|(!Z&!A)"
    assert equal_condition("Z", "A&B") == "(Z&(A&B))|(!Z&!(A&B))"


def wave_at(level):
    time = np.array([0.0, 1e-9, 2e-9])
    return Waves(time, {"v(z)": np.full(3, level)})


def test_floating_level_margin():
    # 25% of 1.2 V is 0.3 V: a floating Z at 1.4999 V passes, at 1.5001 V it does not
    check_level(wave_at(1.4999), "Z", 1e-9, 1, 1.2, "float", 0.25)
    with pytest.raises(ArcError, match="Z is 1.500 V at 1.000 ns, not 1"):
        check_level(wave_at(1.5001), "Z", 1e-9, 1, 1.2, "float", 0.25)
    with pytest.raises(ArcError):
        check_level(wave_at(1.4999), "Z", 1e-9, 1, 1.2, "driven")


# the disable criterion

def decay(tail):
    """A driver's current: 200 uA until 100 ps, falling straight to `tail` of that at 200 ps."""
    time = np.linspace(0.0, 400 * PS, 401)
    share = np.interp(time, [0.0, 100 * PS, 200 * PS, 400 * PS], [1.0, 1.0, tail, tail])
    return time, -200e-6 * share


def test_fallen_on_a_straight_decay():
    time, current = decay(0.0)
    # 10% is left 90% of the way down the 100 ps fall
    assert fallen(time, current, DISABLE_FRACTION, 50 * PS) == pytest.approx(190 * PS, abs=1e-15)
    assert fallen(time, current, 0.8, 50 * PS) == pytest.approx(120 * PS, abs=1e-15)


def test_fallen_just_past_the_fraction():
    time, current = decay(0.0999)
    assert fallen(time, current, DISABLE_FRACTION, 50 * PS) < 201 * PS
    time, current = decay(0.1001)
    with pytest.raises(MeasureError, match="still 0.1 of its level at the end"):
        fallen(time, current, DISABLE_FRACTION, 50 * PS)


def test_fallen_ignores_charge_coupled_back():
    time, current = decay(0.0)
    # the enable's edge pushes 30% of the current the other way after the driver has let go
    kicked = current + np.where((time > 200 * PS) & (time < 240 * PS), 60e-6, 0.0)
    assert fallen(time, kicked, DISABLE_FRACTION, 50 * PS) == pytest.approx(190 * PS, abs=1e-15)
    # but a late rise in the driving sense counts
    late = current - np.where((time > 250 * PS) & (time < 260 * PS), 60e-6, 0.0)
    assert fallen(time, late, DISABLE_FRACTION, 50 * PS) > 250 * PS


def test_fallen_needs_a_current():
    time, current = decay(0.0)
    with pytest.raises(MeasureError, match="the wave is zero"):
        fallen(time, current * 0.0, DISABLE_FRACTION, 50 * PS)


def test_driving_current_direction_and_size():
    check_driving(1.01 * DRIVING_CURRENT, 1, "pulling high")
    check_driving(-1.01 * DRIVING_CURRENT, 0, "pulling low")
    with pytest.raises(ArcError, match="should pull high"):
        check_driving(0.99 * DRIVING_CURRENT, 1, "weak")
    with pytest.raises(ArcError, match="should pull low"):
        check_driving(300e-6, 0, "the wrong way")


# worst of the states

def test_worst_of_in_either_order():
    grid = ([0.01, 0.1], [0.001, 0.01])
    low = {"cell_rise": Table(*grid, [[0.05, 0.30], [0.12, 0.40]])}
    high = {"cell_rise": Table(*grid, [[0.07, 0.20], [0.11, 0.45]]), "cell_fall": Table(*grid, [[1, 2], [3, 4]])}

    for first, second in ((low, high), (high, low)):
        merged = worst_of(worst_of({}, first), second)
        assert merged["cell_rise"].values == [[0.07, 0.30], [0.12, 0.45]]
        assert merged["cell_fall"].values == [[1, 2], [3, 4]]


def test_largest_off_capacitance_in_either_order():
    levels = [Capacitance(0.0016, 0.0019), Capacitance(0.0018, 0.0017)]
    for order in (levels, levels[::-1]):
        assert largest(order) == Capacitance(0.0018, 0.0019)
        assert largest(order).value == 0.0019


def off_bench(tmp_path, monkeypatch, rise_amps, fall_amps):
    """A bench whose runs return a current pulse of the given size on each ramp of Z."""
    bench = Bench("garbuf_1", load_corners(LIMITS)["typ_1p20V_25C"], ROOT / "tests" / "cases" / "driver_ports.spice",
                  tmp_path, ["A", "E"], {}, workers=1)
    time = np.linspace(0, 6e-9, 6001)
    current = np.zeros(time.size)
    for middle, amps in ((2e-9, rise_amps), (4e-9, fall_amps)):
        current[(time >= middle - 0.05e-9) & (time < middle + 0.05e-9)] = amps
    waves = Waves(time, {"v(z)": np.zeros(time.size), "i(vin_z)": current})
    monkeypatch.setattr(bench, "simulate", lambda name, circuit, points, vectors: [waves])
    return bench


def test_off_capacitance_against_hand_arithmetic(tmp_path, monkeypatch):
    # ngspice gives a source's current as negative while it delivers: 12 uA for 0.1 ns is 1.2 fC, 1.0 fF at 1.2 V
    results = Results()
    off_capacitance(off_bench(tmp_path, monkeypatch, -12e-6, 12e-6), garbuf(), results)
    for condition in ("!A", "A"):
        assert results.off_capacitances["Z"][condition].rise == pytest.approx(0.001, rel=0.02)
        assert results.off_capacitances["Z"][condition].fall == pytest.approx(0.001, rel=0.02)


def test_off_capacitance_of_the_wrong_sign_fails(tmp_path, monkeypatch):
    with pytest.raises(ArcError, match="the ramp source gives"):
        off_capacitance(off_bench(tmp_path, monkeypatch, 12e-6, 12e-6), garbuf(), Results())


# Liberty of a three-state cell

GRID = ([0.01, 0.1, 0.5], [0.001, 0.01, 0.05])


def grid_table(value):
    return Table(*GRID, [[value, value + 0.01, value + 0.02]] * 3)


def driver_results():
    both = {"cell_rise": grid_table(0.1), "rise_transition": grid_table(0.2), "cell_fall": grid_table(0.3),
            "fall_transition": grid_table(0.4)}
    timings = [Timing("Z", "A", "combinational", "negative_unate", tables=dict(both)),
               Timing("Z", "E", "three_state_enable", "positive_unate", tables=dict(both)),
               Timing("Z", "E", "three_state_disable", "negative_unate", tables=dict(both))]
    return Results(timings=timings, powers=[Power("Z", "E", rise=grid_table(0.001), fall=grid_table(0.002))],
                   capacitances={"A": Capacitance(0.0037, 0.0038), "E": Capacitance(0.0034, 0.0033),
                                 "Z": Capacitance(0.0016, 0.0017)},
                   leakages=[("!A&E&Z", 1e-10), ("A&!E&Z", 3e-10)])


def driver_view(results):
    spec = garbuf()
    spec.slews, spec.loads = list(GRID[0]), list(GRID[1])
    return CellView(spec, 14.5, results)


def test_three_state_liberty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    corner = load_corners(LIMITS)["typ_1p20V_25C"]
    text = write_library("gadrix_typ_1p20V_25C", corner, [driver_view(driver_results())], "make lib")
    z = parse_liberty(text).cell("garbuf_1").pin("Z")

    assert (z.get("function"), z.get("three_state"), z.get("capacitance")) == ("!A", "!E", "0.0017")
    assert (z.get("rise_capacitance"), z.get("fall_capacitance")) == ("0.0016", "0.0017")
    kinds = [(timing.get("related_pin"), timing.get("timing_type"), timing.get("timing_sense"))
             for timing in z.timings()]
    assert kinds == [("A", "combinational", "negative_unate"), ("E", "three_state_enable", "positive_unate"),
                     ("E", "three_state_disable", "negative_unate")]


def test_three_state_liberty_needs_the_off_capacitance(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    corner = load_corners(LIMITS)["typ_1p20V_25C"]
    results = driver_results()
    del results.capacitances["Z"]

    with pytest.raises(LibraryError, match="garbuf_1: no off-state capacitance for Z"):
        write_library("gadrix_typ_1p20V_25C", corner, [driver_view(results)], "make lib")
