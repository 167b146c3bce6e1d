"""Small layouts for the rule tests, drawn in microns and written as GDS at test time."""

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
TOP = "top"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self, left, bottom, size=1.0):
        self.box(ACTIV, left, bottom, left + size, bottom + size)
        return self.box(PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)

    def nplus(self, left, bottom, right, top):
        return self.box(ACTIV, left, bottom, right, top)

    def lines(self, layer, x, wide, narrow, space, run, y=0.0, length=0.0):
        """A wide line and a narrow one beside it, facing over the length run."""
        self.box(METAL[layer], x, y, x + wide, y + max(run, length))
        return self.box(METAL[layer], x + wide + space, y, x + wide + space + narrow, y + run)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def base():
    """A tie with an N+ area 10 um from it, and a Metal1 line: every rule passes."""
    return Drawing().tie(0, 0).nplus(11, 0, 13, 1).box(METAL["Metal1"], 0, 5, 0.2, 7)


def metal1_only():
    return Drawing().box(METAL["Metal1"], 0, 0, 1, 1)
