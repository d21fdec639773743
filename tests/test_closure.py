"""CI check of the baseline period: closure, loose slack, period against the table, versions and bad inputs."""

import shutil
from pathlib import Path

import pytest

from gadrix import closure, sweep

CASES = Path(__file__).parent / "cases" / "sweep"
TABLE = sweep.read_table((CASES / "table.rst").read_text())


def problems(report="report_closed.json", route="route_clean.json", period=970, flow=TABLE.flow, kit=TABLE.kit,
             listed=False):
    figures = sweep.metrics(CASES / report, CASES / route)
    found, misses = closure.problems(figures, period, TABLE, flow, kit, listed)
    return found if not listed else (found, misses)


def run_folder(tmp_path, report="report_closed.json"):
    logs = tmp_path / "run" / "logs" / "ihp-sg13g2" / "garf16x8_flops" / "base"
    logs.mkdir(parents=True)
    shutil.copy(CASES / report, logs / "6_report.json")
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    return tmp_path / "run"


def check(monkeypatch, run, table=CASES / "table.rst", flow=TABLE.flow, pending=CASES / "pending_empty"):
    monkeypatch.setattr(closure, "flow_version", lambda flow_home: flow)
    monkeypatch.setattr(closure, "kit_version", lambda pdk_root: TABLE.kit)
    arguments = ["--run", str(run), "--sdc", str(CASES / "period_097.sdc"), "--table", str(table)]
    return closure.main(arguments + ["--flow-home", "flow", "--pdk-root", "pdk", "--pending", str(pending)])


def test_closed_and_tight_passes():
    assert problems() == []


@pytest.mark.parametrize("report, route, problem", [
    ("report_setup_late.json", "route_clean.json", "the run does not close, setup slack -1.0 ps"),
    ("report_hold_late.json", "route_clean.json", "the run does not close, hold slack -1.0 ps"),
    ("report_fanout.json", "route_clean.json", "the run does not close, max fanout violations 1"),
    ("report_closed.json", "route_one_drc.json", "the run does not close, DRC errors after routing 1"),
    ("report_loose.json", "route_clean.json", "setup slack 10.0 ps is 10 ps or more, so 0.97 ns is loose"),
])
def test_just_past_a_limit_fails(report, route, problem):
    assert problems(report, route) == [problem]


def test_period_other_than_the_shortest_fails():
    assert problems(period=980) == ["SDC period 0.98 ns is not the table's shortest closing target, 0.97 ns"]


@pytest.mark.parametrize("part", ["flow", "kit"])
def test_other_version_fails(part):
    found = problems(**{part: getattr(TABLE, part).replace("0123456789ab", "0123456789ac")})
    assert len(found) == 1 and found[0].startswith(f"installed {part} ")


def test_main_passes(tmp_path, monkeypatch, capsys):
    assert check(monkeypatch, run_folder(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "target_ns = 0.97", "setup_slack_ps = 9.0", "hold_slack_ps = 44.6", "cell_area_um2 = 15190.2",
    ]


@pytest.mark.parametrize("report, message", [
    ("report_garbled.json", "6_report.json: not JSON"),
    ("report_no_hold.json", "6_report.json: no finish__timing__hold__ws"),
])
def test_main_fails_on_unreadable_metrics(tmp_path, monkeypatch, capsys, report, message):
    assert check(monkeypatch, run_folder(tmp_path, report)) == 1
    assert message in capsys.readouterr().err


def test_main_fails_on_missing_inputs(tmp_path, monkeypatch, capsys):
    assert check(monkeypatch, tmp_path / "none") == 1
    assert "6_report.json: No such file" in capsys.readouterr().err
    assert check(monkeypatch, run_folder(tmp_path), table=CASES / "table_no_versions.rst") == 1
    assert "no section Versions" in capsys.readouterr().err


def test_main_fails_on_other_flow(tmp_path, monkeypatch, capsys):
    assert check(monkeypatch, run_folder(tmp_path), flow="openroad 26Q3, yosys 0.69+post, ORFS 0123456789ab") == 1
    assert "installed flow 'openroad 26Q3" in capsys.readouterr().err


def test_loose_slack_listed_in_pending_is_printed_not_failed():
    found, misses = problems("report_loose.json", listed=True)
    assert found == [] and misses == ["setup slack 10.0 ps is 10 ps or more, so 0.97 ns is loose"]


def test_loose_row_left_in_pending_after_the_slack_is_tight_fails():
    found, misses = problems(listed=True)
    assert misses == [] and found == [
        "setup slack 9.0 ps is under 10 ps, so the row garf16x8_flops:closure:loose must leave signoff/pending"]


def test_listed_loose_row_still_fails_other_problems(tmp_path, monkeypatch, capsys):
    run = run_folder(tmp_path, "report_fanout.json")
    assert check(monkeypatch, run, pending=CASES / "pending_loose") == 1
    assert "max fanout violations 1" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, monkeypatch, capsys):
    assert check(monkeypatch, run_folder(tmp_path), pending=tmp_path / "none") == 1
    assert "no pending list" in capsys.readouterr().err
