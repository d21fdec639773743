"""Strike bench: the charge search at its ceiling, least figures, Q disturbs, the injected charge and failures."""

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gadrix import strike
from gadrix.characterise.ngspice import Point, Waves, control, read_point, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DICE = CASES / "strike_gadice_1.spice"
REFERENCE = CASES / "strike_dlhq_1.spice"
POINT_WITHOUT_Q = CASES / "strike_garbled_point.txt"
GARBLED_POINT = CASES / "strike_garbled_point_q.txt"


def stand_in(threshold):
    """A cell that flips at and above the threshold, in fC, whatever the case."""
    def flips(cases, charges):
        return [charge >= threshold for charge in charges]

    return flips


def by_node(thresholds):
    """A cell whose nodes flip at their own thresholds; a pair flips at the lesser of its two."""
    def flips(cases, charges):
        return [charge >= min(thresholds[node] for node in case.nodes) for case, charge in zip(cases, charges)]

    return flips


def by_watch(stored, output):
    """A cell whose stored value and Q are upset at their own thresholds, each by node."""
    def flips(cases, charges):
        thresholds = {strike.STORED: stored, strike.OUTPUT: output}
        return [charge >= min(thresholds[case.watch][node] for node in case.nodes)
                for case, charge in zip(cases, charges)]

    return flips


def one_case(node="x1", state=1, shape=strike.SHAPES[0], watch=strike.STORED):
    return strike.Case(strike.dice(DICE), (node,), state, shape, watch)


def bench_groups(reverse=False):
    latch, reference = strike.dice(DICE), strike.dlhq(REFERENCE)
    groups = [strike.singles(latch), strike.pairs(latch), strike.singles(reference), strike.disturbs(latch)]
    return [group[::-1] if reverse else group for group in groups]


def printed(flips, reverse=False):
    return strike.figures(*(strike.search(flips, group) for group in bench_groups(reverse)))


NEVER = {"x1": 2000.0, "x2": 2000.0, "x3": 2000.0, "x4": 2000.0, "qint": 2000.0, "qint_b": 2000.0}


# Charge search at the ceiling

def test_flip_just_under_the_ceiling_is_not_the_ceiling():
    [finding] = strike.search(stand_in(999.0), [one_case()])
    assert finding.flipped is not None
    assert 999.0 - strike.CEILING / 2 ** strike.STEPS <= finding.figure < 999.0
    assert finding.figure != strike.CEILING


def test_flip_at_the_ceiling_reads_below_it():
    [finding] = strike.search(stand_in(strike.CEILING), [one_case()])
    assert strike.CEILING - strike.CEILING / 2 ** strike.STEPS <= finding.figure < strike.CEILING


def test_hold_at_the_ceiling_reads_exactly_the_ceiling():
    [finding] = strike.search(stand_in(1000.5), [one_case()])
    assert finding.flipped is None
    assert finding.figure == 1000.0


def test_hold_at_the_ceiling_needs_no_bisection():
    asked = []

    def flips(cases, charges):
        asked.extend(charges)
        return [False] * len(charges)

    strike.search(flips, [one_case(node) for node in ("x1", "x2", "x3", "x4")])
    assert asked == [strike.CEILING] * 4


def test_flip_with_no_charge_fails():
    with pytest.raises(strike.StrikeError, match="flips with no charge"):
        strike.search(stand_in(0.0), [one_case()])


# Least figure over nodes

@pytest.mark.parametrize("order", [("x2", "x4"), ("x4", "x2")])
def test_least_over_nodes_in_either_order(order):
    thresholds = {"x1": 1e9, "x2": 400.0, "x3": 1e9, "x4": 700.0}
    cases = [one_case(node, state) for node in order for state in (0, 1)]
    findings = strike.search(by_node(thresholds), cases)
    assert strike.least(findings).case.nodes == ("x2",)
    assert 399.0 < strike.least(findings).figure < 400.0


