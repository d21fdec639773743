"""Drawing helpers for gadrix cells: kit PCells on the row template, wires, vias and pins."""

import klayout.db as kdb

from gadrix.template import CONTACT, LAYERS, VIA1, Box, Template, TemplateError

POLY_PAD = 300
METAL2_WIDTH = 200

# series stack, as the SG13_dev PCells space their contacts and gates
STACK_END = 340
STACK_CONTACT = 150
GATE_SPACE = 180
GATE_EXTENSION = 180
ACTIV_OVER_CONTACT = 70
CONTACT_PITCH = 340

# The PCells carry pin and marker shapes (S/D Metal1.pin, GatPoly.pin, a bulk
# pin on Substrate, HeatTrans, TEXT). Once flattened into the cell they would
# read as ports or stray layers, so they are dropped, as the kit's cells have none.
PCELL_MARKERS = [LAYERS["Metal1.pin"], (5, 2), (40, 0), (51, 0), (63, 0)]


class CellDrawing:
    def __init__(self, name: str, sites: int):
        self.template = Template(sites)
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.pins: dict[str, list[Box]] = {}
        self.labels: list[tuple[str, int, int]] = []

    def layer(self, name: str) -> int:
        return self.layout.layer(*LAYERS[name])

    def box(self, layer: str, left: int, bottom: int, right: int, top: int) -> None:
        if left >= right or bottom >= top:
            raise TemplateError(f"empty {layer} box {left} {bottom} {right} {top} in {self.name}")
        self.cell.shapes(self.layer(layer)).insert(kdb.Box(left, bottom, right, top))

    # devices

    def device(self, kind: str, x: int, y: int, width_nm: int, length_nm: int = 130) -> None:
        """Places an SG13_dev nmos or pmos with one finger, its active area's lower left at (x, y)."""
        params = {"w": f"{width_nm / 1000:g}u", "l": f"{length_nm / 1000:g}u", "ng": "1"}
        variant = self.layout.create_cell(kind, "SG13_dev", params)
        if variant is None:
            raise TemplateError("the SG13_dev PCell library is not loaded; run in KLayout with "
                                "KLAYOUT_PATH at the kit's klayout folder")
        self.cell.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans(x, y)))

    def stack(self, x: int, y: int, width_nm: int, gates: int, length_nm: int = 130, shared: int | None = None,
              shared_contacts: int | None = None) -> list[int]:
        """Series devices on one active area, contacted only at its two ends; returns the gate centres.

        The inner diffusions carry no contact, so the gates sit at the poly spacing (Gat.b) and the
        stack is narrower than PCells that share a contacted edge. The implant comes from the template.
        An inner diffusion given as shared (1 to gates - 1) is contacted too, as the supply of two
        stacks mirrored about it. shared_contacts keeps only that many of its contacts, counted from
        the bottom, and its Metal1 then stops 0.05 um above the last one to leave room for a wire above.
        """
        if shared is not None and not 0 < shared < gates:
            raise TemplateError(f"stack in {self.name} has no inner diffusion {shared} between {gates} gates")
        contacted_gap = 2 * (STACK_END - STACK_CONTACT)
        extra = 0 if shared is None else contacted_gap - GATE_SPACE
        length = 2 * STACK_END + gates * length_nm + (gates - 1) * GATE_SPACE + extra
        self.box("Activ", x, y, x + length, y + width_nm)

        centres = []
        for k in range(gates):
            left = x + STACK_END + k * (length_nm + GATE_SPACE) + (extra if shared is not None and k >= shared else 0)
            self.poly(left, y - GATE_EXTENSION, left + length_nm, y + width_nm + GATE_EXTENSION)
            centres.append(left + length_nm // 2)

        span = width_nm - 2 * ACTIV_OVER_CONTACT - CONTACT
        if span < 0:
            raise TemplateError(f"stack in {self.name} is {width_nm} nm wide, too narrow for a contact")
        count = span // CONTACT_PITCH + 1
        bottoms = ([y + (width_nm - CONTACT) // 2] if count == 1 else
                   [y + ACTIV_OVER_CONTACT + k * span // (count - 1) for k in range(count)])
        half = CONTACT // 2
        columns = [(x + STACK_CONTACT, bottoms, y + width_nm), (x + length - STACK_CONTACT, bottoms, y + width_nm)]
        if shared is not None:
            kept = bottoms if shared_contacts is None else bottoms[:shared_contacts]
            if not kept:
                raise TemplateError(f"shared column of a stack in {self.name} keeps no contact")
            top = y + width_nm if len(kept) == len(bottoms) else kept[-1] + CONTACT + 50
            centre = (centres[shared - 1] + centres[shared]) // 2
            columns.append((centre, kept, top))
        for column, rows, top in columns:
            for bottom in rows:
                self.box("Cont", column - half, bottom, column + half, bottom + CONTACT)
            self.metal1(column - half, y, column + half, top)
        return centres

    # wiring

    def metal1(self, left, bottom, right, top):
        self.box("Metal1", left, bottom, right, top)

    def metal2(self, left, bottom, right, top):
        self.box("Metal2", left, bottom, right, top)

    def poly(self, left, bottom, right, top):
        self.box("GatPoly", left, bottom, right, top)

    def via1(self, x: int, y: int, metal1_along_x: bool = False, island: bool = False) -> None:
        """Via1 with its Metal1 landing; the Metal2 is drawn by the caller's wire.

        An island landing, on a gate contact with no other Metal1, is stretched
        along x to the 0.09 um2 minimum area (M1.d).
        """
        half = VIA1 // 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        long_half, short_half = half + 50, half + 10
        if island:
            long_half = 215
        if metal1_along_x or island:
            self.metal1(x - long_half, y - short_half, x + long_half, y + short_half)
        else:
            self.metal1(x - short_half, y - long_half, x + short_half, y + long_half)

    def poly_contact(self, x: int, y: int, metal1_along_y: bool = False) -> None:
        half = CONTACT // 2
        pad = POLY_PAD // 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        self.poly(x - pad, y - pad, x + pad, y + pad)
        if metal1_along_y:
            self.metal1(x - half, y - half - 50, x + half, y + half + 50)
        else:
            self.metal1(x - half - 50, y - half, x + half + 50, y + half)

    def metal2_wire(self, x1: int, x2: int, y: int) -> None:
        """Horizontal Metal2 between two via centres."""
        left, right = sorted((x1, x2))
        end = VIA1 // 2 + 50
        self.metal2(left - end, y - METAL2_WIDTH // 2, right + end, y + METAL2_WIDTH // 2)

    # pins and labels

    def pin(self, name: str, left: int, bottom: int, right: int, top: int, x: int | None = None,
            y: int | None = None) -> None:
        box = Box(left, bottom, right, top)
        self.metal1(left, bottom, right, top)
        self.box("Metal1.pin", left, bottom, right, top)
        self.pins.setdefault(name, []).append(box)
        self.labels.append((name, (left + right) // 2 if x is None else x,
                            (bottom + top) // 2 if y is None else y))

    def net_label(self, name: str, x: int, y: int) -> None:
        self.labels.append((name, x, y))

    def finish(self, path: str) -> None:
        self.template.check_pins(self.pins)

        # one flat cell, so that no PCell variant name can clash with another cell's in a block GDS
        self.cell.flatten(True)
        for marker in PCELL_MARKERS:
            index = self.layout.find_layer(*marker)
            if index is not None:
                self.cell.shapes(index).clear()

        self.template.draw(self.layout, self.cell)
        for boxes in self.pins.values():
            for box in boxes:
                self.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
        text = self.layer("Metal1.text")
        for name, x, y in self.labels:
            self.cell.shapes(text).insert(kdb.Text(name, kdb.Trans(x, y)))

        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            merged = kdb.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
            for label in texts:
                shapes.insert(label)
        self.layout.write(path)
