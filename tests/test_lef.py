"""LEF writer on a small drawn cell."""

import os
import re
from pathlib import Path

import pytest

from drawing import ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL2, PR_BOUNDARY, VIA1, Sketch
from gadrix.lef import (METAL1_TEXT, LefError, abstract, antenna_areas, describe, macro_areas, main, open_cell,
                        pin_seeds, stack_regions, top_labels, uncovered)

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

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
        "A": {"Metal1": ["0.3 1.2 0.6 2"], "Via1": ["0.355 1.505 0.545 1.695"], "Metal2": ["0.3 1.4 1.5 1.8"]},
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


# Every cut in a pin or in OBS

def without_lines(text, section, layer):
    """The LEF text with the RECTs of one layer in one section left out."""
    kept, current, skipping = [], None, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
        elif words[:1] == ["OBS"]:
            current = "OBS"
        if words[:1] == ["LAYER"]:
            skipping = current == section and words[1] == layer
            if skipping:
                continue
        elif words[:1] != ["RECT"]:
            skipping = False
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def left_out(gds, text):
    """What the LEF text leaves out of the drawn cell, as the writer reports it."""
    _, cell = open_cell(gds, "tcell", LefError)
    return describe(uncovered(cell, text, stack_regions(cell)), cell.layout().dbu)


def test_cut_under_a_pin_strap_is_in_the_port(tmp_path):
    gds = draw(tmp_path / "tcell.gds")
    text = abstract(gds, "tcell", PINS)
    assert left_out(gds, text) == ""
    assert left_out(gds, without_lines(text, "A", "Via1")) == "1 Via1 shape(s) at (0.450, 1.600)"


def test_obstruction_cut_left_out_fails(tmp_path):
    gds = draw(tmp_path / "tcell.gds")
    text = without_lines(abstract(gds, "tcell", PINS), "OBS", "Via1")
    assert left_out(gds, text) == "1 Via1 shape(s) at (1.355, 2.655)"


def upper_stack(sketch):
    sketch.box(METAL1, 0.9, 0.6, 1.1, 0.9)
    sketch.box((29, 0), 0.355, 1.505, 0.545, 1.695)
    sketch.box((30, 0), 0.3, 1.4, 0.6, 1.8)


def test_upper_layers_follow_the_pin(tmp_path):
    gds = draw(tmp_path / "tcell.gds", extra=upper_stack)
    found = sections(abstract(gds, "tcell", PINS))
    assert found["A"]["Via2"] == ["0.355 1.505 0.545 1.695"]
    assert found["A"]["Metal3"] == ["0.3 1.4 0.6 1.8"]
    assert "0.9 0.6 1.1 0.9" in found["OBS"]["Metal1"]


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    gds = draw(tmp_path / "tcell.gds")
    text = abstract(gds, "tcell", PINS)

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    assert main([str(garbled), "--cell", "tcell", "--pins", "A:input"]) != 0
    assert "cannot read" in capsys.readouterr().err
    with pytest.raises(LefError, match="cannot read"):
        abstract(garbled, "tcell", PINS)

    with pytest.raises(LefError, match="cannot read 'RECT 0.3 1.2 zero 2 ;'"):
        left_out(gds, text.replace("RECT 0.3 1.2 0.6 2 ;", "RECT 0.3 1.2 zero 2 ;"))
    with pytest.raises(LefError, match="no MACRO tcell"):
        left_out(gds, text.replace("MACRO tcell", "MACRO other"))


# Antenna figures

def device(sketch):
    # one NMOS, 0.5 um wide and 0.13 um long, gate on A and drain on Y
    sketch.box(ACTIV, 0.2, 2.2, 1.0, 2.7)
    sketch.box(GATPOLY, 0.535, 2.02, 0.665, 2.88)
    sketch.box(GATPOLY, 0.5, 1.9, 0.7, 2.02)
    sketch.box(CONT, 0.52, 1.92, 0.68, 2.08)
    sketch.box(METAL1, 0.45, 1.85, 0.6, 2.0)
    sketch.box(CONT, 0.77, 2.37, 0.93, 2.53)
    sketch.box(METAL1, 0.75, 2.3, 0.95, 3.0)
    sketch.box(METAL1_PIN, 0.75, 2.3, 0.95, 3.0)
    sketch.label("Y", 0.85, 2.8)


