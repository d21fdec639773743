"""Like-diffusion spacing on drawn device pairs."""

import pytest

from drawing import ACTIV, CONT, GATPOLY, METAL1, PSD, Sketch
from gadrix.spacing import SpacingError, main, pair_spacing


def device(sketch, net, x, y=0.0, p_type=False):
    """Activ with a gate across it; only the left source/drain is contacted and labelled."""
    sketch.box(ACTIV, x, y, x + 0.9, y + 1.0)
    sketch.box(GATPOLY, x + 0.35, y - 0.2, x + 0.5, y + 1.2)
    sketch.box(CONT, x + 0.1, y + 0.42, x + 0.26, y + 0.58)
    sketch.box(METAL1, x + 0.05, y + 0.35, x + 0.31, y + 0.65)
    sketch.label(net, x + 0.18, y + 0.5)
    if p_type:
        sketch.box(PSD, x - 0.2, y - 0.3, x + 1.1, y + 1.3)


def two_pairs(path):
    # A's uncontacted right piece sits closer to B than the gap measured
    sketch = Sketch("tpair")
    device(sketch, "A", 0.0)
    device(sketch, "B", 0.35 + 2.345)
    device(sketch, "C", 0.0, y=2.0, p_type=True)
    device(sketch, "D", 0.35 + 3.1, y=2.0, p_type=True)
    return sketch.save(path)


def test_hand_figure(tmp_path):
    gds = two_pairs(tmp_path / "tpair.gds")
    rows = pair_spacing(gds, "tpair", [("A", "B")])
    assert [row[:3] for row in rows] == [("A", "B", "n")]
    assert rows[0][3] == pytest.approx(2.345, abs=1e-3)


def test_least_pair_in_either_order(tmp_path, capsys):
    gds = str(two_pairs(tmp_path / "tpair.gds"))
    assert main([gds, "--cell", "tpair", "--pair", "A", "B", "--pair", "C", "D"]) == 0
    forward = capsys.readouterr().out.splitlines()
    assert forward == ["A B n_um = 2.345", "C D p_um = 3.100", "pair_um = 2.345"]

    assert main([gds, "--cell", "tpair", "--pair", "D", "C", "--pair", "B", "A"]) == 0
    backward = capsys.readouterr().out.splitlines()
    assert backward[-1] == "pair_um = 2.345"


@pytest.mark.parametrize(
    "pair, message",
    [
        (("A", "Z"), "net Z has no"),
        (("A", "Q"), "label Q at .* is not on Metal1"),
        (("A", "C"), "share no diffusion type"),
    ],
    ids=["no label", "label off metal", "unlike diffusion"],
)
def test_unmapped_net_fails(tmp_path, pair, message):
    sketch = Sketch("tpair")
    device(sketch, "A", 0.0)
    device(sketch, "C", 3.0, p_type=True)
    sketch.label("Q", 5.0, 5.0)
    gds = sketch.save(tmp_path / "tpair.gds")
    with pytest.raises(SpacingError, match=message):
        pair_spacing(gds, "tpair", [pair])


def test_cli_reports_failure(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds"), "--cell", "tpair", "--pair", "A", "B"]) != 0
    assert "no such GDS file" in capsys.readouterr().err
