"""Small layouts drawn by the tests."""

import klayout.db as db

from gadrix.lef import METAL1, METAL1_PIN, METAL1_TEXT, METAL2, PR_BOUNDARY, VIA1  # noqa: F401
from gadrix.spacing import ACTIV, CONT, GATPOLY, PSD  # noqa: F401


class Sketch:
    """One top cell on a 1 nm grid, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, name, x, y, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.DText(name, x, y))

    def child(self, name):
        cell = self.layout.create_cell(name)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        return cell

    def save(self, path):
        self.layout.write(str(path))
        return path