@pytest.mark.parametrize("reverse", [False, True])
def test_printed_figures_pick_the_least(reverse):
    thresholds = {"x1": 2000.0, "x2": 2000.0, "x3": 650.0, "x4": 300.0, "qint": 12.0, "qint_b": 40.0}
    found = printed(by_node(thresholds), reverse)
    assert 299.0 < found["single_qcrit_fc"] < 300.0
    assert found["x1_state0_qcrit_fc"] == 1000.0
    assert 649.0 < found["x3_state1_qcrit_fc"] < 650.0
    assert 649.0 < found["pair_x1_x3_qcrit_fc"] < 650.0
    assert 299.0 < found["pair_x2_x4_state0_qcrit_fc"] < 300.0
    assert 11.0 < found["dlhq_1_qcrit_fc"] < 12.0
    assert 39.0 < found["dlhq_1_qint_b_qcrit_fc"] < 40.0


# Q disturb search

def test_q_that_never_moves_reads_exactly_the_ceiling():
    found = printed(by_watch(NEVER, NEVER))
    assert found["q_disturb_qcrit_fc"] == 1000.0
    assert all(found[f"q_disturb_{node}_state{state}_qcrit_fc"] == 1000.0
               for node in ("x1", "x2", "x3", "x4") for state in (0, 1))


@pytest.mark.parametrize("threshold", [999.0, strike.CEILING])
def test_q_moved_just_under_or_at_the_ceiling_reads_below_it(threshold):
    found = printed(by_watch(NEVER, dict(NEVER, x4=threshold)))
    assert threshold - strike.CEILING / 2 ** strike.STEPS <= found["q_disturb_qcrit_fc"] < threshold
    assert found["q_disturb_x4_state0_qcrit_fc"] < threshold
    assert found["q_disturb_x1_state0_qcrit_fc"] == 1000.0
    assert found["single_qcrit_fc"] == 1000.0


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, second", [("x1", "x4"), ("x4", "x1")])
def test_q_disturb_takes_the_least_over_nodes(reverse, first, second):
    found = printed(by_watch(NEVER, dict(NEVER, **{first: 300.0, second: 90.0})), reverse)
    assert 89.0 < found["q_disturb_qcrit_fc"] < 90.0
    assert 89.0 < found[f"q_disturb_{second}_state1_qcrit_fc"] < 90.0
    assert 299.0 < found[f"q_disturb_{first}_state0_qcrit_fc"] < 300.0
    assert found["q_disturb_x2_state0_qcrit_fc"] == 1000.0
    assert found["single_qcrit_fc"] == 1000.0


def test_q_moved_with_no_charge_fails():
    with pytest.raises(strike.StrikeError, match="moves Q with no charge"):
        strike.search(by_watch(NEVER, dict(NEVER, x1=0.0)), [one_case(watch=strike.OUTPUT)])


def test_cases_cover_nodes_states_and_shapes():
    latch = strike.dice(DICE)
    assert len(strike.singles(latch)) == 4 * 2 * 9
    assert {case.nodes for case in strike.pairs(latch)} == {("x1", "x3"), ("x2", "x4")}
    assert len(set(strike.SHAPES)) == 9


# Current direction and the judge

def test_current_leaves_a_node_at_one_and_enters_a_node_at_zero():
    case = strike.Case(strike.dice(DICE), ("x1", "x3"), 1, strike.Shape(10e-12, 200e-12))
    lines = {line.split("[")[0]: line for line in strike.alters(case, 190.0, 1.2)}
    assert "[ 0 0.001 " in lines["@istrike_x1"] and "[ 0 0.001 " in lines["@istrike_x3"]
    assert "[ 0 0 " in lines["@istrike_x2"]
    zero = strike.Case(case.latch, ("x2",), 1, case.shape)
    assert "[ 0 -0.001 " in {line.split("[")[0]: line for line in strike.alters(zero, 190.0, 1.2)}["@istrike_x2"]


