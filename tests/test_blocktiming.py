"""garf16x8's timing check: slacks at zero and just below, worst picks, bad reports, and timing.tcl on one bit."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from gadrix import blocktiming

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIODS = CASES / "blocktiming_periods.toml"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
SCRIPT = ROOT / "block" / "garf16x8" / "timing.tcl"
SDC = ROOT / "block" / "garf16x8" / "garf16x8.sdc"
KIT_LIBERTY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib" / \
    "sg13g2_stdcell_typ_1p20V_25C.lib"
LIBERTY = f"{KIT_LIBERTY} {ROOT / 'lib' / 'gadrix_typ_1p20V_25C.lib'}"


def check(capsys, *names, corners=CORNERS, pending=CASES / "blocktiming_pending_none"):
    arguments = [str(CASES / name) for name in names]
    status = blocktiming.main(arguments + ["--corners", *corners, "--periods", str(PERIODS), "--pending", str(pending)])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_committed_periods():
    assert blocktiming.read_periods(PERIODS, CORNERS) == {"typ_1p20V_25C": 770, "slow_1p08V_125C": 1261}


def test_print_periods(capsys):
    status = blocktiming.main(["--print-periods", "--periods", str(PERIODS), "--corners", *CORNERS])
    assert status == 0
    assert capsys.readouterr().out.split() == ["0.770", "1.261"]


def test_corner_without_a_period_fails(capsys):
    status = blocktiming.main(["--print-periods", "--periods", str(PERIODS), "--corners", "nokit_corner"])
    assert status == 1
    assert "no whole read_period_ps for nokit_corner" in capsys.readouterr().err


def test_both_corners_pass(capsys):
    status, out, err = check(capsys, "blocktiming_typ.txt", "blocktiming_slow.txt")
    assert status == 0, err
    assert "typ_1p20V_25C at 0.7700 ns: worst setup slack 0.0270 ns in group CLK" in out
    assert "slow_1p08V_125C at 1.2610 ns: worst hold slack 0.1285 ns beyond the 0.1000 ns margin" in out


def test_exactly_zero_passes(capsys):
    status, out, err = check(capsys, "blocktiming_typ_zero.txt", "blocktiming_slow_zero.txt")
    assert status == 0, err
    assert out.count("slack 0.0000 ns") == 4


@pytest.mark.parametrize("typical, slow, corner, kind", [
    ("blocktiming_typ_setup_below.txt", "blocktiming_slow.txt", "typ_1p20V_25C", "setup"),
    ("blocktiming_typ.txt", "blocktiming_slow_setup_below.txt", "slow_1p08V_125C", "setup"),
    ("blocktiming_typ_hold_below.txt", "blocktiming_slow.txt", "typ_1p20V_25C", "hold"),
    ("blocktiming_typ.txt", "blocktiming_slow_hold_below.txt", "slow_1p08V_125C", "hold"),
])
def test_just_below_zero_fails_at_either_corner(capsys, typical, slow, corner, kind):
    status, out, err = check(capsys, typical, slow)
    assert status == 1
    problems = [line for line in err.splitlines() if line.startswith("blocktiming: ")]
    assert len(problems) == 1
    assert problems[0].startswith(f"blocktiming: {corner}: {kind} slack -0.0010 ns")
    assert "in group CLK (1 endpoints below zero" in problems[0]


def test_reports_in_either_order(capsys):
    status, out, err = check(capsys, "blocktiming_slow_setup_below.txt", "blocktiming_typ.txt")
    assert status == 1
    assert "blocktiming: slow_1p08V_125C: setup slack -0.0010 ns" in err


@pytest.mark.parametrize("name, group, setup, hold", [
    ("blocktiming_typ.txt", "CLK", "0.0270", "0.0425"),
    ("blocktiming_typ_gating_worse.txt", "gated_clock", "0.0100", "0.0300"),
])
def test_worst_group_in_either_order(capsys, name, group, setup, hold):
    status, out, err = check(capsys, name, "blocktiming_slow.txt")
    assert status == 0, err
    assert f"typ_1p20V_25C at 0.7700 ns: worst setup slack {setup} ns in group {group}," in out
    assert f"typ_1p20V_25C at 0.7700 ns: worst hold slack {hold} ns beyond the 0.1000 ns margin in group {group}," in out


@pytest.mark.parametrize("name, problem", [
    ("blocktiming_no_corner.txt", "no corner line"),
    ("blocktiming_no_group.txt", "no path group at typ_1p20V_25C"),
    ("blocktiming_setup_only.txt", "no hold check in any path group at typ_1p20V_25C"),
    ("blocktiming_hold_only.txt", "no setup check in any path group at typ_1p20V_25C"),
    ("blocktiming_garbled.txt", "blocktiming_garbled.txt:6: cannot parse 'hold CLK slack 0.04Warning: path group'"),
    ("blocktiming_group_twice.txt", "setup of group CLK again"),
    ("blocktiming_absent.txt", "blocktiming_absent.txt: no report"),
])
def test_bad_report_fails(capsys, name, problem):
    status, out, err = check(capsys, name, "blocktiming_slow.txt")
    assert status == 1
    assert problem in err
    assert out == ""


def test_duplicated_corner_fails(capsys):
    status, out, err = check(capsys, "blocktiming_typ.txt", "blocktiming_typ_zero.txt")
    assert status == 1
    assert "corner typ_1p20V_25C again" in err


def test_missing_corner_fails(capsys):
    status, out, err = check(capsys, "blocktiming_typ.txt")
    assert status == 1
    assert "no report for slow_1p08V_125C" in err


def test_unlisted_corner_fails(capsys):
    status, out, err = check(capsys, "blocktiming_typ.txt", "blocktiming_slow.txt", corners=["typ_1p20V_25C"])
    assert status == 1
    assert "corner slow_1p08V_125C is not one of typ_1p20V_25C" in err


def test_other_period_fails(capsys):
    status, out, err = check(capsys, "blocktiming_typ_other_period.txt", "blocktiming_slow.txt")
    assert status == 1
    assert "typ_1p20V_25C: timed at 0.7720 ns, not the committed 770 ps" in err


# timing.tcl on one bit of the array, with the block's own SDC

def results(tmp_path, sdc_text=None):
    folder = tmp_path / "results"
    shutil.copytree(CASES / "blocktiming_block", folder)
    (folder / "6_final.sdc").write_text(SDC.read_text() if sdc_text is None else sdc_text)
    return folder


# sta writes the script's errors to standard output
def run(tmp_path, folder, **settings):
    names = ("RESULTS", "LIBERTY", "PERIOD", "CORNER", "HOLD_MARGIN", "REPORT")
    environment = {key: value for key, value in os.environ.items() if key not in names}
    environment |= {"RESULTS": str(folder), "LIBERTY": LIBERTY, "PERIOD": "0.770", "CORNER": "typ_1p20V_25C",
                    "HOLD_MARGIN": "0.1", "REPORT": str(tmp_path / "timing.txt")} | settings
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_on_one_bit(tmp_path):
    result = run(tmp_path, results(tmp_path), PERIOD="0.200")
    assert result.returncode == 0, result.stdout + result.stderr
    report = blocktiming.read_report(tmp_path / "timing.txt")
    assert (report.corner, report.period, report.hold_margin) == ("typ_1p20V_25C", 0.2, 0.1)
    setup = report.worst("setup")
    assert setup.slack < 0 and setup.violating > 0
    assert "Path Type: max" in result.stdout and "clock uncertainty" in result.stdout


def test_script_without_the_exception_fails(tmp_path):
    text = SDC.read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("set_multicycle_path -setup"))
    assert kept != text
    result = run(tmp_path, results(tmp_path, kept))
    assert result.returncode == 1
    assert "the two-cycle exception does not hold at column0_rd/D: setup" in result.stdout + result.stderr


@pytest.mark.parametrize("name", ["PERIOD", "HOLD_MARGIN", "CORNER"])
def test_script_without_a_setting_fails(tmp_path, name):
    result = run(tmp_path, results(tmp_path), **{name: None})
    assert result.returncode == 1
    assert f"timing.tcl: {name} is not set" in result.stdout + result.stderr


def test_script_without_parasitics_fails(tmp_path):
    folder = results(tmp_path)
    (folder / "6_final.spef").unlink()
    result = run(tmp_path, folder)
    assert result.returncode == 1
    assert "timing.tcl: cannot read" in result.stdout + result.stderr
    assert not (tmp_path / "timing.txt").exists()


def test_script_with_an_unconstrained_output_fails(tmp_path):
    text = SDC.read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("set_output_delay"))
    assert kept != text
    result = run(tmp_path, results(tmp_path, kept))
    assert result.returncode == 1
    assert "timing.tcl: unconstrained endpoints" in result.stdout + result.stderr


# a corner listed in signoff/pending prints its violations and passes; its row must go once nothing fails there

def test_listed_corner_prints_its_violation(capsys, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("garf16x8:timing:typ_1p20V_25C   the RD outputs at the read period\n")
    status, out, err = check(capsys, "blocktiming_typ_setup_below.txt", "blocktiming_slow.txt", pending=pending)
    assert status == 0, err
    assert "blocktiming: listed in signoff/pending: typ_1p20V_25C: setup slack -0.0010 ns" in out

    status, out, err = check(capsys, "blocktiming_typ.txt", "blocktiming_slow_setup_below.txt", pending=pending)
    assert status == 1
    assert "blocktiming: slow_1p08V_125C: setup slack -0.0010 ns" in err


def test_listed_corner_without_a_violation_fails(capsys, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("garf16x8:timing:slow_1p08V_125C   a row left behind\n")
    status, out, err = check(capsys, "blocktiming_typ.txt", "blocktiming_slow.txt", pending=pending)
    assert status == 1
    assert "the row garf16x8:timing:slow_1p08V_125C must leave signoff/pending" in err


def test_listed_corner_still_fails_on_hold(capsys, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("garf16x8:timing:typ_1p20V_25C   the RD outputs at the read period\n")
    status, out, err = check(capsys, "blocktiming_typ_hold_below.txt", "blocktiming_slow.txt", pending=pending)
    assert status == 1
    assert "blocktiming: typ_1p20V_25C: hold slack -0.0010 ns" in err
    assert "must leave signoff/pending" in err


def test_missing_pending_list_fails(capsys, tmp_path):
    status, out, err = check(capsys, "blocktiming_typ.txt", "blocktiming_slow.txt", pending=tmp_path / "absent")
    assert status == 1
    assert "no pending list" in err
