"""Read-line bench: wire and kit figures, case levels, measures, worst-of picks and failures."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from gadrix import lines
from gadrix.characterise.arcs import Capacitance
from gadrix.characterise.cells import enable_pin
from gadrix.characterise.corners import load_corners
from gadrix.characterise.ngspice import NgspiceError, Point, Waves, run_batch
from gadrix.characterise.waves import MeasureError
from gadrix.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lines"
LIMITS = ROOT / "signoff" / "gadrix.limits.toml"
VDD = 1.2
GARBUF, EBUFN, MIXED = lines.ARRANGEMENTS


@pytest.fixture
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    return load_corners(LIMITS)["typ_1p20V_25C"]


# wire and kit figures

def test_wire_from_set_layer_rc():
    wire = lines.read_wire(CASES / "setrc.tcl")
    assert wire.layer == "Metal4"
    assert wire.ohm_per_um == pytest.approx(0.6)
    assert wire.ff_per_um == pytest.approx(0.16)


@pytest.mark.parametrize("case, message", [
    ("setrc_garbled.tcl", "unreadable set_layer_rc for Metal4"),
    ("setrc_twice.tcl", "2 set_layer_rc lines for Metal4"),
    ("setrc_no_metal4.tcl", "0 set_layer_rc lines for Metal4"),
    ("absent.tcl", "no such file"),
])
def test_bad_set_layer_rc_fails(case, message):
    with pytest.raises(lines.LineError, match=message):
        lines.read_wire(CASES / case)


def test_wire_load_against_hand_sum():
    # 15 um at 0.16 fF/um is 2.4 fF and at 0.6 ohm/um is 9 ohm
    wire = lines.read_wire(CASES / "setrc.tcl")
    deck = lines.ladder("local", lines.LOCAL_UM, wire)
    femtofarads = sum(float(line.split()[3]) for line in deck if line.startswith("C")) * 1e15
    ohms = sum(float(line.split()[3]) for line in deck if line.startswith("R"))
    assert femtofarads == pytest.approx(2.4, rel=1e-4)
    assert ohms == pytest.approx(9.0, rel=1e-4)


def test_rc_step_of_the_output_line_against_hand_calculation(tmp_path, kit):
    # 10 kohm into 60 um at 0.16 fF/um: 0.693 x 10 kohm x 9.6 fF = 66.5 ps to 50%
    wire = lines.read_wire(CASES / "setrc.tcl")
    deck = [f"Vstep in 0 pwl(0 0 0.1n 0 0.1001n 'vdd')", f"Rsource in output{lines.SEGMENTS} 10k",
            *lines.ladder("output", lines.OUTPUT_UM, wire)]
    [waves] = run_batch(tmp_path / "rc", kit, [], deck, [Point({}, 1e-9)], ["v(in)", "v(output0)"], 1e-12)
    picoseconds = lines.delay(waves.time, waves["v(in)"], waves["v(output0)"], kit.vdd, True, True, 0.0) * 1e12
    assert picoseconds == pytest.approx(math.log(2) * 10e3 * 9.6e-15 * 1e12, rel=0.03)


def test_pin_capacitance_in_ff_from_either_unit():
    assert lines.pin_capacitance_ff(CASES / "flop_ff.lib", "dff_1", "D") == pytest.approx(1.42)
    assert lines.pin_capacitance_ff(CASES / "flop_pf.lib", "dff_1", "D") == pytest.approx(1.42)


def test_pin_capacitance_of_a_missing_pin_fails():
    with pytest.raises(LibertyError, match="has no pin DN"):
        lines.pin_capacitance_ff(CASES / "flop_ff.lib", "dff_1", "DN")


def test_area_from_lef():
    assert lines.lef_area([CASES / "cells.lef"], "garbuf_2") == pytest.approx(12.7008)


def test_area_from_a_missing_lef_fails():
    with pytest.raises(lines.LineError, match="absent.lef: no such LEF"):
        lines.lef_area([CASES / "absent.lef", CASES / "cells.lef"], "garbuf_2")


@pytest.mark.parametrize("lef, cell, message", [
    ("cells.lef", "garbuf_3", "no LEF among .* holds garbuf_3"),
    ("cells.lef", "garbuf_nosize", "garbuf_nosize has no SIZE"),
    ("cells_badsize.lef", "garbuf_badsize", "unreadable SIZE of garbuf_badsize"),
])
def test_bad_area_fails(lef, cell, message):
    with pytest.raises(lines.LineError, match=message):
        lines.lef_area([CASES / lef], cell)


# netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NgspiceError, match="absent.spice: no such netlist"):
        lines.cell_ports({"garbuf_1": tmp_path / "absent.spice"}, [lines.GARBUF_1])


def test_driver_without_its_enable_port_fails():
    ports = lines.subckt_ports(CASES / "wrong_ports.spice", "garbuf_1")
    with pytest.raises(lines.LineError, match="garbuf_1 has ports A EN Z VDD VSS, the bench drives A E Z"):
        lines.instance("local_on", lines.GARBUF_1, ports, {"A": "a1", "E": "e1", "Z": "local3"})


# case levels

def test_garbuf_enable_case_levels():
    rise = lines.levels(GARBUF, lines.Case("local_enable", "rise", 1))
    assert (rise["a1_from"], rise["e1_from"], rise["e1_to"], rise["local_ic"]) == (0, 0, 1, 0)
    # garbuf_2 inverts the low local line to a high output line
    assert rise["output_ic"] == 1 and rise["idle"] == 1


def test_ebufn_enable_is_active_low_and_not_inverting():
    rise = lines.levels(EBUFN, lines.Case("local_enable", "rise", 0))
    assert (rise["a1_from"], rise["e1_from"], rise["e1_to"], rise["local_ic"], rise["output_ic"]) == (1, 1, 0, 0, 0)
    fall = lines.levels(EBUFN, lines.Case("output_enable", "fall", 0))
    assert (fall["e2_from"], fall["e2_to"], fall["local_ic"], fall["output_ic"], fall["a1_from"]) == (1, 0, 0, 1, 0)


def test_mixed_arrangement_keeps_garbuf_levels_and_ebufn_idle_enable():
    assert lines.levels(MIXED, lines.Case("local_data", "fall", 0)) == lines.levels(
        GARBUF, lines.Case("local_data", "fall", 0))
    ports = {cell: ["A", "E", "Z", "VDD", "VSS"] for cell in ("garbuf_1", "garbuf_2")}
    ports["sg13g2_ebufn_2"] = ["Z", "A", "TE_B", "VDD", "VSS"]
    wire = lines.read_wire(CASES / "setrc.tcl")
    deck = lines.circuit(MIXED, ports, wire, 1.42)
    assert "Voff_local off_local 0 {1*vdd}" in deck
    idle = [line for line in deck if line.startswith("Xlocal_idle")]
    assert len(idle) == 3 and all(line.endswith("sg13g2_ebufn_2") and " off_local " in line for line in idle)


# measures on made-up waveforms

def ramp_wave(time, start, end, middle, width):
    return np.interp(time, [0, middle - width / 2, middle + width / 2, 1], [start, start, end, end])


def case_waves(local_at=0.45e-9, output_at=0.6e-9, local=(0.0, 1.0), output=(1.0, 0.0)):
    time = np.linspace(0, lines.STOP, 2501)
    edge, width = lines.EDGE, lines.RAMP
    vectors = {"v(a1)": ramp_wave(time, VDD, 0, edge, width),
               "v(e1)": ramp_wave(time, 0, VDD, edge, width),
               "v(e2)": np.full(time.size, VDD),
               "v(local0)": ramp_wave(time, local[0] * VDD, local[1] * VDD, local_at, 0.2e-9),
               "v(output0)": ramp_wave(time, output[0] * VDD, output[1] * VDD, output_at, 0.2e-9)}
    return Waves(time, vectors)


def test_enable_delay_and_slew_on_made_up_waves():
    figures = lines.measure(GARBUF, lines.Case("local_enable", "rise", 0), case_waves(), VDD)
    assert figures["local_enable_rise_ns"] == pytest.approx(0.15, abs=1e-4)
    assert figures["local_enable_rise_slew_ns"] == pytest.approx(0.12, abs=1e-4)


def test_data_case_gives_both_lines():
    figures = lines.measure(GARBUF, lines.Case("local_data", "rise", 0), case_waves(), VDD)
    assert figures["local_data_rise_ns"] == pytest.approx(0.15, abs=1e-4)
    assert figures["output_data_fall_ns"] == pytest.approx(0.15, abs=1e-4)


def test_line_that_moves_the_wrong_way_fails():
    with pytest.raises(MeasureError, match=r"v\(local0\) is 1.200 V .* not 0.00 V"):
        lines.measure(GARBUF, lines.Case("local_enable", "rise", 0), case_waves(local=(1.0, 0.0)), VDD)


def test_line_that_stops_short_of_the_rail_fails():
    with pytest.raises(MeasureError, match=r"v\(local0\) is 0.960 V at 2.50 ns"):
        lines.measure(GARBUF, lines.Case("local_enable", "rise", 0), case_waves(local=(0.0, 0.8)), VDD)


def test_line_that_never_crosses_half_the_supply_fails():
    waves = case_waves()
    waves.vectors["v(e1)"] = np.zeros(waves.time.size)
    with pytest.raises(MeasureError, match="no rising crossing"):
        lines.measure(GARBUF, lines.Case("local_enable", "rise", 0), waves, VDD)


def test_missing_vector_fails():
    waves = case_waves()
    del waves.vectors["v(output0)"]
    with pytest.raises(NgspiceError, match=r"no vector v\(output0\)"):
        lines.measure(GARBUF, lines.Case("output_enable", "rise", 0), waves, VDD)


# off-state capacitance, measured by the characteriser

def test_driver_specs():
    for driver, off, on, function in ((lines.GARBUF_1, "!E", 1, "!A"), (lines.EBUFN_2, "TE_B", 0, "A")):
        spec = lines.driver_spec(driver)
        assert spec.three_state == {"Z": off} and spec.functions == {"Z": function}
        assert enable_pin(spec, "Z") == (driver.enable, on)


def test_off_capacitance_figures_by_level_and_edge(tmp_path, monkeypatch):
    def measured(bench, spec, results):
        results.off_capacitances["Z"] = {"!A": Capacitance(0.0019, 0.0018), "A": Capacitance(0.0017, 0.0021)}
    monkeypatch.setattr(lines, "off_capacitance", measured)
    setup = lines.Setup({"garbuf_1": ROOT / "tests" / "cases" / "driver_ports.spice"}, None, {}, tmp_path)
    figures = lines.run_off(setup, load_corners(LIMITS)["typ_1p20V_25C"], [lines.GARBUF_1])
    assert figures["garbuf_1_off_a0_rise_ff"] == pytest.approx(1.9)
    assert figures["garbuf_1_off_a1_fall_ff"] == pytest.approx(2.1)
    assert figures["garbuf_1_off_ff"] == pytest.approx(2.1)


def test_off_capacitance_of_the_kit_driver_against_its_liberty(tmp_path, kit):
    # the kit's own netlist of sg13g2_ebufn_2, with its junctions, against the Z capacitance of its typical Liberty
    cells = Path(os.environ["PDK_ROOT"]) / lines.KIT_CELLS
    netlist = cells / "spice" / "sg13g2_stdcell.spice"
    setup = lines.Setup({lines.EBUFN_2.cell: netlist}, None, {}, tmp_path)
    measured = lines.run_off(setup, kit, [lines.EBUFN_2])["sg13g2_ebufn_2_off_ff"]
    liberty = lines.pin_capacitance_ff(cells / "lib" / f"sg13g2_stdcell_{kit.name}.lib", lines.EBUFN_2.cell, "Z")
    assert measured == pytest.approx(liberty, rel=0.10)


# worst-of picks

@pytest.mark.parametrize("values", [{"idle0": 0.12, "idle1": 0.15}, {"idle1": 0.15, "idle0": 0.12}])
def test_worst_takes_the_larger_in_either_order(values):
    assert lines.worst(values) == ("idle1", 0.15)


def test_worst_of_nothing_or_of_nan_fails():
    with pytest.raises(lines.LineError, match="nothing to take the worst of"):
        lines.worst({})
    with pytest.raises(lines.LineError, match="not a number"):
        lines.worst({"idle0": 0.1, "idle1": float("nan")})


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_over_idle_levels_picks_each_figure_alone(first, second):
    measured = {first: {"rise_ns": 0.20, "fall_ns": 0.10}, second: {"rise_ns": 0.18, "fall_ns": 0.13}}
    assert lines.worst_over_idle(measured) == {"fall_ns": 0.13, "rise_ns": 0.20}


def test_worst_over_idle_levels_with_a_figure_missing_fails():
    with pytest.raises(lines.LineError, match="different figures"):
        lines.worst_over_idle({0: {"rise_ns": 0.2, "fall_ns": 0.1}, 1: {"rise_ns": 0.2}})


def test_plan_rows_judge_the_worse_edge():
    summary = {"typ_1p20V_25C": {"garbuf.local_enable_rise_ns": 0.15, "garbuf.local_enable_fall_ns": 0.10}}
    [row] = lines.plan_rows(summary)
    assert "0.150 ns" in row and row.endswith("over")


# command line

def run_main(tmp_path, *options):
    netlists = tmp_path / "netlists"
    netlists.mkdir(exist_ok=True)
    return lines.main(["--netlists", str(netlists), "--lef", str(CASES / "cells.lef"), "--setrc",
                       str(CASES / "setrc.tcl"), "--work", str(tmp_path / "work"), *options])


def test_main_without_netlists_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert run_main(tmp_path, "--limits", str(LIMITS)) == 1
    assert "garbuf_1.spice: no such netlist" in capsys.readouterr().err


def test_main_with_a_garbled_corner_fails(tmp_path, capsys):
    assert run_main(tmp_path, "--limits", str(CASES / "limits_garbled.toml")) == 1
    assert "corner typ_1p20V_25C lacks" in capsys.readouterr().err


def test_main_with_an_unknown_corner_fails(tmp_path, capsys):
    assert run_main(tmp_path, "--limits", str(LIMITS), "--corner", "nokit_1p20V_25C") == 1
    assert "no corner named nokit_1p20V_25C" in capsys.readouterr().err