def test_antenna_figures_of_a_drawn_device(tmp_path):
    gds = draw(tmp_path / "tcell.gds", extra=device)
    text = abstract(gds, "tcell", {"A": "input", "Y": "output"})
    pin_a = text.split("  PIN A\n")[1].split("  END A\n")[0]
    pin_y = text.split("  PIN Y\n")[1].split("  END Y\n")[0]

    # gate 0.5 by 0.13 um; drain 0.5 um wide from the gate edge at 0.665 to the end at 1.0
    assert "ANTENNAGATEAREA 0.065 LAYER Metal1 ;" in pin_a
    assert "ANTENNAGATEAREA 0.065 LAYER Metal2 ;" in pin_a
    assert "ANTENNADIFFAREA" not in pin_a
    assert "ANTENNADIFFAREA 0.1675 LAYER Metal1 ;" in pin_y
    assert "ANTENNAGATEAREA" not in pin_y


KIT_CELLS = ["sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_ebufn_2", "sg13g2_mux2_1", "sg13g2_dfrbpq_1"]


def kit_antennas(lef_text, cell):
    body = re.search(rf"^MACRO {cell}$(.*?)^END {cell}$", lef_text, re.MULTILINE | re.DOTALL).group(1)
    figures = {}
    for pin, pin_body in re.findall(r"^  PIN (\S+)$(.*?)^  END \1$", body, re.MULTILINE | re.DOTALL):
        if pin in ("VDD", "VSS"):
            continue
        gate = re.findall(r"ANTENNAGATEAREA ([0-9.]+)", pin_body)
        diffusion = re.findall(r"ANTENNADIFFAREA ([0-9.]+)", pin_body)
        figures[pin] = (float(gate[0]) if gate else 0.0, float(diffusion[0]) if diffusion else 0.0)
    return figures


@pytest.mark.parametrize("cell_name", KIT_CELLS)
def test_antenna_figures_match_the_kit_lef(cell_name):
    """The kit's own LEF is the second measurement: same figures from the kit's GDS."""
    expected = kit_antennas((KIT / "lef" / "sg13g2_stdcell.lef").read_text(), cell_name)
    _, cell = open_cell(KIT / "gds" / "sg13g2_stdcell.gds", cell_name, LefError)
    ports = {}
    for label, point in top_labels(cell, METAL1_TEXT):
        ports.setdefault(label, []).append(point)
    regions = stack_regions(cell)
    seeds = pin_seeds(cell, regions["Metal1"], {pin: ports[pin] for pin in expected})
    found = antenna_areas(cell, seeds, regions)
    assert sorted(found) == sorted(expected)
    for pin, figures in expected.items():
        assert found[pin] == pytest.approx(figures, abs=1e-4), pin


def test_gadice_1_gate_area_of_g_is_the_hand_sum():
    # G drives the gates of the four access devices A1 to A4 and nothing else
    schematic = (ROOT / "cells" / "gadice_1" / "gadice_1.sch").read_text()
    hand = 0.0
    for name in ("A1", "A2", "A3", "A4"):
        block = re.search(rf"\{{name={name}\n(.*?)\}}", schematic, re.DOTALL).group(1)
        width = float(re.search(r"^w=([0-9.]+)u$", block, re.MULTILINE).group(1))
        length = float(re.search(r"^l=([0-9.]+)u$", block, re.MULTILINE).group(1))
        hand += width * length
    assert hand == pytest.approx(4 * 0.46 * 0.13)

    lef = (ROOT / "lef" / "gadice_1.lef").read_text()
    pin_g = lef.split("  PIN G\n")[1].split("  END G\n")[0]
    figure = float(re.search(r"ANTENNAGATEAREA ([0-9.]+) LAYER Metal1 ;", pin_g).group(1))
    assert figure == pytest.approx(hand, abs=1e-4)


# areas read back from LEF files

def test_macro_areas(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO one\n  SIZE 2.4 BY 3.78 ;\nEND one\nMACRO two\n  CLASS CORE ;\nEND two\nEND LIBRARY\n")
    areas = macro_areas(path)
    assert areas["one"] == pytest.approx(9.072)
    assert areas["two"] is None


def test_macro_areas_of_the_kit_lef():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
    assert macro_areas(kit / "sg13g2_stdcell.lef")["sg13g2_ebufn_2"] == pytest.approx(4.8 * 3.78)


def test_macro_areas_missing_or_garbled_fail(tmp_path):
    with pytest.raises(LefError, match="absent.lef: no such LEF"):
        macro_areas(tmp_path / "absent.lef")
    path = tmp_path / "bad.lef"
    path.write_text("MACRO bad\n  SIZE 2.4 BY three ;\nEND bad\n")
    with pytest.raises(LefError, match="unreadable SIZE of bad"):
        macro_areas(path)
