"""LEF writer on a small drawn cell."""

import pytest

from drawing import METAL1, METAL1_PIN, METAL2, PR_BOUNDARY, VIA1, Sketch
from gadrix.lef import LefError, abstract, main

PINS = {"A": "input"}


def draw(path, *, boundary=True, label=True, extra=None):
    sketch = Sketch("tcell")
    if boundary:
        sketch.box(PR_BOUNDARY, 0, 0, 1.92, 3.78)

    # Rails, VDD with a strap down to the devices
    sketch.box(METAL1, 0, -0.22, 1.92, 0.22)
    sketch.box(METAL1_PIN, 0, -0.22, 1.92, 0.22)
    sketch.label("VSS", 0.96, 0)
    sketch.box(METAL1, 0, 3.56, 1.92, 4.0)
    sketch.box(METAL1, 0.33, 2.235, 0.59, 3.56)
    sketch.box(METAL1_PIN, 0, 3.56, 1.92, 4.0)
    sketch.label("VDD", 0.96, 3.78)

    # Pin A, up through Via1 to a Metal2 strip over the obstruction
    sketch.box(METAL1, 0.3, 1.2, 0.6, 2.0)
    sketch.box(METAL1_PIN, 0.3, 1.2, 0.6, 2.0)
    if label:
        sketch.label("A", 0.45, 1.6)
    sketch.box(VIA1, 0.355, 1.505, 0.545, 1.695)
    sketch.box(METAL2, 0.3, 1.4, 1.5, 1.8)

    # Obstruction in a subcell, which carries its own pin shape and text as the kit's PCells do
    device = sketch.child("tdevice")
    sketch.box(METAL1, 1.2, 1.2, 1.5, 2.0, cell=device)
    sketch.box(METAL1_PIN, 1.2, 1.2, 1.5, 2.0, cell=device)
    sketch.label("B", 1.35, 1.6, cell=device)

    # Floating via stack
    sketch.box(METAL1, 1.2, 2.4, 1.5, 2.9)
    sketch.box(VIA1, 1.26, 2.56, 1.45, 2.75)
    sketch.box(METAL2, 1.2, 2.4, 1.7, 2.9)

    if extra:
        extra(sketch)
    return sketch.save(path)


def sections(text):
    found, name, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
        elif words[:1] == ["OBS"]:
            name = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(name, {}).setdefault(layer, []).append(" ".join(words[1:5]))
    return found


def test_pins_and_obstructions(tmp_path):
    gds = draw(tmp_path / "tcell.gds")
    lef = tmp_path / "tcell.lef"
    assert main([str(gds), "--cell", "tcell", "--pins", "A:input", "-o", str(lef)]) == 0
    text = lef.read_text()

    assert "  SIZE 1.92 BY 3.78 ;" in text.splitlines()
    assert text.startswith("VERSION 5.8 ;")
    assert text.rstrip().endswith("END LIBRARY")
    assert sections(text) == {
        "A": {"Metal1": ["0.3 1.2 0.6 2"], "Metal2": ["0.3 1.4 1.5 1.8"]},
        "VDD": {"Metal1": ["0 3.56 1.92 4", "0.33 2.235 0.59 4"]},
        "VSS": {"Metal1": ["0 -0.22 1.92 0.22"]},
        "OBS": {
            "Metal1": ["1.2 1.2 1.5 2", "1.2 2.4 1.5 2.9"],
            "Via1": ["1.26 2.56 1.45 2.75"],
            "Metal2": ["1.2 2.4 1.7 2.9"],
        },
    }

    pin_a = text.split("  PIN A\n")[1].split("  END A\n")[0]
    assert "DIRECTION INPUT ;" in pin_a and "USE SIGNAL ;" in pin_a
    pin_vdd = text.split("  PIN VDD\n")[1].split("  END VDD\n")[0]
    assert "USE POWER ;" in pin_vdd and "SHAPE ABUTMENT ;" in pin_vdd


def test_same_gds_same_lef(tmp_path):
    gds = draw(tmp_path / "tcell.gds")
    assert abstract(gds, "tcell", PINS) == abstract(gds, "tcell", PINS)


def stray_port(sketch):
    sketch.box(METAL1_PIN, 1.2, 2.4, 1.5, 2.9)
    sketch.label("C", 1.35, 2.65)


def strap_to_vdd(sketch):
    sketch.box(METAL1, 0.4, 1.9, 0.5, 3.6)


def pin_off_metal(sketch):
    sketch.box(METAL1_PIN, 0.9, 0.6, 1.1, 0.9)
    sketch.label("Z", 1.0, 0.75)


@pytest.mark.parametrize(
    "options, pins, message",
    [
        ({"label": False}, PINS, "pin A has no"),
        ({"extra": stray_port}, PINS, "not in the pin list: C"),
        ({"boundary": False}, PINS, "no prBoundary"),
        ({"extra": strap_to_vdd}, PINS, "A and VDD are joined"),
        ({"extra": pin_off_metal}, {"A": "input", "Z": "output"}, "Z at .* is not on Metal1"),
    ],
    ids=["unlabelled pin", "unexpected port", "no boundary", "short", "label off metal"],
)
def test_broken_cell_fails(tmp_path, options, pins, message):
    gds = draw(tmp_path / "tcell.gds", **options)
    with pytest.raises(LefError, match=message):
        abstract(gds, "tcell", pins)


def test_cli_reports_failure(tmp_path, capsys):
    lef = tmp_path / "tcell.lef"
    assert main([str(tmp_path / "none.gds"), "--cell", "tcell", "-o", str(lef)]) != 0
    assert "no such GDS file" in capsys.readouterr().err
    assert not lef.exists()

    gds = draw(tmp_path / "tcell.gds")
    assert main([str(gds), "--cell", "other", "--pins", "A:input"]) != 0
    assert "no cell named other" in capsys.readouterr().err
