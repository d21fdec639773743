"""Committed references: the netlist hash, reading a reference and a release's exact comparison."""

from pathlib import Path

import pytest

from gadrix import reference
from gadrix.reference import ReferenceError

CASES = Path(__file__).parent / "cases" / "reference"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CORNERS = [TYPICAL, SLOW]
REQUIRED = ["flops_read_access_ns", "flops_area_um2"]
FIGURES = {TYPICAL: {"flops_read_access_ns": 0.929194, "flops_area_um2": 15968.5},
           SLOW: {"flops_read_access_ns": 1.51044, "flops_area_um2": 15968.5}}


def text(figures=FIGURES, cost=None):
    return reference.reference_text(reference.netlist_sha256(CASES / "netlist.spice"), "0123456789ab",
                                    "make baseline-rates", figures, cost or {TYPICAL: {"flops_seconds_per_ns": 79.7}},
                                    ["two corners, two figures each"])


def written(tmp_path, content, name="rates.toml"):
    path = tmp_path / name
    path.write_text(content)
    return path


def test_comment_with_a_path_or_date_leaves_the_hash():
    assert (reference.netlist_sha256(CASES / "netlist_other_path.spice")
            == reference.netlist_sha256(CASES / "netlist.spice"))


def test_one_capacitor_changes_the_hash():
    assert (reference.netlist_sha256(CASES / "netlist_one_capacitor.spice")
            != reference.netlist_sha256(CASES / "netlist.spice"))


@pytest.mark.parametrize("name, message", [("netlist_comments.spice", "nothing but comments"),
                                           ("nokit.spice", "no extracted netlist")])
def test_unusable_netlist_fails(name, message):
    with pytest.raises(ReferenceError, match=message):
        reference.netlist_sha256(CASES / name)


def test_reference_reads_back(tmp_path):
    found = reference.read_reference(written(tmp_path, text()), CORNERS, REQUIRED)
    assert found.figures == FIGURES
    assert found.cost == {TYPICAL: {"flops_seconds_per_ns": 79.7}}
    assert (found.commit, found.command) == ("0123456789ab", "make baseline-rates")
    assert reference.check_hash(found, CASES / "netlist.spice", "make baseline-rates") == found.sha256


def test_other_netlist_fails_naming_both_hashes_and_the_target(tmp_path):
    found = reference.read_reference(written(tmp_path, text()), CORNERS, REQUIRED)
    other = reference.netlist_sha256(CASES / "netlist_one_capacitor.spice")
    with pytest.raises(ReferenceError) as error:
        reference.check_hash(found, CASES / "netlist_one_capacitor.spice", "make baseline-rates")
    assert found.sha256 in str(error.value) and other in str(error.value)
    assert "measure again with `make baseline-rates`" in str(error.value)


def without_line(content, start):
    lines = content.splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith(start))


@pytest.mark.parametrize("change, message", [
    (lambda content: content.replace("flops_area_um2 = 15968.5\n\n[cost", "\n[cost"),
     f"{SLOW} has no flops_area_um2"),
    (lambda content: content[:content.index(f"[{SLOW}]")] + content[content.index("[cost."):],
     f"no figures for {SLOW}"),
    (lambda content: without_line(content, "netlist_sha256"), "no netlist_sha256"),
    (lambda content: content.replace('netlist_sha256 = "', 'netlist_sha256 = "x'), "is not a sha256"),
    (lambda content: without_line(content, "commit ="), "no commit"),
    (lambda content: content.replace("flops_area_um2 = 15968.5\n\n[slow", "flops_area_um2 = 15968.5 um2\n\n[slow"),
     "Invalid|Expected|expected"),
    (lambda content: content.replace("flops_read_access_ns = 1.51044", 'flops_read_access_ns = "1.51044"'),
     "not a number"),
    (lambda content: content.split("\n", 1)[1], "does not say what generated it"),
    (lambda content: content + "\n[nokit]\nflops_area_um2 = 1\n", "unexpected entries nokit"),
])
def test_incomplete_or_garbled_reference_fails(tmp_path, change, message):
    with pytest.raises(ReferenceError, match=message):
        reference.read_reference(written(tmp_path, change(text())), CORNERS, REQUIRED)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(ReferenceError, match="no committed reference"):
        reference.read_reference(tmp_path / "rates.toml", CORNERS, REQUIRED)


def changed(corner, name, value):
    figures = {key: dict(table) for key, table in FIGURES.items()}
    figures[corner][name] = value
    return figures


