"""Baseline sweep: closure rule, targets, SDC period, page and version strings, without running a flow."""

import json
import shutil
from pathlib import Path

import pytest

from gadrix import sweep, versions
from gadrix.sweep import MetricsError, Run, SweepError, TableError
from gadrix.versions import VersionError

CASES = Path(__file__).parent / "cases" / "sweep"
FLOW = "openroad 26Q2, yosys 0.69+post, ORFS 0123456789ab"
KIT = "ihp-sg13g2 [Unreleased] - 2024-10-14, cells 0123456789ab"


def figures(report="report_closed.json", route="route_clean.json"):
    return sweep.metrics(CASES / report, CASES / route)


def outcomes(name):
    return {int(target): closed for target, closed in json.loads((CASES / name).read_text()).items()}


def test_closed_run():
    assert sweep.failures(figures()) == []


@pytest.mark.parametrize("report, route, reason", [
    ("report_setup_late.json", "route_clean.json", "setup slack -1.0 ps"),
    ("report_hold_late.json", "route_clean.json", "hold slack -1.0 ps"),
    ("report_fanout.json", "route_clean.json", "max fanout violations 1"),
    ("report_closed.json", "route_one_drc.json", "DRC errors after routing 1"),
])
def test_just_past_a_limit_fails(report, route, reason):
    assert sweep.failures(figures(report, route)) == [reason]


@pytest.mark.parametrize("report, message", [
    ("report_missing.json", "No such file"),
    ("report_garbled.json", "not JSON"),
    ("report_no_hold.json", "no finish__timing__hold__ws"),
])
def test_unreadable_metrics_fail(report, message):
    with pytest.raises(MetricsError, match=message):
        figures(report)


def test_unreadable_run_is_not_closed(tmp_path):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "garf16x8_flops" / "base"
    logs.mkdir(parents=True)
    shutil.copy(CASES / "report_closed.json", logs / "6_report.json")
    assert sweep.judge(950, tmp_path, 0, 1.0).reasons == (f"{logs / '5_2_route.json'}: No such file or directory",)

    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    assert sweep.judge(950, tmp_path, 0, 1.0).closed
    assert sweep.judge(950, tmp_path, 2, 1.0).reasons == ("flow exit 2",)


def test_two_failures_end_the_coarse_phase():
    results = outcomes("outcomes.json")
    coarse = {target: results[target] for target in [1000, 950, 900, 850]}
    assert sweep.next_targets(1000, coarse, set(), 2) == [800, 750]
    coarse[800] = False
    assert sweep.coarse_targets(1000, coarse) == ([1000, 950, 900, 850, 800], True)
    assert sweep.next_targets(1000, coarse, set(), 8) == [840, 830, 820, 810]
    assert sweep.surplus(1000, coarse, {750, 840}) == [750]


def test_fine_phase_waits_for_the_coarse_outcomes():
    assert sweep.next_targets(1000, {950: False, 900: False}, {1000}, 3) == []
    assert sweep.next_targets(1000, {1000: True, 950: False, 900: False}, set(), 3) == [990, 980, 970]
    assert sweep.fine_targets(1000, outcomes("outcomes_none.json")) == []


@pytest.mark.parametrize("order", [sorted, lambda targets: sorted(targets, reverse=True)])
def test_completion_order_gives_the_same_sweep(order):
    results, known, running = outcomes("outcomes.json"), {}, set()
    while True:
        running |= set(sweep.next_targets(1000, known, running, 3 - len(running)))
        running -= set(sweep.surplus(1000, known, running))
        if not running:
            break
        done = order(running)[0]
        running.discard(done)
        known[done] = results[done]
    assert sweep.counted(1000, known) == [1000, 950, 900, 850, 800, 840, 830, 820, 810, 818, 816, 814, 812]
    assert sweep.shortest({target: known[target] for target in sweep.counted(1000, known)}) == 816


def test_finest_phase_waits_for_the_fine_outcomes():
    known = {1000: True, 950: False, 900: False, 990: True, 980: True, 970: False}
    assert sweep.next_targets(1000, known, set(), 8) == [960]
    known[960] = True
    # 2 ps below the shortest that closed, 960, and not below the 970 that failed
    assert sweep.next_targets(1000, known, set(), 8) == [958, 956, 954, 952]
    known[960] = False
    assert sweep.next_targets(1000, known, set(), 8) == [978, 976, 974, 972]
    assert sweep.finest_targets(1000, {1000: False, 950: False}) == []


