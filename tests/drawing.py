"""Small layouts drawn by the tests."""

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
PR_BOUNDARY = (189, 4)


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
