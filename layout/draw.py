import os
import pathlib
import shutil
import sys
import tempfile

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"),
                str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes its preprocessed modules under fixed names in the temp
# folder and deletes them, so two layout runs at once (the faults' rebuilds) broke each
# other. Each run imports it through a temp folder of its own.
_PCELL_TEMP = tempfile.mkdtemp(prefix="osalna_pcells_")
tempfile.tempdir = _PCELL_TEMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
finally:
    tempfile.tempdir = None
    shutil.rmtree(_PCELL_TEMP, ignore_errors=True)

FIXED_CELLS = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}
PIN_DATATYPE = 2

# Via size, space and the enclosure of the metal below and above, in um. The space
# is the one for large arrays (V1.b1, Vn.b1), so any array is legal.
VIA_RULES = {
    "v1": (0.19, 0.29, 0.05, 0.05),
    "v2": (0.19, 0.29, 0.05, 0.05),
    "v3": (0.19, 0.29, 0.05, 0.05),
    "v4": (0.19, 0.29, 0.05, 0.05),
    "tv1": (0.42, 0.42, 0.10, 0.42),
}


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One layout in the kit's technology, with its PCells and fixed cells."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self._fixed = None
        self._cells = {}

    def layer(self, name, pin=False):
        if pin:
            return self.layout.layer(LAYERS[name][0], PIN_DATATYPE)
        return self.index[name]

    def cell(self, name):
        return self.layout.create_cell(name)

    def pcell(self, name, **params):
        """A PCell of SG13_dev, one per distinct parameter set."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._cells:
            self._cells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self._cells[key]

    def fixed(self, name):
        """A cell of the kit's sg13g2_pr.gds, such as npn13G2, copied once."""
        if name not in self._cells:
            if self._fixed is None:
                self._fixed = db.Layout()
                self._fixed.read(str(FIXED_CELLS))
            cell = self.layout.create_cell(name)
            cell.copy_tree(self._fixed.cell(name))
            self._cells[name] = cell
        return self._cells[name]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Place child with its origin at (x, y); rotation in multiples of 90 degrees."""
        trans = db.Trans(rotation, mirror, db.Vector(um(x), um(y)))
        return parent.insert(db.CellInstArray(child.cell_index(), trans))

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)),
                                                     um(max(x0, x1)), um(max(y0, y1))))

    def pin(self, cell, layer, x0, y0, x1, y1, name):
        """A port: metal, the same shape on the pin purpose, and its label."""
        self.box(cell, layer, x0, y0, x1, y1)
        shape = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        cell.shapes(self.layer(layer, pin=True)).insert(shape)
        cell.shapes(self.layer(layer, pin=True)).insert(db.Text(name, db.Trans(shape.center().to_v())))

    def via(self, cell, x0, y0, x1, y1, bottom, top):
        """Vias from metal bottom up to metal top, as arrays that fill the box.

        Every metal between the two ends gets the whole box. The box must be at least
        0.4 by 0.4 um below TopMetal1 and 1.7 by 1.7 um where TopVia1 is crossed.
        """
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        first, last = METALS.index(bottom), METALS.index(top)
        if first >= last:
            raise ValueError(f"via from {bottom} to {top}")
        for level in range(first, last + 1):
            self.box(cell, METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            via = VIAS[METALS[level]]
            size, space, below, above = VIA_RULES[via]
            margin = max(below, above)
            self._array(cell, via, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def _array(self, cell, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        columns = int((x1 - x0 + space) / pitch + 1e-6)
        rows = int((y1 - y0 + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x1 - x0:.3f} by {y1 - y0:.3f} um")
        left = x0 + (x1 - x0 - (columns * pitch - space)) / 2
        bottom = y0 + (y1 - y0 - (rows * pitch - space)) / 2
        # snap to the 5 nm grid so that every via stays on grid
        left = round(left / 0.005) * 0.005
        bottom = round(bottom / 0.005) * 0.005
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(cell, layer, x, y, x + size, y + size)

    def contacts(self, cell, x0, y0, x1, y1):
        """Cont between Activ or GatPoly and Metal1, filling the box; the caller draws both."""
        self._array(cell, "cont", x0, y0, x1, y1, 0.16, 0.18)

    def substrate_ties(self, cell, left, right, first, pitch, count):
        """ptap1 strips under and between the rows of an npn13G2 array, joined by side columns.

        The strips leave 0.25 um of Activ gap to the side columns, and an own pSD box
        bridges it because a pSD gap under 0.31 um is illegal. Returns the strips' heights.
        """
        strips = [first + pitch * k for k in range(count)]
        for y in strips:
            self.place(cell, self.pcell("ptap1", w=f"{right - left - 0.46:.3f}u", l="1u"), left + 0.23, y)
            self.box(cell, "psd", left - 0.03, y - 0.03, right + 0.03, y + 1.03)
            self.box(cell, "m1", left - 0.94, y + 0.03, left + 0.6, y + 0.97)
            self.box(cell, "m1", right - 0.6, y + 0.03, right + 0.94, y + 0.97)
        side = self.pcell("ptap1", w="1u", l=f"{strips[-1] + 1.0 - strips[0]:.3f}u")
        self.place(cell, side, left - 1.02, strips[0])
        self.place(cell, side, right + 0.02, strips[0])
        return strips

    def write_group(self, draw, name):
        """One device group on its own, its pins labelled, as build/NAME/NAME.gds for its own DRC and LVS.

        A pin named net_2 is a second pin of net.
        """
        block, pins = draw(self)
        top = self.cell(name)
        self.place(top, block, 0, 0)
        for pin, (layer, box) in pins.items():
            net, _, suffix = pin.rpartition("_")
            self.pin(top, layer, *box, net if suffix.isdigit() else pin)
        self.write(top, pathlib.Path("build") / name / f"{name}.gds")
        return block

    def write(self, cell, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        self.layout.write(str(path), options)
