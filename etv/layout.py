"""A cell drawing in integer nanometres on klayout.db, with the 5 nm grid asserted on every shape."""
import klayout.db as db

from .layers import DRAWING, LABEL, PIN

DBU_NM = 1  # the layout's database unit is 1 nm


class Drawing:
    def __init__(self, name, width, height, grid):
        self.name, self.width, self.height, self.grid = name, width, height, grid
        self.shapes = []   # (layer, (x0, y0, x1, y1))
        self.pins = []     # (name, layer, box, use)
        self.gate_widths = []   # W of each gate drawn (nm), for the LEF antenna figures
        self.drain_area = 0     # output diffusion area (nm^2)
        self.antenna = {}       # pin -> ('gate' or 'diff', nm^2) where a drawing measures its own

    def _on_grid(self, *vs):
        for v in vs:
            assert v % self.grid == 0, f"{self.name}: {v} nm is off the {self.grid} nm grid"

    def rect(self, layer, x0, y0, x1, y1):
        assert layer in DRAWING, layer
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        assert x1 > x0 and y1 > y0, f"{self.name}: empty {layer} box {(x0, y0, x1, y1)}"
        self._on_grid(x0, y0, x1, y1)
        self.shapes.append((layer, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def pin(self, name, layer, box, use="SIGNAL", direction="INPUT"):
        """A pin: the drawing shape, the same box on the pin purpose, and a label at its centre."""
        self.rect(layer, *box)
        self.pins.append(dict(name=name, layer=layer, box=tuple(box), use=use, direction=direction))

    def well_pin(self, name, layer, box):
        """A body pin on nwell (VPB) or pwell (VNB): pin purpose and label only."""
        self._on_grid(*box)
        self.pins.append(dict(name=name, layer=layer, box=tuple(box),
                              use="POWER" if layer == "nwell" else "GROUND", direction="INOUT"))

    def boxes(self, layer):
        return [b for l, b in self.shapes if l == layer]

    def to_cell(self, layout):
        cell = layout.create_cell(self.name)
        for layer, (x0, y0, x1, y1) in self.shapes:
            cell.shapes(layout.layer(*DRAWING[layer])).insert(db.Box(x0, y0, x1, y1))
        for p in self.pins:
            write_pin(layout, cell, p)
        cell.shapes(layout.layer(*DRAWING["boundary"])).insert(db.Box(0, 0, self.width, self.height))
        return cell


def write_pin(layout, cell, p):
    """A pin's box on the pin purpose, and its name at the box's centre on the pin and label purposes."""
    x0, y0, x1, y1 = p["box"]
    cell.shapes(layout.layer(*PIN[p["layer"]])).insert(db.Box(x0, y0, x1, y1))
    # text on the pin purpose makes Magic's port, on the label purpose KLayout's
    for purpose in (PIN, LABEL):
        cell.shapes(layout.layer(*purpose[p["layer"]])).insert(
            db.Text(p["name"], db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_NM / 1000.0
    return layout