def waves(before, after):
    time = np.array([0.0, strike.STRIKE - 1e-12, strike.STRIKE, 3e-9])
    names = ["x1", "x3", "x2", "x4"]
    return Waves(time, {f"v(xdut.{name})": np.array([0.0, before[index], before[index], after[index]])
                        for index, name in enumerate(names)})


@pytest.mark.parametrize("after, expected", [
    ((1.2, 1.2, 0.0, 0.0), "held"),
    ((1.2, 1.2, 0.0, 0.5), "held"),
    ((0.0, 0.0, 1.2, 1.2), "flipped"),
    ((1.2, 1.2, 0.0, 0.7), "undecided"),
])
def test_judge_at_the_end(after, expected):
    assert strike.verdict(one_case(state=1), waves((1.2, 1.2, 0.0, 0.0), after), 1.2) == expected


def test_unwritten_state_fails():
    with pytest.raises(strike.StrikeError, match="before the strike"):
        strike.verdict(one_case(state=1), waves((1.2, 0.6, 0.0, 0.0), (1.2, 1.2, 0.0, 0.0)), 1.2)


def output_waves(state, before, least_distance):
    """Q that starts at before, comes within least_distance of the other rail mid-pulse and recovers."""
    held = 1.2 * state
    passing = 1.2 - held + (least_distance if state else -least_distance)
    time = np.array([0.0, strike.STRIKE - 1e-12, strike.STRIKE, strike.STRIKE + 100e-12, 3e-9])
    return Waves(time, {"v(q)": np.array([before, before, before, passing, held])})


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("least_distance, moved", [(0.599, True), (0.601, False)])
def test_q_judged_over_the_whole_pulse(state, least_distance, moved):
    case = one_case("x4", state, watch=strike.OUTPUT)
    assert strike.disturbed(case, output_waves(state, 1.2 * state, least_distance), 1.2) is moved


def test_q_off_its_rail_before_the_strike_fails():
    case = one_case("x4", 1, watch=strike.OUTPUT)
    with pytest.raises(strike.StrikeError, match=r"v\(q\) is at 0.600 V before the strike"):
        strike.disturbed(case, output_waves(1, 0.6, 1.2), 1.2)


# Runs shared by the two judgements

def counted_striker(tmp_path, stored, output):
    """A Striker whose batches judge in place of ngspice: the stored value by struck nodes, Q by node."""
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    latches = [strike.dice(DICE), strike.dlhq(REFERENCE)]
    striker = strike.Striker(latches, header, 1.2, tmp_path, 2)

    def batch(work):
        _, chunk = work
        return [strike.Judgement("flipped" if charge >= stored.get("+".join(case.nodes), 2000.0) else "held",
                                 charge >= output[case.nodes[0]] if case.latch.output else None)
                for case, charge in chunk]

    striker.batch = batch
    return striker


PAIRS_FLIP = {"x1+x3": 20.0, "x2+x4": 20.0, "qint": 15.0, "qint_b": 60.0}


def test_q_search_adds_no_ceiling_runs(tmp_path):
    striker = counted_striker(tmp_path, PAIRS_FLIP, NEVER)
    groups = bench_groups()
    strike.search(striker.flips, [case for group in groups for case in group])
    assert striker.runs == 144 + 4 + 72 * 12
    assert striker.output_runs == 0


def test_q_search_adds_only_its_bisections(tmp_path):
    striker = counted_striker(tmp_path, PAIRS_FLIP, dict(NEVER, x4=100.0, x3=300.0))
    groups = bench_groups()
    findings = strike.search(striker.flips, [case for group in groups for case in group])
    found = strike.figures(*strike.regroup(findings, groups))
    assert 99.0 < found["q_disturb_qcrit_fc"] < 100.0
    assert 299.0 < found["q_disturb_x3_state1_qcrit_fc"] < 300.0
    assert striker.output_runs == 36 * 12
    assert striker.runs == 144 + 4 + 72 * 12 + 36 * 12


