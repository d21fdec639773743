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

    def hand_sum(verilog, liberty, netlist, top, value, slew_ns, ports):
        calls.append((top, value, slew_ns, ports))
        return SimpleNamespace(total_ff=[400.0, 420.0][value])

    monkeypatch.setattr(clockhand, "hand_sum", hand_sum)
    code = ratecheck.main([str(summaries), "--paths", str(CASES / "paths.txt"), "--verilog", str(CASES / "cells.v"),
                           "--liberty", str(tmp_path / "typ.lib"), "--netlist", str(netlist),
                           "--report", str(CASES / "report.json"), "--limits", str(CASES / "limits.toml")])
    if code == 0 or calls:
        assert calls == [("garf16x8_flops", 0, 0.1, None), ("garf16x8_flops", 1, 0.1, None)]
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


# garf16x8: read access on the bench's worst path, area and clock charge, no periods

GARF_SUMMARY = CASES / "garf_summary"
ACCESS = CASES.parent / "readpath_access.txt"


def garf_summaries(tmp_path, edits=None, drop=None, corner=TYPICAL):
    folder = tmp_path / "garf"
    shutil.copytree(GARF_SUMMARY, folder)
    path = folder / f"{corner}.toml"
    lines = path.read_text().splitlines()
    for name, value in (edits or {}).items():
        lines = [f"{name} = {value}" if line.split(" = ")[0] == name else line for line in lines]
    lines = [line for line in lines if line.split(" = ")[0] != drop]
    path.write_text("\n".join(lines) + "\n")
    return folder


def run_garf(monkeypatch, figures, access=ACCESS, hand=(1200.0, 1248.0)):
    calls = []

    def hand_sum(verilog, liberty, netlist, top, value, slew_ns, ports):
        calls.append((top, liberty, value, ports))
        return SimpleNamespace(total_ff=hand[value])

    monkeypatch.setattr(clockhand, "hand_sum", hand_sum)
    code = ratecheck.main([str(figures), "--access", str(access), "--verilog", str(CASES / "cells.v"),
                           "--liberty", "kit.lib", "--liberty", "gadrix.lib", "--netlist", str(CASES / "block.spice"),
                           "--report", str(CASES / "report.json"), "--limits", str(CASES / "limits.toml"),
                           "--top", "garf16x8", "--prefix", "garf"])
    if code == 0:
        # the quiet tail holds WE low and the write sequence's last WA, WD and RA
        ports = {"WE": 0, "WA": 11, "WD": 0xF0, "RA": 0}
        liberty = [Path("kit.lib"), Path("gadrix.lib")]
        assert calls == [("garf16x8", liberty, 0, ports), ("garf16x8", liberty, 1, ports)]
    return code


def test_garf_main_passes(monkeypatch, tmp_path, capsys):
    assert run_garf(monkeypatch, GARF_SUMMARY) == 0
    out = capsys.readouterr().out
    assert "RA[0] to column3_rd/D fall" in out and "0.6400 ns" in out
    assert "OpenSTA has no period report for garf16x8" in out
    assert "hand sum 1248.0 fF" in out
    assert out.splitlines()[-1] == "ratecheck: pass"


@pytest.mark.parametrize("measured, ok", [(0.7031, False), (0.7029, True), (0.5195, False), (0.5197, True)])
def test_garf_access_tolerance(monkeypatch, tmp_path, capsys, measured, ok):
    # 15% either side of OpenSTA's 0.6113 ns is 0.70300 and 0.51961 ns
    summaries = garf_summaries(tmp_path, {"garf_read_access_ns": measured})
    assert run_garf(monkeypatch, summaries) == (0 if ok else 1)
    assert capsys.readouterr().out.splitlines()[-1] == f"ratecheck: {'pass' if ok else 'FAIL'}"