def test_resumed_sweep_keeps_the_page_rows():
    table = sweep.read_table((CASES / "table.rst").read_text())
    kept = sweep.kept_runs(table, table.flow, table.kit)
    assert {target: run.closed for target, run in kept.items()} == table.outcomes
    page = sweep.page(list(kept.values()), 1000, table.flow, table.kit)
    assert sweep.read_table(page).rows == table.rows
    with pytest.raises(SweepError, match="sweep again from the start"):
        sweep.kept_runs(table, FLOW.replace("26Q2", "26Q3"), table.kit)


def test_resumed_sweep_with_a_garbled_flow_time_fails():
    table = sweep.read_table((CASES / "table.rst").read_text())
    target = max(table.rows)
    rows = dict(table.rows)
    rows[target] = rows[target][:5] + ("five minutes",)
    garbled = sweep.Table(table.outcomes, table.flow, table.kit, rows)
    with pytest.raises(SweepError, match="has flow time 'five minutes'"):
        sweep.kept_runs(garbled, table.flow, table.kit)


@pytest.mark.parametrize("runs", [[(980, True), (970, True)], [(970, True), (980, True)]])
def test_shortest_closing_target(runs):
    assert sweep.shortest(dict(runs + [(960, False)])) == 970


def test_period_replaced():
    text = (CASES / "period_097.sdc").read_text()
    changed = sweep.with_period(text, 940, "period_097.sdc")
    assert changed == text.replace("-period 0.97 ", "-period 0.94 ")
    assert sweep.sdc_period(changed, "changed") == 940
    assert sweep.period_text(1000) == "1.0"


@pytest.mark.parametrize("text", [
    (CASES / "no_clock.sdc").read_text(),
    (CASES / "period_097.sdc").read_text() * 2,
])
def test_period_line_not_found_once_fails(text):
    with pytest.raises(SweepError, match="need exactly one create_clock line"):
        sweep.with_period(text, 940, "case")


def test_page_reads_back():
    runs = [Run(1000, 300.0, (), figures()), Run(950, 280.0, ("flow exit 2",))]
    table = sweep.read_table(sweep.page(runs, 1000, FLOW, KIT))
    assert (table.outcomes, table.flow, table.kit, table.shortest) == ({1000: True, 950: False}, FLOW, KIT, 1000)
    assert sweep.read_table((CASES / "table.rst").read_text()).shortest == 970


def test_missing_table_section_fails():
    with pytest.raises(TableError, match="no section Versions"):
        sweep.read_table((CASES / "table_no_versions.rst").read_text())


def flow_home(tmp_path):
    home = tmp_path / "flow"
    for name in ["scripts/flow.sh", "platforms/ihp-sg13g2/config.mk", "platforms/other/config.mk"]:
        (home / name).parent.mkdir(parents=True, exist_ok=True)
        (home / name).write_text(name)
    return home


def tool(tmp_path, name, output):
    path = tmp_path / name
    path.write_text(f"#!/bin/sh\necho '{output}'\n")
    path.chmod(0o755)
    return str(path)


def test_flow_version(tmp_path):
    home = flow_home(tmp_path)
    openroad = tool(tmp_path, "openroad", "26Q2 ")
    yosys = tool(tmp_path, "yosys", "Yosys 0.69+post (git sha1 v0.69)")
    before = versions.flow_version(home, openroad, yosys)
    assert before.startswith("openroad 26Q2, yosys 0.69+post, ORFS ")

    (home / "platforms/other/config.mk").write_text("changed")
    assert versions.flow_version(home, openroad, yosys) == before
    (home / "platforms/ihp-sg13g2/config.mk").write_text("changed")
    assert versions.flow_version(home, openroad, yosys) != before

    with pytest.raises(VersionError):
        versions.flow_version(home, str(tmp_path / "none"), yosys)
    shutil.rmtree(home / "scripts")
    with pytest.raises(VersionError, match="no such folder"):
        versions.flow_version(home, openroad, yosys)


def test_kit_version(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.ref/sg13g2_stdcell/lib").mkdir(parents=True)
    cells = kit / "libs.ref/sg13g2_stdcell/lib/cells.lib"
    cells.write_text("library")
    shutil.copy(CASES / "CHANGELOG.md", kit)
    before = versions.kit_version(tmp_path)
    assert before.startswith("ihp-sg13g2 [Unreleased] - 2024-10-14, cells ")

    cells.write_text("library changed")
    assert versions.kit_version(tmp_path) != before
    (kit / "CHANGELOG.md").unlink()
    with pytest.raises(VersionError, match="CHANGELOG.md"):
        versions.kit_version(tmp_path)