def test_coinciding_searches_share_their_runs(tmp_path):
    striker = counted_striker(tmp_path, {"x4": 400.0}, dict(NEVER, x4=400.0))
    latch = strike.dice(DICE)
    strike.search(striker.flips, strike.singles(latch) + strike.disturbs(latch))
    assert striker.output_runs == 0
    assert striker.runs == 72 + 2 + 18 * 12


# Per-case table

def test_table_holds_the_q_figure(tmp_path):
    flips = by_watch(dict(NEVER, x1=20.0, x3=20.0), dict(NEVER, x4=100.0))
    findings = [finding for group in bench_groups() for finding in strike.search(flips, group)]
    path = tmp_path / "strike_cases.csv"
    strike.write_table(path, "typ_1p20V_25C", findings, {})
    rows = list(csv.DictReader(path.open()))
    assert len(rows) == 72 + 36 + 36
    by_case = {(row["cell"], row["nodes"], row["state"], row["tr_ps"], row["tf_ps"]): row for row in rows}
    assert by_case[("gadice_1", "x2", "1", "10", "200")]["q_disturb_fc"] == ">= 1000"
    assert 99.0 < float(by_case[("gadice_1", "x4", "0", "50", "300")]["q_disturb_fc"]) < 100.0
    assert by_case[("gadice_1", "x4", "0", "50", "300")]["qcrit_fc"] == ">= 1000"
    assert by_case[("gadice_1", "x1+x3", "1", "10", "200")]["q_disturb_fc"] == ""
    assert by_case[("sg13g2_dlhq_1", "qint", "0", "10", "200")]["q_disturb_fc"] == ""


# Charge of the simulated current

def test_simulated_charge_is_io_times_tf_less_tr(tmp_path):
    # the integral runs to 7 Tf after the strike; to 1 ns it would fall about 4% short at Tf 300 ps
    node = "sink"
    points = []
    for shape in strike.SHAPES:
        assert shape.stop >= strike.STRIKE + 7 * shape.fall
        points.append(Point({}, shape.stop, (f"@{strike.source(node)}[exp] = "
                                             f"[ {strike.exp_values(shape.current(strike.CEILING), shape)} ]",)))
    deck = ["* strike current into a voltage source", f"Vsink {node} 0 0",
            f"{strike.source(node)} {node} 0 exp({strike.exp_values(0.0, strike.SHAPES[0])})",
            *control(points, ["i(vsink)"], strike.STEP), ".end"]
    run_deck(tmp_path / "integral", deck)

    for index, (shape, point) in enumerate(zip(strike.SHAPES, points)):
        wave = read_point(tmp_path / "integral" / f"point{index}.txt", ["i(vsink)"], point.stop)
        current = wave["i(vsink)"]
        # the source draws charge out of the node, which the voltage source puts back
        charge = -float(np.sum(np.diff(wave.time) * (current[1:] + current[:-1]) / 2))
        expected = shape.current(strike.CEILING) * (shape.fall - shape.rise)
        assert charge == pytest.approx(expected, rel=0.01), shape


# Failures of the command

