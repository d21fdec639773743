import os
from pathlib import Path

import klayout.db as kdb
import pytest

from gadrix.template import HEIGHT, LAYERS, Box, Template, TemplateError

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def kit():
    if not KIT_GDS.exists():
        raise FileNotFoundError(f"kit cell library not found at {KIT_GDS}")
    layout = kdb.Layout()
    layout.read(str(KIT_GDS))
    return layout


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def band(region_, width, bottom, top, overhang=400):
    return region_ & kdb.Region(kdb.Box(-overhang, bottom, width + overhang, top))


def template_region(template, name):
    out = kdb.Region()
    for box in template.shapes()[name]:
        out.insert(box.to_db())
    return out.merged()


def kit_and_template(kit, name):
    cell = kit.cell(name)
    boundary = region(kit, cell, "prBoundary").bbox()
    assert (boundary.left, boundary.bottom, boundary.height()) == (0, 0, HEIGHT)
    return cell, Template.for_width(boundary.width())


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_dfrbpq_1"])
def test_rails_and_taps_match_kit(kit, name):
    cell, template = kit_and_template(kit, name)
    width = template.width
    for layer, bands in [("Metal1", [(-220, 220), (3560, 4000)]),
                         ("Activ", [(-150, 150), (3630, 3930)]),
                         ("Cont", [(-80, 80), (3700, 3860)])]:
        ours = template_region(template, layer)
        theirs = region(kit, cell, layer)
        for bottom, top in bands:
            assert (band(theirs, width, bottom, top) ^ band(ours, width, bottom, top)).is_empty(), (layer, bottom)


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_dfrbpq_1"])
def test_wells_and_implants_match_kit(kit, name):
    cell, template = kit_and_template(kit, name)
    width = template.width

    # the kit notches NWell and pSD around some devices between y = 1.66 and 2.23 um
    nwell_ours = template_region(template, "NWell")
    nwell_kit = region(kit, cell, "NWell")
    assert nwell_kit.bbox().top == nwell_ours.bbox().top
    assert (nwell_kit.bbox().left, nwell_kit.bbox().right) == (nwell_ours.bbox().left, nwell_ours.bbox().right)
    assert (band(nwell_kit, width, 2230, 4200) ^ band(nwell_ours, width, 2230, 4200)).is_empty()

    psd_ours = template_region(template, "pSD")
    psd_kit = region(kit, cell, "pSD")
    assert (band(psd_kit, width, -200, 200) ^ band(psd_ours, width, -200, 200)).is_empty()
    assert (band(psd_kit, width, 2230, 3700) ^ band(psd_ours, width, 2230, 3700)).is_empty()


def test_inverter_wells_match_exactly(kit):
    cell, template = kit_and_template(kit, "sg13g2_inv_1")
    for layer in ("NWell", "pSD"):
        assert (region(kit, cell, layer) ^ template_region(template, layer)).is_empty(), layer


def test_width_must_be_whole_sites():
    assert Template.for_width(1440).sites == 3
    with pytest.raises(TemplateError, match="whole number"):
        Template.for_width(1445)
    with pytest.raises(TemplateError):
        Template(0)


def test_kit_pins_are_on_grid(kit):
    # A of sg13g2_inv_1 (0.31 1.52 0.625 1.85) and Y (0.855 0.61 1.085 3.175)
    template = Template(3)
    template.check_pins({"A": [Box(310, 1520, 625, 1850)], "Y": [Box(855, 610, 1085, 3175)]})


def test_pin_just_on_and_just_off_grid():
    template = Template(4)
    # Via1 at (0.96, 1.68) needs 0.105 um one way and 0.145 um the other
    on_grid = Box(960 - 105, 1680 - 145, 960 + 105, 1680 + 145)
    assert (960, 1680) in Template.grid_points(on_grid)
    template.check_pins({"A": [on_grid]})

    off_grid = Box(960 - 100, 1680 - 145, 960 + 105, 1680 + 145)
    assert Template.grid_points(off_grid) == []
    with pytest.raises(TemplateError, match="misses the track grid"):
        template.check_pins({"A": [off_grid]})


def test_pin_outside_cell_is_refused():
    with pytest.raises(TemplateError, match="outside"):
        Template(2).check_pins({"A": [Box(800, 1500, 1100, 1900)]})


def test_drawn_template_round_trips(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    Template(5).draw(layout, cell)
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    again = kdb.Layout()
    again.read(str(path))
    boundary = region(again, again.top_cell(), "prBoundary").bbox()
    assert (boundary.width(), boundary.height()) == (2400, 3780)
    texts = {shape.text.string for shape in again.top_cell().shapes(again.layer(8, 25)).each()}
    assert texts == {"VDD", "VSS"}