@pytest.mark.parametrize("first, second", [(FIGURES, changed(SLOW, "flops_read_access_ns", 1.51045)),
                                           (changed(SLOW, "flops_read_access_ns", 1.51045), FIGURES)])
def test_release_comparison_finds_a_changed_figure_in_either_order(tmp_path, first, second):
    committed = reference.read_reference(written(tmp_path, text(first), "a.toml"), CORNERS, REQUIRED)
    fresh = reference.read_reference(written(tmp_path, text(second), "b.toml"), CORNERS, REQUIRED)
    found = reference.differences(committed, fresh)
    assert len(found) == 1 and found[0].startswith(f"{SLOW}.flops_read_access_ns")


def test_release_comparison_ignores_costs_and_finds_lost_figures(tmp_path):
    committed = reference.read_reference(written(tmp_path, text(), "a.toml"), CORNERS, REQUIRED)
    slower = reference.read_reference(written(tmp_path, text(cost={TYPICAL: {"flops_seconds_per_ns": 90.0}}), "b.toml"),
                                      CORNERS, REQUIRED)
    assert reference.differences(committed, slower) == []
    fewer = {TYPICAL: FIGURES[TYPICAL], SLOW: {"flops_read_access_ns": 1.51044}}
    lost = reference.read_reference(written(tmp_path, text(fewer), "c.toml"), CORNERS, ["flops_read_access_ns"])
    assert reference.differences(committed, lost) == [f"{SLOW}.flops_area_um2: only in the committed measurement"]


def test_write_and_compare_commands(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(reference, "head_commit", lambda: "0123456789ab")
    summaries = []
    for corner in CORNERS:
        lines = [f"{name} = {value}" for name, value in FIGURES[corner].items()]
        summaries += ["--corner", corner, str(written(tmp_path, "\n".join(lines + ["problems = 0",
                                                                                   "flops_seconds_per_ns = 80"]),
                                                      f"{corner}.toml"))]
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    for output in (first, second):
        assert reference.main(["write", str(output), "--netlist", str(CASES / "netlist.spice"), *summaries,
                               "--require-zero", "problems", "--cost", "flops_seconds_per_ns",
                               "--command", "make baseline-rates"]) == 0
    found = reference.read_reference(first, CORNERS, REQUIRED)
    assert found.figures == FIGURES and found.cost[SLOW] == {"flops_seconds_per_ns": 80.0}
    assert reference.main(["compare", str(first), str(second)]) == 0
    second.write_text(second.read_text().replace("flops_area_um2 = 15968.5", "flops_area_um2 = 15968.6", 1))
    assert reference.main(["compare", str(first), str(second)]) == 1
    assert f"{TYPICAL}.flops_area_um2: 15968.6, committed 15968.5" in capsys.readouterr().err


@pytest.mark.parametrize("count, code", [(0, 0), (1, 1), (None, 1)])
def test_write_requires_a_zero_count(tmp_path, monkeypatch, count, code):
    monkeypatch.setattr(reference, "head_commit", lambda: "0123456789ab")
    summaries = []
    for corner in CORNERS:
        lines = [f"{name} = {value}" for name, value in FIGURES[corner].items()]
        if count is not None:
            lines.append(f"undecided_runs = {count}")
        summaries += ["--corner", corner, str(written(tmp_path, "\n".join(lines), f"{corner}.toml"))]
    output = tmp_path / "kit.toml"
    assert reference.main(["write", str(output), "--netlist", str(CASES / "netlist.spice"), *summaries,
                           "--require-zero", "undecided_runs", "--command", "make strike-reference"]) == code
    assert output.exists() is (code == 0)
    if code == 0:
        assert reference.read_reference(output, CORNERS, REQUIRED).figures == FIGURES


def test_guarded_needs_a_locked_corner_and_every_one(tmp_path):
    limits = Path(__file__).parent / "cases" / "rates" / "limits.toml"
    path = written(tmp_path, text())
    found, digest = reference.guarded(path, CASES / "netlist.spice", limits, SLOW, REQUIRED, "make baseline-rates")
    assert digest == found.sha256
    with pytest.raises(ReferenceError, match="nokit is not a corner"):
        reference.guarded(path, CASES / "netlist.spice", limits, "nokit", REQUIRED, "make baseline-rates")
    typical_only = written(tmp_path, text({TYPICAL: FIGURES[TYPICAL]}), "typical.toml")
    with pytest.raises(ReferenceError, match=f"no figures for {SLOW}"):
        reference.guarded(typical_only, CASES / "netlist.spice", limits, TYPICAL, REQUIRED, "make baseline-rates")
