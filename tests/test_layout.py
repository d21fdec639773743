"""Series stacks drawn from shapes by the layout helper."""

import klayout.db as kdb
import pytest

from gadrix.layout import CellDrawing
from gadrix.template import LAYERS, TemplateError


def boxes(drawing, name):
    shapes = drawing.cell.shapes(drawing.layout.layer(*LAYERS[name]))
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (shape.bbox() for shape in shapes.each()))


def test_two_gate_stack_of_the_inverter_widths():
    drawing = CellDrawing("probe", 4)
    centres = drawing.stack(100, 500, 500, gates=2)

    assert centres == [505, 815]
    assert boxes(drawing, "Activ") == [(100, 500, 1220, 1000)]
    assert boxes(drawing, "GatPoly") == [(440, 320, 570, 1180), (750, 320, 880, 1180)]
    assert boxes(drawing, "Cont") == [(170, 670, 330, 830), (990, 670, 1150, 830)]


def test_gates_at_poly_spacing_and_contacts_as_the_pcell():
    drawing = CellDrawing("probe", 4)
    drawing.stack(0, 0, 800, gates=2)

    gates = boxes(drawing, "GatPoly")
    assert gates[1][0] - gates[0][2] == 180
    contacts = boxes(drawing, "Cont")
    assert [c[1] for c in contacts if c[0] == 70] == [70, 570]
    assert gates[0][0] - contacts[0][2] == 110


def test_stack_too_narrow_for_a_contact():
    with pytest.raises(TemplateError, match="too narrow for a contact"):
        CellDrawing("probe", 4).stack(0, 0, 200, gates=2)


def test_stack_region_is_one_active_area():
    drawing = CellDrawing("probe", 4)
    drawing.stack(0, 0, 500, gates=3)

    active = kdb.Region(drawing.cell.shapes(drawing.layout.layer(*LAYERS["Activ"]))).merged()
    assert active.count() == 1
    assert active.bbox().width() == 2 * 340 + 3 * 130 + 2 * 180


def test_poly_contact_landing_along_either_axis():
    drawing = CellDrawing("probe", 4)
    drawing.poly_contact(500, 1000)
    drawing.poly_contact(1500, 1000, metal1_along_y=True)

    assert boxes(drawing, "Cont") == [(420, 920, 580, 1080), (1420, 920, 1580, 1080)]
    assert boxes(drawing, "GatPoly") == [(350, 850, 650, 1150), (1350, 850, 1650, 1150)]
    assert boxes(drawing, "Metal1") == [(370, 920, 630, 1080), (1420, 870, 1580, 1130)]


def test_mirrored_stacks_about_a_shared_supply():
    drawing = CellDrawing("probe", 9)
    centres = drawing.stack(0, 480, 740, gates=4, shared=2)

    assert centres == [405, 715, 1225, 1535]
    assert boxes(drawing, "Activ") == [(0, 480, 1940, 1220)]
    supply = [c for c in boxes(drawing, "Cont") if c[0] == 890]
    assert supply == [(890, 550, 1050, 710), (890, 990, 1050, 1150)]
    assert (890, 480, 1050, 1220) in boxes(drawing, "Metal1")


def test_shared_supply_keeps_its_lowest_contact():
    drawing = CellDrawing("probe", 9)
    drawing.stack(0, 480, 740, gates=4, shared=2, shared_contacts=1)

    assert [c for c in boxes(drawing, "Cont") if c[0] == 890] == [(890, 550, 1050, 710)]
    assert (890, 480, 1050, 760) in boxes(drawing, "Metal1")
    assert (70, 480, 230, 1220) in boxes(drawing, "Metal1")


@pytest.mark.parametrize("shared", [0, 4])
def test_shared_diffusion_must_lie_between_gates(shared):
    with pytest.raises(TemplateError, match="no inner diffusion"):
        CellDrawing("probe", 9).stack(0, 480, 740, gates=4, shared=shared)


def test_shared_column_with_no_contact():
    with pytest.raises(TemplateError, match="keeps no contact"):
        CellDrawing("probe", 9).stack(0, 480, 740, gates=4, shared=2, shared_contacts=0)