@pytest.mark.parametrize("name, measured, ok", [
    ("garf_clock_cap_zeros_fF", 1500.2, False), ("garf_clock_cap_zeros_fF", 1499.8, True),
    ("garf_clock_cap_zeros_fF", 899.8, False), ("garf_clock_cap_zeros_fF", 900.2, True),
    ("garf_clock_cap_ones_fF", 1560.2, False), ("garf_clock_cap_ones_fF", 935.8, False),
])
def test_garf_clock_tolerance(monkeypatch, tmp_path, capsys, name, measured, ok):
    # the hand sums are 1200 and 1248 fF, so 25% either side is 900 to 1500 and 936 to 1560 fF
    summaries = garf_summaries(tmp_path, {name: measured})
    assert run_garf(monkeypatch, summaries) == (0 if ok else 1)
    assert capsys.readouterr().out.splitlines()[-1] == f"ratecheck: {'pass' if ok else 'FAIL'}"


@pytest.mark.parametrize("measured, ok", [(9879.9, False), (9879.8, True), (9860.1, False), (9860.2, True)])
def test_garf_area_tolerance(monkeypatch, tmp_path, capsys, measured, ok):
    # the flow's report gives 9870 um2, and 0.1% of it is 9.87 um2
    summaries = garf_summaries(tmp_path, {"garf_area_um2": measured})
    assert run_garf(monkeypatch, summaries) == (0 if ok else 1)
    assert capsys.readouterr().out.splitlines()[-1] == f"ratecheck: {'pass' if ok else 'FAIL'}"


def test_garf_path_figure_from_another_route_fails(monkeypatch, tmp_path, capsys):
    summaries = garf_summaries(tmp_path, {"garf_sta_typ_path_access_ns": 0.6118})
    assert run_garf(monkeypatch, summaries) == 1
    assert "0.6118 ns is none of OpenSTA's arrivals" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["garf_read_access_ns", "garf_sta_typ_path_access_ns", "garf_area_um2",
                                  "garf_clock_cap_zeros_fF", "garf_clock_cap_ones_fF", "problems"])
def test_garf_missing_figure_fails(monkeypatch, tmp_path, capsys, name):
    assert run_garf(monkeypatch, garf_summaries(tmp_path, drop=name)) == 1
    assert f"has no {name}" in capsys.readouterr().err


def test_garf_missing_summary_fails(monkeypatch, tmp_path, capsys):
    summaries = garf_summaries(tmp_path)
    (summaries / f"{SLOW}.toml").unlink()
    assert run_garf(monkeypatch, summaries) == 1
    assert f"left no summary at {SLOW}" in capsys.readouterr().err


def test_garf_garbled_summary_fails(monkeypatch, tmp_path, capsys):
    summaries = garf_summaries(tmp_path)
    shutil.copy(CASES / "summary_garbled.toml", summaries / f"{TYPICAL}.toml")
    assert run_garf(monkeypatch, summaries) == 1
    assert f"{TYPICAL}.toml" in capsys.readouterr().err


def test_garf_problems_at_a_corner_fail(monkeypatch, tmp_path, capsys):
    assert run_garf(monkeypatch, garf_summaries(tmp_path, {"problems": 2}, corner=SLOW)) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ratecheck: FAIL"


def test_garf_needs_the_summaries_folder(monkeypatch, tmp_path, capsys):
    assert run_garf(monkeypatch, committed_rates(tmp_path)) == 1
    assert "no folder of the rate bench's summaries" in capsys.readouterr().err


def test_garf_missing_access_report_fails(monkeypatch, tmp_path, capsys):
    assert run_garf(monkeypatch, GARF_SUMMARY, access=tmp_path / "access.txt") == 1
    assert "no access report" in capsys.readouterr().err


def test_garf_garbled_access_report_fails(monkeypatch, tmp_path, capsys):
    access = tmp_path / "access.txt"
    access.write_text(ACCESS.read_text().replace("fall 0.6113", "fall 0.61l3"))
    assert run_garf(monkeypatch, GARF_SUMMARY, access=access) == 1
    assert "unreadable line" in capsys.readouterr().err


def test_paths_and_access_together_are_refused(capsys):
    with pytest.raises(SystemExit):
        ratecheck.main(["figures", "--paths", "paths.txt", "--access", "access.txt", "--verilog", "a.v",
                        "--liberty", "a.lib", "--netlist", "a.spice", "--report", "report.json"])
    assert "not allowed with argument" in capsys.readouterr().err