def run_bench(tmp_path, *options, path=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    command = [sys.executable, "-m", "gadrix.strike", "--header", str(header), "--work", str(tmp_path / "run"),
               "--vdd", "1.2", "--corner", "typ_1p20V_25C", "--workers", "1", *options]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_missing_netlist_fails(tmp_path):
    result = run_bench(tmp_path, "--netlist", str(tmp_path / "gadice_1.spice"), "--reference", str(REFERENCE))
    assert result.returncode != 0
    assert "gadice_1.spice: no such netlist" in result.stderr
    assert "_qcrit_fc =" not in result.stdout


def test_missing_reference_fails(tmp_path):
    result = run_bench(tmp_path, "--netlist", str(DICE), "--reference", str(tmp_path / "sg13g2_dlhq_1.spice"))
    assert result.returncode != 0
    assert "sg13g2_dlhq_1.spice: no such netlist" in result.stderr


@pytest.mark.parametrize("point, message", [
    (GARBLED_POINT, "point0.txt: unreadable number"),
    (POINT_WITHOUT_Q, "'v(xdut.x4)'] are not ['time', 'v(xdut.x1)', 'v(xdut.x3)', 'v(xdut.x2)', 'v(xdut.x4)', 'v(q)']"),
])
def test_garbled_ngspice_output_fails(tmp_path, point, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nfor index in $(seq 0 200); do cp {point} point$index.txt; done\n")
    fake.chmod(0o755)
    result = run_bench(tmp_path, "--netlist", str(DICE), "--reference", str(REFERENCE), path=tools)
    assert result.returncode != 0
    assert message in result.stderr
    assert "_qcrit_fc =" not in result.stdout


# Committed figures of the kit latch

def kit_figures(tmp_path, netlist=REFERENCE, drop=None):
    from gadrix import reference

    names = strike.reference_names(strike.dlhq(REFERENCE))
    figures = {corner: {name: 15.8691 for name in names if name != drop}
               for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}
    path = tmp_path / "kit.toml"
    path.write_text(reference.reference_text(reference.netlist_sha256(netlist), "0123456789ab",
                                             "make strike-reference", figures, {}, []))
    return path


def test_reference_names_are_the_printed_figures():
    flips = by_node(dict(NEVER, qint=15.0, qint_b=60.0))
    reference = strike.dlhq(REFERENCE)
    found = strike.reference_figures(strike.search(flips, strike.singles(reference)))
    assert list(found) == strike.reference_names(reference)


def committed_run(tmp_path, figures, path=None):
    return run_bench(tmp_path, "--netlist", str(DICE), "--reference", str(REFERENCE), "--reference-figures",
                     str(figures), "--limits", str(CASES / "rates" / "limits.toml"), path=path)


def test_kit_figures_of_another_netlist_fail(tmp_path):
    other = tmp_path / "dlhq.spice"
    other.write_text(REFERENCE.read_text().replace("w=0.42u", "w=0.43u", 1))
    result = committed_run(tmp_path, kit_figures(tmp_path, netlist=other))
    assert result.returncode != 0
    assert "measure again with `make strike-reference`" in result.stderr
    assert "_qcrit_fc =" not in result.stdout


def test_kit_figures_without_a_figure_fail(tmp_path):
    result = committed_run(tmp_path, kit_figures(tmp_path, drop="dlhq_1_qint_b_state1_qcrit_fc"))
    assert result.returncode != 0
    assert "has no dlhq_1_qint_b_state1_qcrit_fc" in result.stderr


def test_kit_figures_that_match_leave_the_kit_latch_unstruck(tmp_path):
    # past the hash, the bench strikes gadice_1 alone: the fake simulator's output then fails on gadice_1's nodes
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nfor index in $(seq 0 200); do cp {POINT_WITHOUT_Q} point$index.txt; done\n")
    fake.chmod(0o755)
    result = committed_run(tmp_path, kit_figures(tmp_path), path=tools)
    assert result.returncode != 0
    assert "are not ['time', 'v(xdut.x1)'" in result.stderr
    assert not any("sg13g2_dlhq_1" in folder.name for folder in (tmp_path / "run" / "strike").rglob("*"))


def test_reference_only_and_committed_figures_exclude_each_other(tmp_path):
    result = run_bench(tmp_path, "--reference", str(REFERENCE), "--reference-only", "--reference-figures",
                       str(kit_figures(tmp_path)))
    assert result.returncode != 0
    assert "--reference-only strikes the kit latch" in result.stderr
