"""Rate bench verdicts after signoff."""

import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from gadrix import clockhand, ratecheck
from gadrix.ratecheck import CheckError
from references import committed_rates

CASES = Path(__file__).parent / "cases" / "rates"
SUMMARY = CASES / "summary"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"


def access(measured, sta=1.0):
    return {"flops_read_access_ns": measured, "flops_sta_typ_read_access_ns": sta}


@pytest.mark.parametrize("measured, ok", [(1.151, False), (1.149, True), (0.849, False), (0.851, True)])
def test_access_tolerance(measured, ok):
    assert ratecheck.check_access(access(measured))[0] is ok


@pytest.mark.parametrize("measured, ok", [(125.1, False), (124.9, True), (74.9, False), (75.1, True)])
def test_clock_tolerance(measured, ok):
    passed, text = ratecheck.check_clock(measured, 100.0, 1)
    assert passed is ok
    assert "words all ones" in text


@pytest.mark.parametrize("kind", ["read", "write"])
@pytest.mark.parametrize("measured, ok", [(1.251, False), (1.249, True), (0.749, False), (0.751, True)])
def test_period_tolerance(kind, measured, ok):
    summary = {f"flops_{kind}_period_ns": measured, f"flops_sta_typ_{kind}_period_ns": 1.0}
    assert ratecheck.check_period(summary, kind)[0] is ok


@pytest.mark.parametrize("measured, ok", [(1001.1, False), (1000.9, True), (998.9, False), (999.1, True)])
def test_area_tolerance(measured, ok):
    assert ratecheck.check_area({"flops_area_um2": measured}, 1000.0)[0] is ok


def test_reference_must_be_positive():
    with pytest.raises(CheckError, match="not positive"):
        ratecheck.check_access(access(0.9, 0.0))


def test_read_summary():
    summary = ratecheck.read_summary(SUMMARY, TYPICAL)
    assert summary["problems"] == 0
    assert ratecheck.figure(summary, "flops_area_um2", TYPICAL) == 9876.5


@pytest.mark.parametrize("folder, corner, message", [
    (SUMMARY, "nokit", "left no summary at nokit"),
    (CASES, "summary_garbled", "summary_garbled.toml"),
    (CASES, "summary_text", "every entry must be a number"),
])
def test_read_summary_fails(folder, corner, message):
    with pytest.raises(CheckError, match=message):
        ratecheck.read_summary(folder, corner)


def test_figure_missing_name_raises():
    with pytest.raises(CheckError, match="has no flops_write_period_ns"):
        ratecheck.figure(access(0.9), "flops_write_period_ns", TYPICAL)


def test_flow_area_missing_key_fails(tmp_path):
    report = tmp_path / "6_report.json"
    report.write_text('{"finish__timing__setup__ws": 0.1}')
    with pytest.raises(CheckError, match="finish__design__instance__area"):
        ratecheck.flow_area(report)


def test_sta_figures_come_from_the_path_report():
    found = ratecheck.sta_figures(CASES / "paths.txt")
    # the report's worst access is RA[3] to RD[7] rising; the read period is the greater of read and read after write
    assert found == {"flops_sta_typ_read_access_ns": 0.744, "flops_sta_typ_read_period_ns": 0.8025,
                     "flops_sta_typ_write_period_ns": 0.6951}


def test_sta_figures_garbled_report_fails(tmp_path):
    report = tmp_path / "paths.txt"
    report.write_text((CASES / "paths.txt").read_text().replace("access RA[0] RD[0] rise 0.7000", "access RA[0] RD[0] rise x"))
    with pytest.raises(CheckError, match="unreadable line"):
        ratecheck.sta_figures(report)


def run_main(monkeypatch, summaries, tmp_path, netlist=CASES / "block.spice"):
    calls = []

    def hand_sum(verilog, liberty, netlist, top, value, slew_ns):
        calls.append((top, value, slew_ns))
        return SimpleNamespace(total_ff=[400.0, 420.0][value])

    monkeypatch.setattr(clockhand, "hand_sum", hand_sum)
    code = ratecheck.main([str(summaries), "--paths", str(CASES / "paths.txt"), "--verilog", str(CASES / "cells.v"),
                           "--liberty", str(tmp_path / "typ.lib"), "--netlist", str(netlist),
                           "--report", str(CASES / "report.json"), "--limits", str(CASES / "limits.toml")])
    if code == 0 or calls:
        assert calls == [("garf16x8_flops", 0, 0.1), ("garf16x8_flops", 1, 0.1)]
    return code


def test_main_on_a_committed_reference_passes(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, committed_rates(tmp_path, commit="0123abc"), tmp_path) == 0
    out = capsys.readouterr().out
    assert "committed figures of" in out and "measured at 0123abc" in out
    assert out.splitlines()[-1] == "ratecheck: pass"


def test_main_on_a_committed_reference_with_another_netlist_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "block.spice"
    netlist.write_text((CASES / "block.spice").read_text().replace("C0 CLK VSS 4.487f", "C0 CLK VSS 4.488f"))
    assert run_main(monkeypatch, committed_rates(tmp_path, commit="0123abc"), tmp_path, netlist) == 1
    assert "measure again with `make baseline-rates`" in capsys.readouterr().err


def test_main_fails_on_a_corner_with_problems(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, SUMMARY, tmp_path) == 1
    out = capsys.readouterr().out
    assert f"rate bench at {SLOW}: 1 problems" in out
    assert f"rate bench at {TYPICAL}: committed periods hold" in out
    assert out.splitlines()[-1] == "ratecheck: FAIL"


def test_main_passes_when_every_corner_holds(monkeypatch, tmp_path, capsys):
    summaries = tmp_path / "summary"
    shutil.copytree(SUMMARY, summaries)
    slow = summaries / f"{SLOW}.toml"
    slow.write_text(slow.read_text().replace("problems = 1", "problems = 0"))
    assert run_main(monkeypatch, summaries, tmp_path) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ratecheck: pass"


def test_main_missing_summary_fails(monkeypatch, tmp_path, capsys):
    summaries = tmp_path / "summary"
    summaries.mkdir()
    shutil.copy(SUMMARY / f"{TYPICAL}.toml", summaries)
    monkeypatch.setattr(clockhand, "hand_sum", lambda *args: SimpleNamespace(total_ff=400.0))
    code = ratecheck.main([str(summaries), "--paths", str(CASES / "paths.txt"), "--verilog", str(CASES / "cells.v"),
                           "--liberty", str(tmp_path / "typ.lib"), "--netlist", str(CASES / "block.spice"),
                           "--report", str(CASES / "report.json"), "--limits", str(CASES / "limits.toml")])
    assert code == 1
    assert f"left no summary at {SLOW}" in capsys.readouterr().err
