"""Row template shared by every gadrix cell: rails, taps, wells, implants and boundary."""

from dataclasses import dataclass

import klayout.db as kdb

# all figures in nm, on the kit's 5 nm grid
SITE = 480
HEIGHT = 3780

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

RAIL_HALF_WIDTH = 220
TAP_HALF_WIDTH = 150
TAP_PSD_HALF_WIDTH = 180
PSD_OVERHANG = 70
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PMOS_PSD_BOTTOM = 1760
PMOS_PSD_TOP = 3600
CONTACT = 160

# pin grid: Metal2 tracks every 0.48 um in x, Metal1 tracks every 0.42 um in y
PIN_PITCH_X = 480
PIN_PITCH_Y = 420
VIA1 = 190
VIA1_ENCLOSURE = 10
VIA1_END_ENCLOSURE = 50


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def contains(self, other: "Box") -> bool:
        return (self.left <= other.left and self.bottom <= other.bottom
                and self.right >= other.right and self.top >= other.top)

    def to_db(self) -> kdb.Box:
        return kdb.Box(self.left, self.bottom, self.right, self.top)


class Template:
    def __init__(self, sites: int):
        if not isinstance(sites, int) or sites < 1:
            raise TemplateError(f"a cell is a whole number of {SITE / 1000} um sites, not {sites!r}")
        self.sites = sites
        self.width = sites * SITE

    @classmethod
    def for_width(cls, width_nm: int) -> "Template":
        if width_nm % SITE:
            raise TemplateError(f"width {width_nm / 1000} um is not a whole number of {SITE / 1000} um sites")
        return cls(width_nm // SITE)

    # shapes, by layer name

    def shapes(self) -> dict[str, list[Box]]:
        width = self.width
        out: dict[str, list[Box]] = {name: [] for name in LAYERS}

        out["Metal1"] += [Box(0, -RAIL_HALF_WIDTH, width, RAIL_HALF_WIDTH),
                          Box(0, HEIGHT - RAIL_HALF_WIDTH, width, HEIGHT + RAIL_HALF_WIDTH)]
        out["Metal1.pin"] += list(out["Metal1"])

        out["Activ"] += [Box(0, -TAP_HALF_WIDTH, width, TAP_HALF_WIDTH),
                         Box(0, HEIGHT - TAP_HALF_WIDTH, width, HEIGHT + TAP_HALF_WIDTH)]
        out["pSD"] += [Box(-PSD_OVERHANG, -TAP_PSD_HALF_WIDTH, width + PSD_OVERHANG, TAP_PSD_HALF_WIDTH),
                       Box(-PSD_OVERHANG, PMOS_PSD_BOTTOM, width + PSD_OVERHANG, PMOS_PSD_TOP)]
        out["NWell"].append(Box(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP))

        half = CONTACT // 2
        for site in range(self.sites):
            centre = site * SITE + SITE // 2
            for rail in (0, HEIGHT):
                out["Cont"].append(Box(centre - half, rail - half, centre + half, rail + half))

        out["prBoundary"].append(Box(0, 0, width, HEIGHT))
        return out

    def draw(self, layout: kdb.Layout, cell: kdb.Cell) -> None:
        if abs(layout.dbu - 0.001) > 1e-12:
            raise TemplateError(f"layout database unit must be 1 nm, not {layout.dbu} um")
        for name, boxes in self.shapes().items():
            index = layout.layer(*LAYERS[name])
            for box in boxes:
                cell.shapes(index).insert(box.to_db())
        text = layout.layer(*LAYERS["Metal1.text"])
        cell.shapes(text).insert(kdb.Text("VSS", kdb.Trans(self.width // 2, 0)))
        cell.shapes(text).insert(kdb.Text("VDD", kdb.Trans(self.width // 2, HEIGHT)))

    # pin grid

    @staticmethod
    def grid_points(pin: Box) -> list[tuple[int, int]]:
        """Grid points at which a Via1 lands inside the pin with its enclosures."""
        half = VIA1 // 2
        found = []
        for tight, loose in ((VIA1_ENCLOSURE, VIA1_END_ENCLOSURE), (VIA1_END_ENCLOSURE, VIA1_ENCLOSURE)):
            reach_x = half + tight
            reach_y = half + loose
            first_x = -((-(pin.left + reach_x)) // PIN_PITCH_X)
            first_y = -((-(pin.bottom + reach_y)) // PIN_PITCH_Y)
            for column in range(first_x, (pin.right - reach_x) // PIN_PITCH_X + 1):
                for row in range(first_y, (pin.top - reach_y) // PIN_PITCH_Y + 1):
                    point = (column * PIN_PITCH_X, row * PIN_PITCH_Y)
                    if point not in found:
                        found.append(point)
        return sorted(found)

    def check_pins(self, pins: dict[str, list[Box]]) -> None:
        if not pins:
            raise TemplateError("no signal pins given")
        outline = Box(0, 0, self.width, HEIGHT)
        for name, boxes in sorted(pins.items()):
            if not boxes:
                raise TemplateError(f"pin {name} has no Metal1 shape")
            for box in boxes:
                if not outline.contains(box):
                    raise TemplateError(f"pin {name} shape {box} lies outside the cell")
            if not any(self.grid_points(box) for box in boxes):
                raise TemplateError(
                    f"pin {name} misses the track grid: no Via1 lands on it at x = {PIN_PITCH_X / 1000} k, "
                    f"y = {PIN_PITCH_Y / 1000} k")
